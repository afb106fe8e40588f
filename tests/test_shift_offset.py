"""Threshold shift on the leaf against the column"""

import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from isobit import design, netlist

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SCRIPT = ROOT / "scripts" / "shift_offset"
GARBLED = TESTS / "cases" / "offset_garbled.spice"
COLUMN_CELLS = ("dice_cell", "wlatch", "olatch", "sense", "dice_col")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Threshold shift that adds four sigmas of offset at tt, and the agreement that the comparison asks of the
# offsets that it adds
SHIFT = 147.41
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    chosen = design.load("sky130")
    return {path.stem: path for path in netlist.write(chosen, tmp_path_factory.mktemp("spice"))}


def arguments(netlists, leaf=None, column=None):
    leaf = leaf or [netlists["sense"]]
    column = column or [netlists[cell] for cell in COLUMN_CELLS]
    return ["--leaf", *leaf, "--column", *column]


def compare(folder, *options):
    print(f"running {SCRIPT.name} {' '.join(str(option) for option in options)}")
    start = time.monotonic()
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, options), "--folder", str(folder)],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    print(f"{SCRIPT.name} took {time.monotonic() - start:.1f} s")
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures, done.stdout


def garbled_copy(source, folder):
    # Add a line that the input search passes over and that ngspice cannot read
    text = Path(source).read_text()
    assert text.count("\n.ends") == 1, f"{Path(source).name} does not end one subcircuit"
    path = Path(folder) / Path(source).name
    path.write_text(text.replace("\n.ends", "\nRGARBLED ] @@ not a device\n.ends"))
    return path


def test_schematic_shift_matches_the_leaf(netlists, tmp_path):
    code, figures, _ = compare(tmp_path, *arguments(netlists))
    assert code == 0

    # Check the offsets that the shift adds against the leaf's, and that the shift moved each offset up
    leaf = figures["leaf_shifted_offset_mv"] - figures["leaf_offset_mv"]
    for amplifier in ("sa0", "sa1"):
        added = figures[f"{amplifier}_shifted_offset_mv"] - figures[f"{amplifier}_offset_mv"]
        print(f"{amplifier}: the shift adds {added:.2f} mV against the leaf's {leaf:.2f} mV")
        assert abs(added - leaf) <= TOLERANCE * abs(leaf)
        assert figures[f"{amplifier}_difference"] == pytest.approx(abs(added - leaf) / abs(leaf), abs=1e-4)
    assert leaf >= SHIFT / 2


@pytest.mark.parametrize("which", ["leaf", "column"])
def test_missing_netlist_fails(netlists, tmp_path, which):
    missing = [tmp_path / "missing.spice"]
    code, figures, output = compare(tmp_path / "run", *arguments(netlists, **{which: missing}))
    assert code == 1 and not figures
    assert f"{which} netlist {missing[0]} is missing" in output


@pytest.mark.parametrize("which, cell, message", [
    ("leaf", None, "amplifier tails"),
    ("leaf", "sense", "ngspice error"),
    ("column", "dice_col", "ngspice error"),
])
def test_garbled_netlist_fails(netlists, tmp_path, which, cell, message):
    if cell is None:
        garbled = [GARBLED]
    else:
        garbled = [garbled_copy(netlists[cell], tmp_path)]
        if which == "column":
            garbled = [netlists[name] for name in COLUMN_CELLS[:-1]] + garbled
    code, figures, output = compare(tmp_path / "run", *arguments(netlists, **{which: garbled}))
    assert code == 1 and not figures
    assert message in output
