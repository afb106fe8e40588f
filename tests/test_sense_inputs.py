"""Sense amplifier inputs found by their connections"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from isobit import design, netlist

TESTS = Path(__file__).resolve().parent
SCRIPT = TESTS.parent / "benches" / "sense_inputs.py"
FLAT = TESTS / "cases" / "sense_inputs_flat.spice"
INSTANCE = "Xdut WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 PRE_N GCLK WE D SAE SP Q BL BL_ BL1 BL1_ VDD VSS dice_col"

spec = importlib.util.spec_from_file_location("sense_inputs", SCRIPT)
sense_inputs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense_inputs)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    chosen = design.load("sky130")
    folder = tmp_path_factory.mktemp("schematic")
    cells = []
    for cell in ("dice_cell", "wlatch", "olatch", "sense", "dice_col"):
        path = folder / f"{cell}.spice"
        path.write_text(f"* {cell}\n" + netlist.subcircuit(chosen, cell))
        cells.append(path)
    return cells


def deck(folder, cells, lines=(INSTANCE,)):
    path = Path(folder) / "run.sp"
    path.write_text("\n".join(["* inputs", *(f".include {cell}" for cell in cells), *lines, ".end", ""]))
    return path


def edited(folder, source, edits):
    text = Path(source).read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{Path(source).name} does not hold {old!r} once"
        text = text.replace(old, new)
    path = Path(folder) / Path(source).name
    path.write_text(text)
    return path


def test_schematic_inputs(schematic, tmp_path):
    found = sense_inputs.find(deck(tmp_path, schematic), "xdut")
    print({line: entry["device"] for line, entry in found.items()})

    # Check the input devices of SA0 as drawn and of SA1, whose inputs sit on BL1_ and BL1
    assert found["BL"]["device"] == "m.xdut.xsa0.xnia.msky130_fd_pr__nfet_01v8"
    assert found["BL_"]["device"] == "m.xdut.xsa0.xnib.msky130_fd_pr__nfet_01v8"
    assert found["BL1_"]["device"] == "m.xdut.xsa1.xnia.msky130_fd_pr__nfet_01v8"
    assert found["BL1"]["device"] == "m.xdut.xsa1.xnib.msky130_fd_pr__nfet_01v8"
    assert found["BL"]["tail"] == found["BL_"]["tail"] == "xdut.xsa0.s"
    assert found["BL1"]["tail"] == found["BL1_"]["tail"] == "xdut.xsa1.s"
    assert {entry["gate"] for entry in found.values()} == {"bl", "bl_", "bl1", "bl1_"}
    assert all(entry["parameter"] == "delvto" for entry in found.values())


def test_extracted_inputs(tmp_path):
    found = sense_inputs.find(deck(tmp_path, [FLAT]), "xdut")
    print({line: (entry["device"], entry["source"], entry["tail"]) for line, entry in found.items()})

    # Check each device, and the source terminal, which sits on the tail or on the far side
    expected = {"BL": ("x139", "xdut.xsa0_s", "xdut.xsa0_s"), "BL_": ("x38", "xdut.xsa0_s", "xdut.xsa0_s"),
                "BL1": ("x1", "xdut.xsa1_ib", "xdut.xsa1_s"), "BL1_": ("x192", "xdut.xsa1_s", "xdut.xsa1_s")}
    for line, (device, source, tail) in expected.items():
        assert found[line]["device"] == f"m.xdut.{device}.msky130_fd_pr__nfet_01v8"
        assert (found[line]["source"], found[line]["tail"]) == (source, tail)


def test_leaf_inputs(schematic, tmp_path):
    sense = next(cell for cell in schematic if cell.stem == "sense")
    path = deck(tmp_path, [sense], ["Xdut BL BL_ SAE OUT OUT_ VDD VSS sense"])
    found = sense_inputs.find(path, "xdut", bitlines=("BL", "BL_"))
    print(found)
    assert found["BL"]["device"] == "m.xdut.xnia.msky130_fd_pr__nfet_01v8"
    assert found["BL_"]["device"] == "m.xdut.xnib.msky130_fd_pr__nfet_01v8"


BROKEN = [
    ("an input missing", [("X38 xsa0_ia BL_ xsa0_s VSS", "X38 xsa0_ia BL_ xsa0_x VSS")], r"0 input devices on BL_"),
    ("two inputs on one line", [("X200 BL VSS VSS VSS", "X200 xsa0_ic BL xsa0_s VSS")],
     r"2 input devices on BL, not one"),
    ("inputs on two tails", [("X38 xsa0_ia BL_ xsa0_s VSS", "X38 xsa0_ia BL_ xsa1_s VSS")],
     r"the inputs on BL and BL_ sit on different tails"),
    ("a third tail", [("X200 BL VSS VSS VSS", "X200 xsa2_s SAE VSS VSS")], r"3 amplifier tails .* not 2"),
    ("one tail that SAE does not switch", [("X101 VSS SAE xsa1_s VSS", "X101 VSS WE xsa1_s VSS"),
                                           ("X140 xsa1_s SAE VSS VSS", "X140 xsa1_s WE VSS VSS")],
     r"1 amplifier tails switched by SAE \(xdut.xsa0_s\), not 2"),
    ("an instance line with no nodes", [("X200 BL VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 "
                                         "w=0.42 l=0.15", "X200 sky130_fd_pr__nfet_01v8")],
     r"instance line with no nodes"),
    ("a device with three nodes", [("X200 BL VSS VSS VSS", "X200 BL VSS VSS")], r"x200 is a .* with 3 nodes, not four"),
    ("an unknown subcircuit", [("X200 BL VSS VSS VSS sky130_fd_pr__nfet_01v8", "X200 BL VSS VSS VSS nokit_nfet")],
     r"calls subcircuit nokit_nfet, which no file defines"),
    ("no .ends", [(".ends dice_col", "")], r"subcircuit dice_col has no \.ends"),
]


@pytest.mark.parametrize("case, edits, message", BROKEN, ids=[case for case, *_ in BROKEN])
def test_broken_column_is_refused(tmp_path, case, edits, message):
    print(f"extracted column with {case}")
    path = deck(tmp_path, [edited(tmp_path, FLAT, edits)])
    with pytest.raises(sense_inputs.FindError, match=message):
        sense_inputs.find(path, "xdut")


def test_missing_files_are_refused(tmp_path):
    print("deck that is missing, and deck whose include is missing")
    with pytest.raises(sense_inputs.FindError, match="is missing"):
        sense_inputs.find(tmp_path / "none.sp", "xdut")
    with pytest.raises(sense_inputs.FindError, match="is missing"):
        sense_inputs.find(deck(tmp_path, [tmp_path / "none.spice"]), "xdut")
    with pytest.raises(sense_inputs.FindError, match="0 instances named xother"):
        sense_inputs.find(deck(tmp_path, [FLAT]), "xother")


def run_script(*arguments, cwd):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=cwd, capture_output=True,
                            text=True)
    print(result.stdout + result.stderr)
    return result


def test_command_file_sets_every_variable(tmp_path):
    path = deck(tmp_path, [FLAT])
    result = run_script(path, "xdut", tmp_path / "inputs.cir", cwd=tmp_path)
    assert result.returncode == 0
    text = (tmp_path / "inputs.cir").read_text()
    assert text.splitlines()[1] == ".control" and text.rstrip().endswith(".endc")
    for line in ("bl", "bl_", "bl1", "bl1_"):
        for key in ("device", "gate", "source", "tail"):
            assert f"set input_{key}_{line} = " in text
    assert "set input_device_bl1 = m.xdut.x1.msky130_fd_pr__nfet_01v8\n" in text
    assert "set input_parameter = delvto\n" in text and "set inputs_found = 1\n" in text


@pytest.mark.parametrize("arguments, message", [
    (("xdut", "inputs.cir", "--lines", "BL", "BL_", "BL1"), "do not come in pairs"),
    (("xother", "inputs.cir"), "0 instances named xother"),
])
def test_script_fails_without_writing(tmp_path, arguments, message):
    path = deck(tmp_path, [FLAT])
    result = run_script(path, *arguments, cwd=tmp_path)
    assert result.returncode == 1 and message in result.stderr
    assert not (tmp_path / "inputs.cir").exists()
