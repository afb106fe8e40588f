"""Helpers of the bench tests"""

import re
from pathlib import Path

import pytest

from isobit import sim

# Ways to spoil the errors line of a passing log, and what reading the figures must then say
BAD_ERRORS_LINES = [
    ("missing", "", r"figure errors was not printed"),
    ("garbled", "errors = 1x", r"figure errors = '1x' is not one finite number"),
    ("repeated", "errors = 0\nerrors = 1", r"figure errors was printed with 2 different values"),
]


def stand_in_column(stubs, folder, edits=(), lines=()):
    """Write a stand-in dice_col from a stubs file, with some lines replaced and some added"""
    text = Path(stubs).read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{Path(stubs).name} does not hold {old!r} once"
        text = text.replace(old, new)
    text = text.replace(".ends dice_col", "\n".join([*lines, ".ends dice_col"]))
    path = Path(folder) / "dice_col_stub.spice"
    path.write_text(text)
    return path


def edited_copy(source, folder, old, new):
    """Write a copy of a bench or netlist with one line replaced"""
    text = Path(source).read_text()
    assert text.count(old) == 1, f"{Path(source).name} does not hold {old!r} once"
    path = Path(folder) / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def log_of(folder):
    path = Path(folder) / "run.log"
    assert path.is_file(), f"{path} was not written"
    return path.read_text(errors="replace")


def check_bad_errors_line(text, figures, log, fault):
    edit, message = next((edit, message) for name, edit, message in BAD_ERRORS_LINES if name == fault)
    assert re.search(r"^errors = 0$", text, re.M)
    print(f"reading the figures of the bench with its errors line {fault}")
    with pytest.raises(sim.SimError, match=message):
        sim.read_figures(re.sub(r"^errors = 0$", edit, text, flags=re.M), figures, log)


def check_good_figures(text, figures, log):
    found = sim.read_figures(text, figures, log)
    print(found)
    assert set(figures) <= set(found)
