"""Pattern at the crossings of the array"""

import importlib.machinery
import importlib.util
from pathlib import Path

import pytest

from isobit import kits

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "crossings_array"
LOADER = importlib.machinery.SourceFileLoader("crossings_array", str(SCRIPT))
SPEC = importlib.util.spec_from_loader("crossings_array", LOADER)
crossings = importlib.util.module_from_spec(SPEC)
LOADER.exec_module(crossings)

KIT = kits.load("sky130")


@pytest.mark.parametrize("text, name", [
    ("ss,1.62,-40", "ss_1.62_-40"),
    ("sf,1.62,-40", "sf_low_cold"),
    ("fs,1.62,-40", "fs_low_cold"),
    ("tt,1.8,27", "tt"),
])
def test_point_names(text, name):
    print(f"checking that {text} is named {name}")
    corner = crossings.point(text, KIT)
    assert corner.name == name
    process, vdd, temp = text.split(",")
    assert (corner.process, corner.vdd, corner.temp) == (process, float(vdd), float(temp))


@pytest.mark.parametrize("text, message", [
    ("ss,1.61,-40", "supply lies outside"),
    ("ss,1.99,-40", "supply lies outside"),
    ("ss,1.62,-41", "temperature lies outside"),
    ("ss,1.62,126", "temperature lies outside"),
    ("nokit,1.62,-40", "not PROCESS,VDD,TEMP"),
    ("ss,1.62", "not PROCESS,VDD,TEMP"),
    ("ss,low,-40", "not PROCESS,VDD,TEMP"),
])
def test_points_past_the_ranges_are_refused(text, message):
    print(f"checking that {text} is refused")
    with pytest.raises(ValueError, match=message):
        crossings.point(text, KIT)


def test_points_at_the_range_ends_are_taken():
    print("checking the supply and temperature ends of the ranges")
    assert crossings.point("ff,1.98,125", KIT).vdd == 1.98
    assert crossings.point("ss,1.62,-40", KIT).temp == -40


@pytest.mark.parametrize("arguments, message", [
    (["--netlists", "MISSING", "--point", "ss,1.62,-40", "--out", "OUT"], "dice8x8.spice is missing"),
    (["--netlists", "NETLISTS", "--point", "ss,1.62,-40", "--out", str(ROOT / "build" / "x")], "inside the repository"),
    (["--netlists", "NETLISTS", "--point", "ss,1.62,-40", "--out", "OUT", "--workers", "7"], "--workers must be"),
    (["--netlists", "NETLISTS", "--point", "ss,2.5,-40", "--out", "OUT"], "supply lies outside"),
])
def test_arguments_are_checked(tmp_path, capsys, arguments, message):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "dice8x8.spice").write_text("* stand-in\n")
    arguments = [{"MISSING": str(tmp_path / "none"), "NETLISTS": str(netlists), "OUT": str(tmp_path / "out")}.get(
        word, word) for word in arguments]
    print(f"checking that {' '.join(arguments)} is refused")
    with pytest.raises(SystemExit):
        crossings.main(arguments)
    assert message in capsys.readouterr().err


def test_failures_are_errors_and_wrong_bits():
    print("checking that a run with a wrong bit or an error fails, and a clean run passes")
    clean = {"errors": 0}
    assert crossings.failures({0: clean, 1: clean}) == []
    assert crossings.failures({0: clean, 1: {"errors": 1}}) == [1]
    assert crossings.failures({0: {"errors": 1}, 1: clean}) == [0]
    assert crossings.failures({0: RuntimeError("no figures"), 1: clean}) == [0]
