"""Design file reader"""

from pathlib import Path

import pytest

from isobit import design
from isobit.kits import sky130

CASES = Path(__file__).resolve().parent / "cases"


# Refused inputs, each with a word that its message must hold
REFUSED = [
    ("design_missing.toml", "missing"),
    ("design_garbled.toml", "design_garbled.toml"),
    ("design_missing_size.toml", "needs A ="),
    ("design_missing_length.toml", "needs N ="),
    ("design_narrow.toml", "below"),
    ("design_short.toml", "below"),
    ("design_off_grid.toml", "grid"),
    ("design_off_grid_length.toml", "grid"),
    ("design_text_width.toml", "as numbers"),
    ("design_periphery_missing.toml", "[stack] needs enable ="),
    ("design_periphery_extra.toml", "[stack] has no device spare"),
    ("design_periphery_narrow.toml", "below"),
    ("design_unknown_table.toml", "unknown table decoder"),
    ("design_stack_not_table.toml", "stack must be a table"),
]


@pytest.mark.parametrize("name, word", REFUSED)
def test_refused(name, word):
    print(f"checking that {name} is refused")
    assert (CASES / name).is_file() != (name == "design_missing.toml"), f"case file {name}"
    with pytest.raises(design.DesignError) as error:
        design.load("sky130", CASES / name)
    print(f"refused: {error.value}")
    assert word in str(error.value)


def test_limits_accepted():
    print(f"checking that every size at W={sky130.W_MIN:g} L={sky130.L_MIN:g} um is accepted")
    loaded = design.load("sky130", CASES / "design_limits.toml")
    assert loaded.name == "sky130"
    for kind in ("P", "N", "A"):
        assert loaded.cell[kind] == design.Size(sky130.W_MIN, sky130.L_MIN)


def test_cases_sit_one_step_past_the_limits():
    print("checking that the narrow and short cases are one grid step past the limits")
    narrow = (CASES / "design_narrow.toml").read_text()
    short = (CASES / "design_short.toml").read_text()
    assert f"w = {sky130.W_MIN - sky130.GRID:g}," in narrow
    assert f"l = {sky130.L_MIN - sky130.GRID:g} " in short


def test_project_design_loads():
    print("checking that designs/sky130.toml loads")
    loaded = design.load("sky130")
    assert set(loaded.cell) == {"P", "N", "A"}


def test_periphery_tables_are_read():
    print("checking that the stack and precharge tables load and the write latch table stays absent")
    loaded = design.load("sky130", CASES / "design_periphery.toml")
    assert loaded.block("stack") == {"data": design.Size(1.0, 0.15), "enable": design.Size(1.0, 0.15)}
    assert loaded.block("precharge") == {"pull_up": design.Size(1.0, 0.15)}
    with pytest.raises(design.DesignError, match=r"no \[wlatch\] table"):
        loaded.block("wlatch")
