"""Strike study script"""

import importlib.machinery
import importlib.util
import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from isobit import design, netlist, sim
from benchtests import log_of, stand_in_column

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
SCRIPT = ROOT / "scripts" / "strike_study"
NETLISTS = CASES / "strike_study_netlists"
WRITE_STUBS = CASES / "strike_study_write_stubs.spice"
CELLS = ("dice_col", "ref6t", "wlatch")

# Load the script, which has no .py ending, as a module
LOADER = importlib.machinery.SourceFileLoader("strike_study", str(SCRIPT))
study = importlib.util.module_from_spec(importlib.util.spec_from_loader("strike_study", LOADER))
LOADER.exec_module(study)

NODES = study.NODES
LISTS = ("nodes", "datas", "previouses", "times")
WRITE_LISTS = ("nodes", "datas", "polarities", "times")
TOP = study.QCRIT_TOP
RESOLUTION = TOP / 2 ** study.QCRIT_STEPS
EDGE = re.compile(r"\{([0-9.]+)n-origin\}")

# Row 7 of the write stand-in holds each node on 40 fF
CELL_FARADS = 40e-15

# The write deck's strike charges, unequal so that a swap of the polarities shows
WRITE_CHARGES = (20.0, 12.0)

# Allow 2 mV on the move of a struck capacitor, some 0.7 % of the least move of the write cases
MOVE_MV = 2.0

# Sweep the upset charge in steps of 2 fC, five runs centred on the bisection's figure
SWEEP_STEP = 2.0
SWEEP_RUNS = 5


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def tt():
    return sim.corner_named("sky130", "tt")


# Rows of the sweep

def read_row(node, data, previous, at, error=0, split=900.0, column="clean", corner="tt"):
    return {"column": column, "corner": corner, "access": "read", "node": node, "data": data, "previous": previous,
            "polarity": study.level(node, data), "at": at, "split0_mv": split, "split1_mv": split,
            "split_mv": split, "read": 1 - error, "upset": 0, "close": 0, "error": error}


def write_row(node, data, polarity, at, error=0, column="clean", corner="tt"):
    # Write rows carry no split, as in the sweep
    return {"column": column, "corner": corner, "access": "write", "node": node, "data": data, "previous": "",
            "polarity": polarity, "at": at, "upset": error, "error": error}


def placed(chosen_row, others, where):
    # Put the expected row first or last, with the other rows in opposite orders
    return [chosen_row, *others] if where == "first" else [*reversed(others), chosen_row]


def show_pick(found, key):
    row, why = found[key]
    print(f"  {key[0]} data {key[1]}: at {row['at']:g} ns, previous {row['previous']}, corner {row['corner']}, "
          f"split {row['split_mv']:g} mV, {why}")
    return row, why


# Worst times

@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_time_is_the_latest_failing_read(where):
    expected = read_row("x0", 1, 0, 3.6, error=1, corner="ss_low_hot")
    others = [
        read_row("x0", 1, 0, 3.5, error=1),
        read_row("x0", 1, 1, 3.45, error=1, corner="ff_high_cold"),

        # A pass just after the latest failure, with the least split of all
        read_row("x0", 1, 0, 3.65, split=5.0),

        # Later failures on the tied column and in a write, which the pick ignores
        read_row("x0", 1, 0, 3.8, error=1, column="tied"),
        write_row("x0", 1, 1, 4.0, error=1),
    ]
    print(f"latest failing read placed {where} of {len(others) + 1} rows")
    row, why = show_pick(study.worst_times(placed(expected, others, where)), ("x0", 1))
    assert row is expected and why == "latest failing"


@pytest.mark.parametrize("where", ["first", "last"])
def test_worst_time_without_failure_is_the_least_split(where):
    expected = read_row("x0_", 0, 1, 3.5, split=250.0, corner="sf_low_cold")
    others = [
        read_row("x0_", 0, 1, 3.4, split=300.0),
        read_row("x0_", 0, 0, 3.6, split=250.5),
        read_row("x0_", 0, 1, 3.7, split=400.0, corner="fs_high_hot"),

        # A lesser split and a failure on the tied column, and a failing write, none of which count
        read_row("x0_", 0, 1, 3.45, split=100.0, column="tied"),
        read_row("x0_", 0, 1, 3.55, error=1, column="tied"),
        write_row("x0_", 0, 0, 4.1, error=1),
    ]
    print(f"least split placed {where} of {len(others) + 1} rows")
    row, why = show_pick(study.worst_times(placed(expected, others, where)), ("x0_", 0))
    assert row is expected and why == "least split"


@pytest.mark.parametrize("where", ["first", "last"])
def test_one_failure_outranks_every_split(where):
    expected = read_row("x1", 0, 1, 3.3, error=1, split=1500.0)
    others = [read_row("x1", 0, 1, at, split=split) for at, split in ((3.4, 20.0), (3.5, 10.0), (3.6, 30.0))]
    print(f"one failing read of a large split placed {where} among passes of small splits")
    row, why = show_pick(study.worst_times(placed(expected, others, where)), ("x1", 0))
    assert row is expected and why == "latest failing"


@pytest.mark.parametrize("where", ["first", "last"])
def test_failing_tie_takes_the_previous_read_opposite(where):
    expected = read_row("x1_", 1, 0, 3.6, error=1)
    others = [read_row("x1_", 1, 1, 3.6, error=1), read_row("x1_", 1, 1, 3.5, error=1)]
    print(f"two failures at 3.6 ns, the one with the previous read opposite placed {where}")
    row, why = show_pick(study.worst_times(placed(expected, others, where)), ("x1_", 1))
    assert row is expected and why == "latest failing"


@pytest.mark.parametrize("where", ["first", "last"])
def test_split_tie_takes_the_later_time(where):
    expected = read_row("x1_", 0, 1, 3.55, split=250.0)
    others = [read_row("x1_", 0, 1, 3.4, split=250.0), read_row("x1_", 0, 0, 3.3, split=250.0)]
    print(f"three reads of one split, the latest placed {where}")
    row, why = show_pick(study.worst_times(placed(expected, others, where)), ("x1_", 0))
    assert row is expected and why == "least split"


def test_full_tie_keeps_the_first_row():
    # Rows equal in time, previous read and split come from different corners, and max and min keep the first
    failing = [read_row("x0", 0, 1, 3.5, error=1, corner=corner) for corner in ("tt", "ss_low_hot")]
    passing = [read_row("x1", 1, 0, 3.5, split=80.0, corner=corner) for corner in ("ff_high_cold", "tt")]
    for rows in (failing + passing, failing[::-1] + passing[::-1]):
        found = study.worst_times(rows)
        print(f"  full ties, first corners {rows[0]['corner']} and {rows[2]['corner']}")
        assert found[("x0", 0)][0] is rows[0] and found[("x1", 1)][0] is rows[2]


def test_worst_times_cover_the_keys_with_clean_reads():
    rows = [read_row("x0", 0, 1, 3.4), read_row("x1", 1, 0, 3.5, error=1),
            read_row("x0_", 1, 0, 3.4, column="tied", error=1), write_row("x1_", 0, 1, 4.1, error=1)]
    found = study.worst_times(rows)
    print(f"keys found: {sorted(found)}")
    assert sorted(found) == [("x0", 0), ("x1", 1)]


# Cases that separate the columns

SEPARATING = [
    # Fails only on the tied column at tt, and passes on both at ss_low_hot
    (read_row("x0", 1, 0, 3.4, error=1, column="tied"), "shows"),
    (read_row("x0", 1, 0, 3.4), None),
    (read_row("x0", 1, 0, 3.4, column="tied", corner="ss_low_hot"), None),
    (read_row("x0", 1, 0, 3.4, corner="ss_low_hot"), None),

    # Fails only on the clean column
    (read_row("x1_", 0, 1, 3.5, column="tied"), None),
    (read_row("x1_", 0, 1, 3.5, error=1), "hides"),

    # Fails on both, and passes on both
    (read_row("x0_", 1, 0, 3.3, error=1, column="tied"), None),
    (read_row("x0_", 1, 0, 3.3, error=1), None),
    (read_row("x1", 0, 0, 3.3, column="tied"), None),
    (read_row("x1", 0, 0, 3.3), None),

    # Fails on the tied column at tt and on the clean one at ff_high_cold, which are two cases
    (read_row("x0", 0, 1, 3.45, error=1, column="tied"), "shows"),
    (read_row("x0", 0, 1, 3.45), None),
    (read_row("x0", 0, 1, 3.45, column="tied", corner="ff_high_cold"), None),
    (read_row("x0", 0, 1, 3.45, error=1, corner="ff_high_cold"), "hides"),

    # A write failing only on the tied column, beside the same write of the other polarity passing on both
    (write_row("x0", 1, 1, 4.1, error=1, column="tied", corner="fs_high_hot"), "shows"),
    (write_row("x0", 1, 1, 4.1, corner="fs_high_hot"), None),
    (write_row("x0", 1, 0, 4.1, column="tied", corner="fs_high_hot"), None),
    (write_row("x0", 1, 0, 4.1, corner="fs_high_hot"), None),

    # A failure on the tied column with no clean row to compare
    (read_row("x1", 1, 1, 3.7, error=1, column="tied"), None),
]


def case_key(row):
    return (row["access"], row["node"], row["data"], row["previous"], row["polarity"], row["at"], row["corner"])


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_separating_cases(order):
    rows = [row for row, _ in SEPARATING]
    rows = rows if order == "given" else rows[::-1]
    shows, hides = study.separating(rows)
    print(f"rows in {order} order: {len(shows)} shown by the tie, {len(hides)} hidden by it")
    for key in shows + hides:
        print(f"  {key}")
    assert shows == sorted(case_key(row) for row, side in SEPARATING if side == "shows")
    assert hides == sorted(case_key(row) for row, side in SEPARATING if side == "hides")


# Deck edits

def test_replace_once():
    assert study.replace_once("a b c", "b", "x", "text") == "a x c"
    for text in ("a c", "a b b"):
        print(f"replacing b once in {text!r}")
        with pytest.raises(study.StudyError, match="does not hold 'b' once"):
            study.replace_once(text, "b", "x", "text")


def list_line(text, name):
    found = re.findall(rf"^set {name} = \((.*)\)$", text, re.M)
    assert len(found) == 1, f"the deck sets the list {name} {len(found)} times"
    return found[0].split()


def test_set_cases_replaces_each_list():
    text = study.BENCH.read_text()
    lists = [("nodes", [0, 3]), ("datas", [1, 0]), ("previouses", [0, 1]), ("times", [3.4, 3.75])]
    edited = study.set_cases(text, "bench", lists)
    for name, values in lists:
        print(f"  {name}: {' '.join(list_line(edited, name))}")
        assert list_line(edited, name) == [str(value) for value in values]
    assert list_line(edited, "names") == list(NODES)

    # Check that nothing else moved
    changed = [line for line in edited.splitlines() if line not in text.splitlines()]
    assert len(changed) == len(lists)


@pytest.mark.parametrize("name", LISTS)
@pytest.mark.parametrize("fault", ["missing", "twice"])
def test_set_cases_needs_each_list_once(name, fault):
    text = study.BENCH.read_text()
    line = re.search(rf"^set {name} = \(.*\)$", text, re.M).group(0)
    text = text.replace(line, "" if fault == "missing" else f"{line}\n{line}")
    print(f"bench with the list {name} {fault}")
    with pytest.raises(study.StudyError, match=f"has no single list {name}"):
        study.set_cases(text, "bench", [(name, [0])])


@pytest.mark.parametrize("column, joins", [("clean", []), ("tied", ["VTIE BL1 BL 0"]),
                                           ("conventional", ["VTIE BL1 BL 0", "VTIEB BL1_ BL_ 0"])])
def test_join_column(column, joins):
    text = study.BENCH.read_text()
    lines = study.join_column(text, column, "bench").splitlines()
    option = lines.index(".option method=gear")
    print(f"{column} column: {lines[option - len(joins):option]}")
    assert lines[option - len(joins):option] == joins
    assert len(lines) == len(text.splitlines()) + len(joins)


@pytest.mark.parametrize("fault", ["missing", "twice"])
def test_join_column_needs_the_option_line_once(fault):
    text = study.BENCH.read_text()
    text = text.replace("\n.option method=gear", "" if fault == "missing" else
                        "\n.option method=gear\n.option method=gear")
    print(f"bench with its option line {fault}")
    with pytest.raises(study.StudyError, match="does not hold"):
        study.join_column(text, "tied", "bench")


def edges(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    return [float(value) for value in EDGE.findall(line)]


def test_later_edges_move_sae_and_sp_alone():
    text = study.BENCH.read_text()
    moved = study.later_edges(text, 0.2)
    for source in ("VSAE SAE", "VSP SP"):
        before, after = edges(text, source), edges(moved, source)
        print(f"  {source}: {before} to {after}")
        assert len(before) == 4 and len(after) == 4
        for old, new in zip(before, after):
            assert new - old == pytest.approx(0.2, abs=1e-9)

    # Check that every other line is as it was
    kept = [line for line in text.splitlines() if not line.startswith(("VSAE SAE ", "VSP SP "))]
    assert [line for line in moved.splitlines() if not line.startswith(("VSAE SAE ", "VSP SP "))] == kept


@pytest.mark.parametrize("source", ["VSAE SAE", "VSP SP"])
def test_later_edges_need_each_source(source):
    text = study.BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    print(f"bench without {source}")
    with pytest.raises(study.StudyError, match=f"has no line {source}"):
        study.later_edges(text.replace(line + "\n", ""), 0.2)


def test_later_edges_refuse_a_source_twice():
    text = study.BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith("VSAE SAE "))
    print("bench with a second VSAE line")
    with pytest.raises(study.StudyError):
        study.later_edges(text.replace(line, f"{line}\n{line.replace('3.8n', '3.9n')}"), 0.2)


def test_later_edges_refuse_a_source_without_edges():
    text = study.BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith("VSAE SAE "))
    print("bench whose VSAE line gives its edges as plain times")
    with pytest.raises(study.StudyError):
        study.later_edges(text.replace(line, "VSAE SAE 0 PWL(0 0 0.8n 0 0.85n {vdd} 1.45n {vdd} 1.5n 0)"), 0.2)


def edited_copy(folder, source, edits):
    # Write a copy of a deck with some text replaced, asserting that each text is there once
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{source.name} does not hold {old!r} once"
        text = text.replace(old, new)
    path = Path(folder) / source.name
    path.write_text(text)
    return path


READ_CASES = [("x0", 1, 0, 3.4), ("x1_", 0, 1, 3.75)]


def test_read_deck_with_charges(monkeypatch, tmp_path):
    text = study.read_deck("tied", READ_CASES, (12.5, 47.25))
    print("read deck on the tied column with 12.5 and 47.25 fC")
    assert re.findall(r"^set steps = (\S+)$", text, re.M) == ["0"]
    assert re.search(r"^  let charge = 12\.5\n  set charge_n = ", text, re.M)
    assert re.search(r"^  let charge = 47\.25\n  set charge_p = ", text, re.M)
    assert "let charge = 2 *" not in text
    assert [list_line(text, name) for name in LISTS] == [["0", "3"], ["1", "0"], ["0", "1"], ["3.4", "3.75"]]
    assert "\nVTIE BL1 BL 0\n.option method=gear" in text

    # Check that every probe of a cell takes the flat name of the extraction
    assert not re.search(r"xdut\.xcell\d+\.", text)
    assert "Istrike0 xdut.xcell7_x0 0" in text and "v(xdut.xcell7_$checked)" in text


def test_read_deck_without_charges_keeps_the_search():
    text = study.read_deck("clean", READ_CASES)
    print("read deck on the clean column without charges")
    assert re.findall(r"^set steps = (\S+)$", text, re.M) == ["14"]
    assert "  let charge = 2 * $high_n\n" in text and "  let charge = 2 * $high_p\n" in text
    assert "VTIE" not in text


@pytest.mark.parametrize("case, edits, charges, message", [
    ("no search steps", [("set steps = 14", "set steps = 12")], (10, 20), "set steps = 14"),
    ("a second n charge line", [("  let charge = 2 * $high_n\n", "  let charge = 2 * $high_n\n"
                                 "  let charge = 2 * $high_n\n")], (10, 20), "high_n"),
    ("no p charge line", [("  let charge = 2 * $high_p\n", "  let charge = $high_p\n")], (10, 20), "high_p"),
    ("no option line", [(".option method=gear", "")], None, "method=gear"),
    ("no list of previous reads", [("set previouses = (", "set previous = (")], None, "previouses"),
])
def test_read_deck_needs_its_text_once(monkeypatch, tmp_path, case, edits, charges, message):
    monkeypatch.setattr(study, "BENCH", edited_copy(tmp_path, study.BENCH, edits))
    print(f"bench with {case}")
    with pytest.raises(study.StudyError, match=re.escape(message)):
        study.read_deck("clean", READ_CASES, charges)


def test_read_deck_without_search_steps_needs_no_charges(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "BENCH", edited_copy(tmp_path, study.BENCH, [("set steps = 14", "set steps = 12")]))
    print("bench without 14 search steps, read without charges")
    assert "set steps = 12" in study.read_deck("clean", READ_CASES)


WRITE_CASES = [("x0_", 1, 1, 3.4), ("x1", 0, 0, 4.1)]


def test_write_deck_sets_charges_and_cases():
    text = study.write_deck("clean", WRITE_CASES, (12.5, 47.25))
    print("write deck with 12.5 and 47.25 fC")
    assert re.findall(r"^\.param .*$", text, re.M) == [".param data=1 charge_n=12.5 charge_p=47.25"]
    assert [list_line(text, name) for name in WRITE_LISTS] == [["1", "2"], ["1", "0"], ["1", "0"], ["3.4", "4.1"]]
    assert not re.search(r"xdut\.xcell\d+\.", text)


@pytest.mark.parametrize("case, edits, message", [
    ("no charge parameters", [(".param data=1 charge_n=20 charge_p=40", ".param data=1")], "charge_n=20"),
    ("the charge parameters twice", [(".param data=1 charge_n=20 charge_p=40",
                                      ".param data=1 charge_n=20 charge_p=40\n"
                                      ".param data=1 charge_n=20 charge_p=40")], "charge_n=20"),
    ("no list of polarities", [("set polarities = ( 1 )", "set polarity = ( 1 )")], "polarities"),
    ("the list of polarities twice", [("set polarities = ( 1 )", "set polarities = ( 1 )\n"
                                       "set polarities = ( 0 )")], "polarities"),
    ("no option line", [(".option method=gear", "")], "method=gear"),
])
def test_write_deck_needs_its_text_once(monkeypatch, tmp_path, case, edits, message):
    monkeypatch.setattr(study, "WRITE_DECK", edited_copy(tmp_path, study.WRITE_DECK, edits))
    print(f"write deck with {case}")
    with pytest.raises(study.StudyError, match=re.escape(message)):
        study.write_deck("clean", WRITE_CASES, (10, 20))


# Resized netlists

def cell_kind(cell, line):
    # Name the kind of a cell device by its type and gate, and return None for any other line
    words = line.split()
    if not words or words[0][0] != "X":
        return None
    storage = {"dice_col": lambda net: re.fullmatch(r"xcell\d_x[01]_?", net),
               "ref6t": lambda net: net in ("q", "q_"), "wlatch": lambda net: False}[cell]
    if not any(storage(net) for net in words[1:5]):
        return None
    if "pfet" in words[5]:
        return "P"
    return "A" if words[2].upper().startswith("WL") else "N"


def sizes_of(line):
    return {key: float(value) for key, value in re.findall(r"\b([wl])=(\S+)", line)}


def sources():
    return [NETLISTS / f"{cell}.spice" for cell in CELLS]


@pytest.mark.parametrize("resize", [
    {"P": (0.42, 0.35), "A": (0.42, 0.6)},
    {"N": (0.6, 0.15)},
    {"P": (0.5, 0.15), "N": (0.52, 0.2), "A": (0.57, 0.18)},
    # N at its present size and A a step away from it
    {"N": (0.52, 0.15), "A": (0.58, 0.15)},
])
def test_resize_changes_only_the_asked_cell_devices(chosen, tmp_path, resize):
    present = {name: (size.w, size.l) for name, size in chosen.cell.items()}
    print(f"resizing {resize} from {present}")
    written = study.study_netlists(tmp_path / "out", sources(), resize, 0)
    assert [path.name for path in written] == [path.name for path in sources()]
    for source, target in zip(sources(), written):
        before, after = source.read_text().splitlines(), target.read_text().splitlines()
        assert len(before) == len(after)
        changed = 0
        for old, new in zip(before, after):
            kind = cell_kind(source.stem, old)
            if kind in resize and resize[kind] != present[kind]:
                w, l = resize[kind]
                assert sizes_of(new) == {"w": w, "l": l}, new
                assert re.sub(r"\b[wl]=\S+", "", new) == re.sub(r"\b[wl]=\S+", "", old)
                changed += 1
            else:
                assert new == old
        counts = {"dice_col": 32, "ref6t": 2, "wlatch": 0}[source.stem]
        expected = counts * sum(resize[kind] != present[kind] for kind in resize)
        print(f"  {source.name}: {changed} devices resized, expected {expected}")
        assert changed == expected


@pytest.mark.parametrize("cell, pattern, resize, fails", [
    ("dice_col", r"^X\d+ \S+ WL5 .*$", {"A": (0.42, 0.6)}, True),
    ("dice_col", r"^X\d+ \S+ WL5 .*$", {"P": (0.42, 0.35)}, False),
    ("ref6t", r"^X\d+ q_ q VDD .*$", {"P": (0.42, 0.35)}, True),
    ("ref6t", r"^X\d+ q_ q VDD .*$", {"N": (0.6, 0.15)}, False),
])
def test_resize_count_needs_every_device(tmp_path, cell, pattern, resize, fails):
    # Copy the netlists with one device of the cell left out
    folder = tmp_path / "source"
    folder.mkdir()
    for source in sources():
        text = source.read_text()
        if source.stem == cell:
            line = re.findall(pattern, text, re.M)[0]
            text = text.replace(line + "\n", "")
            print(f"{cell} without {line.split()[0]}, resizing {resize}")
        (folder / source.name).write_text(text)
    copies = [folder / source.name for source in sources()]
    if fails:
        with pytest.raises(study.StudyError, match=r"cell devices resized, not"):
            study.study_netlists(tmp_path / "out", copies, resize, 0)
    else:
        study.study_netlists(tmp_path / "out", copies, resize, 0)


def test_resize_changes_sizes_written_in_capitals(chosen, tmp_path):
    leaf = netlist.write(chosen, tmp_path / "schematic", cells=("ref6t",))[0]
    present = {name: (size.w, size.l) for name, size in chosen.cell.items()}
    text, changed = study.resized(leaf.read_text(), present, dict(present, P=(0.42, 0.35)),
                                  lambda net: net.lower() in ("q", "q_"))
    print(f"schematic ref6t: {changed} devices counted as resized")
    assert changed == 2
    assert all("W=0.42 L=0.35" in line for line in text.splitlines() if "pfet" in line)


def test_node_cap_adds_one_capacitor_a_storage_node(tmp_path):
    written = study.study_netlists(tmp_path / "out", sources(), {}, 10)
    text = written[0].read_text()
    added = re.findall(r"^CSTUDY\S* (\S+) (\S+) (\S+)$", text, re.M)
    print(f"{len(added)} capacitors added to {written[0].name}")
    assert sorted(net for net, _, _ in added) == sorted(f"xcell{row}_{node}" for row in range(8) for node in NODES)
    assert {(ground, value) for _, ground, value in added} == {("VSS", "10f")}
    lines = text.splitlines()
    assert lines[-1] == ".ends dice_col" and lines[:-1 - len(added)] == NETLISTS.joinpath(
        "dice_col.spice").read_text().splitlines()[:-1]
    for source, target in zip(sources()[1:], written[1:]):
        assert target.read_text() == source.read_text()


def test_netlists_without_changes_are_copies(tmp_path):
    written = study.study_netlists(tmp_path / "out", sources(), {}, 0)
    for source, target in zip(sources(), written):
        assert target.read_text() == source.read_text()


def test_node_cap_needs_the_end_of_the_column(tmp_path):
    folder = tmp_path / "source"
    folder.mkdir()
    for source in sources():
        (folder / source.name).write_text(source.read_text().replace(".ends dice_col", ".ends"))
    print("dice_col ending in a bare .ends")
    with pytest.raises(study.StudyError, match="does not hold '.ends dice_col' once"):
        study.study_netlists(tmp_path / "out", [folder / source.name for source in sources()], {}, 10)


# Arguments

def lacking(folder, cell):
    # Copy the netlists less one cell into a folder of the test
    folder.mkdir()
    for name in CELLS:
        if name != cell:
            shutil.copyfile(NETLISTS / f"{name}.spice", folder / f"{name}.spice")
    return folder


BESIDE = ROOT.parent / f"{ROOT.name}_study"


@pytest.mark.parametrize("case, arguments, message", [
    ("out inside the repository", {"--out": ROOT / "build" / "study"}, "is inside the repository"),
    ("out the repository itself", {"--out": ROOT}, "is inside the repository"),
    ("out beside the repository, a corner unknown", {"--out": BESIDE, "--corners": "nope"},
     "--corners names no corner nope"),
    ("no workers", {"--workers": "0"}, "--workers must be 1 to"),
    ("one worker too many", {"--workers": str(study.MOST_WORKERS + 1)}, "--workers must be 1 to"),
    ("netlists folder without the netlists", {"--netlists": "empty"}, "--netlists lacks"),
    ("netlists folder without wlatch", {"--netlists": "wlatch"}, "wlatch.spice"),
    ("netlists folder whole, a column unknown", {"--columns": "clean,dirty"}, "names a column other than"),
    ("resize without a slash", {"--resize": "P=0.42x0.35"}, "--resize P=0.42x0.35 is not KIND=W/L"),
    ("resize of an unknown kind", {"--resize": "P=0.42/0.35,Q=0.42/0.35"}, "--resize Q=0.42/0.35 is not KIND=W/L"),
    ("resize without a length", {"--resize": "A=0.42/"}, "--resize A=0.42/ is not KIND=W/L"),
    ("resize with two points in a width", {"--resize": "P=0.4.2/0.35"}, "--resize P=0.4.2/0.35 is not KIND=W/L"),
    ("resize good, a corner unknown", {"--resize": "P=0.42/0.35,A=0.42/0.6", "--corners": "tt,nope"},
     "--corners names no corner nope"),
    ("times with a word", {"--corners": "tt", "--times": "3.4,abc"}, "--times 3.4,abc is not a list of numbers"),
    ("times with an empty entry", {"--times": "3.4,,3.5"}, "is not a list of numbers"),
])
def test_bad_arguments_stop_the_study(tmp_path, case, arguments, message):
    arguments = dict({"--netlists": NETLISTS, "--out": tmp_path / "out"}, **arguments)
    if arguments["--netlists"] == "empty":
        arguments["--netlists"] = tmp_path / "empty"
        arguments["--netlists"].mkdir()
    elif arguments["--netlists"] == "wlatch":
        arguments["--netlists"] = lacking(tmp_path / "netlists", "wlatch")
    words = [str(word) for pair in arguments.items() for word in pair]
    print(f"{case}: strike_study {' '.join(words)}")
    done = subprocess.run([sys.executable, str(SCRIPT), *words], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    print(f"  exit {done.returncode}: {done.stderr.strip().splitlines()[-1] if done.stderr.strip() else ''}")
    assert done.returncode != 0
    assert message in done.stderr
    assert "strike study on" not in done.stdout
    assert not Path(arguments["--out"]).exists() or Path(arguments["--out"]) == ROOT


# Upset charge search

def deck_key(corner, text):
    # Read the column, the case and the charge of a qcrit deck
    kind = {(False, False): "clean", (True, False): "tied", (True, True): "conventional"}[
        ("\nVTIE BL1 BL 0\n" in text, "\nVTIEB BL1_ BL_ 0\n" in text)]
    node, data, previous, at = (list_line(text, name) for name in LISTS)
    assert len(node) == 1 and int(previous[0]) == 1 - int(data[0]) and float(at[0]) == study.PAPER_TIME
    charges = [float(value) for value in re.findall(r"^  let charge = (\S+)$", text, re.M)]
    assert len(charges) == 2 and re.findall(r"^set steps = (\S+)$", text, re.M) == ["0"]
    key = (kind, corner, NODES[int(node[0])], int(data[0]))
    charge = charges[0] if study.level(key[2], key[3]) else charges[1]
    return key, charge


def case_log(node, data, upset):
    return (f"case node {node} data {data} previous {1 - data} at {study.PAPER_TIME} split0_mv 900 split1_mv 900 "
            f"split_mv 900 crossings 1 held 1 read 1 upset {upset}\n")


class ThresholdRunner:
    """Stands for the runner: a deck upsets when its charge is at or above the threshold of its key"""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.runs = []

    def run(self, batches, label):
        logs = []
        for corner, decks, figures in batches:
            assert figures == ("errors",)
            for _, text in decks:
                key, charge = deck_key(corner, text)
                self.runs.append((label, key, charge))
                logs.append(case_log(key[2], key[3], int(charge >= self.thresholds[key])))
        print(f"  {label}: {len(logs)} decks")
        return logs


def test_qcrit_finds_each_threshold():
    corners = [sim.corner_named("sky130", name) for name in ("tt", "sf_low_cold")]
    kinds = ("clean", "conventional")
    keys = [(kind, corner, node, data) for kind in kinds for corner in corners for node in NODES for data in (0, 1)]

    # Draw a threshold for each key, and set a few at the edges of the search
    draw = random.Random(11)
    thresholds = {key: round(draw.uniform(1.0, 399.0), 3) for key in keys}
    limits = {keys[0]: 400.0, keys[5]: 400.01, keys[9]: 450.0, keys[14]: 200.0, keys[20]: 0.05, keys[27]: 399.9}
    thresholds.update(limits)
    assert len(set(thresholds.values())) == len(keys)
    print(f"{len(keys)} keys, thresholds from {min(thresholds.values()):g} to {max(thresholds.values()):g} fC")

    runner = ThresholdRunner(thresholds)
    found = study.qcrit(runner, corners, kinds)
    assert set(found) == set(keys)
    for key in keys:
        threshold, value = thresholds[key], found[key]
        runs = [charge for _, run_key, charge in runner.runs if run_key == key]
        print(f"  {key[0]} {key[1].name} {key[2]}/{key[3]}: threshold {threshold:g}, found {value:g}, "
              f"{len(runs)} runs")
        assert runs[0] == TOP
        if threshold > TOP:
            assert value == math.inf
            assert len(runs) == 1
        else:
            assert 0 <= value - threshold <= RESOLUTION + 1e-9
            assert len(runs) == study.QCRIT_STEPS + 1


# Upset charge against a linear sweep on the schematic column

def flat_column(chosen, folder):
    """The schematic dice_col with each cell's storage nodes on nets named as in the extraction"""
    cell = netlist.subcircuit(chosen, "dice_cell").splitlines()
    ports = " ".join(netlist.PORTS["dice_cell"] + list(netlist.STORAGE))
    lines = [f"* dice_col on {chosen.name} with its cells' storage nodes brought out as xcellN_x0 to xcellN_x1_",
             f".subckt dice_cell_open {ports}", *cell[1:-1], ".ends dice_cell_open"]
    for line in netlist.subcircuit(chosen, "dice_col").splitlines():
        words = line.split()
        if words and words[-1] == "dice_cell":
            row = words[0][len("Xcell"):]
            line = " ".join(words[:-1] + [f"xcell{row}_{node}" for node in NODES] + ["dice_cell_open"])
        lines.append(line)
    lines += netlist.subcircuit(chosen, "sense").splitlines() + netlist.subcircuit(chosen, "olatch").splitlines()
    path = Path(folder) / "dice_col.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class OneKeyRunner:
    """Runs the decks of one key on a real runner, and gives the others a held log so that the search drops them"""

    def __init__(self, runner, prefix):
        self.runner = runner
        self.prefix = prefix
        self.steps = []

    def run(self, batches, label):
        mine = [batch for batch in batches if batch[1][0][0].startswith(self.prefix)]
        logs = iter(self.runner.run(mine, label) if mine else [])
        found = []
        for batch in batches:
            name, text = batch[1][0]
            if name.startswith(self.prefix):
                found.append(next(logs))
                self.steps.append(re.search(r"^  let charge = (\S+)$", text, re.M).group(1))
            else:
                node, data = int(list_line(text, "nodes")[0]), int(list_line(text, "datas")[0])
                found.append(case_log(NODES[node], data, 0))
        return found


# The schematic cell of the clean column holds against 400 fC at every node at 3.4 ns at tt, so the
# comparison takes the conventional cell, the other kind of the search, at the same node and value.
KEY_KIND = "conventional"
KEY_NODE = "x0"
KEY_DATA = 1


@pytest.fixture(scope="module")
def schematic_netlists(chosen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    leaves = {path.stem: path for path in netlist.write(chosen, folder / "cells", cells=("ref6t", "wlatch"))}
    return [flat_column(chosen, folder), leaves["ref6t"], leaves["wlatch"]]


def test_qcrit_agrees_with_a_linear_sweep(tt, schematic_netlists, tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    runner = study.Runner(tmp_path / "study", schematic_netlists, 2)
    key = (KEY_KIND, tt, KEY_NODE, KEY_DATA)
    searching = OneKeyRunner(runner, f"qcrit_{KEY_KIND}_{tt.name}_{KEY_NODE}_{KEY_DATA}_")
    print(f"bisecting the upset charge of {KEY_NODE} holding {KEY_DATA} on the {KEY_KIND} schematic column at tt")
    found = study.qcrit(searching, [tt], (KEY_KIND,))[key]
    print(f"  bisection: {found:g} fC after charges {', '.join(searching.steps)}")
    assert len(searching.steps) == study.QCRIT_STEPS + 1
    assert math.isfinite(found)

    # Sweep the charge through the read deck on a grid of 2 fC around the bisection's figure
    start = SWEEP_STEP * math.floor(found / SWEEP_STEP) - SWEEP_STEP * (SWEEP_RUNS // 2)
    charges = [start + SWEEP_STEP * index for index in range(SWEEP_RUNS)]
    case = [(KEY_NODE, KEY_DATA, 1 - KEY_DATA, study.PAPER_TIME)]
    batches = [(tt, [(f"sweep_{charge:g}", study.read_deck(KEY_KIND, case, (charge, charge)))], ("errors",))
               for charge in charges]
    upsets = [study.read_cases(log, 1)[0]["upset"] for log in runner.run(batches, "linear sweep")]
    print("  sweep: " + ", ".join(f"{charge:g} fC upset {upset}" for charge, upset in zip(charges, upsets)))
    assert upsets[0] == 0 and upsets[-1] == 1
    first = charges[upsets.index(1)]
    print(f"  first upset of the sweep {first:g} fC, bisection {found:g} fC")
    assert abs(first - found) <= SWEEP_STEP
    assert upsets == sorted(upsets)


# Write deck on the stand-in column

PROBE = ("  let struck = v(xdut.xcell7_$name)\n  let struck_end = struck[n-1]\n"
         "  echo struck node $name at $at end $&struck_end\n")
ECHO = "  echo case node $name data $data polarity $polarity at $at written $&written\n"
STRUCK = re.compile(r"^struck node (\S+) at (\S+) end (\S+)$", re.M)


def run_write_deck(chosen, folder, cases, charges, edits=()):
    # Run the write deck with a probe that prints the struck node at the end of the run
    text = study.write_deck("clean", cases, charges)
    assert text.count(ECHO) == 1, "the write deck does not print its case line once"
    deck = Path(folder) / "deck.sp"
    deck.write_text(text.replace(ECHO, PROBE + ECHO))
    column = stand_in_column(WRITE_STUBS, folder, edits)
    print(f"running {study.WRITE_DECK.name} on {column.name}")
    sim.run(sim.bench_job(chosen, deck, [column], "tt", Path(folder) / "run", figures=("cases",)))
    log = log_of(Path(folder) / "run")
    written = study.WRITE_CASE.findall(log)
    ends = STRUCK.findall(log)
    assert len(written) == len(cases) and len(ends) == len(cases)
    return written, [float(end) for _, _, end in ends]


# Strikes after the word line closes at 4.025 ns, some before WE falls at 4.225 ns, and one during the write
STRIKES = [("x0", 1, 1, 4.3), ("x0_", 1, 0, 4.3), ("x1", 0, 0, 4.1), ("x1_", 0, 1, 4.1), ("x0", 0, 1, 4.3),
           ("x0_", 0, 0, 4.3), ("x1", 1, 1, 3.5)]


def test_late_write_strike_moves_a_capacitor_by_its_charge(chosen, tt, tmp_path):
    written, ends = run_write_deck(chosen, tmp_path, STRIKES, WRITE_CHARGES)
    for (node, data, polarity, at), flag, end in zip(STRIKES, written, ends):
        level = tt.vdd * study.level(node, data)
        charge = WRITE_CHARGES[0] if polarity else WRITE_CHARGES[1]
        move = 0.0 if at < 4.025 else (-1 if polarity else 1) * charge * 1e-15 / CELL_FARADS
        print(f"  {node} data {data} polarity {polarity} at {at:g} ns: {level:.4f} V to {end:.4f} V, expected "
              f"{level + move:.4f} V, written {flag[4]}")
        assert (end - level) * 1e3 == pytest.approx(move * 1e3, abs=MOVE_MV)
        assert flag[:4] == (node, str(data), str(polarity), f"{at:g}") and float(flag[4]) == 1


@pytest.mark.parametrize("case, edits", [
    ("never takes the write", [("B1 WRITE VSS V=min(v(wl), v(we))", "B1 WRITE VSS V=0")]),
    ("takes the write on three nodes only", [("S3 X1_ D_ WRITE VSS stub_switch", "S3 X1_ D_ VSS VSS stub_switch")]),
])
def test_cell_without_the_write_is_not_written(chosen, tmp_path, case, edits):
    cases = [("x0", 1, 1, 4.3), ("x1_", 0, 0, 4.3)]
    print(f"stand-in cell that {case}")
    written, _ = run_write_deck(chosen, tmp_path, cases, (0.5, 0.5), edits)
    for flag in written:
        print(f"  {' '.join(flag)}")
        assert float(flag[4]) == 0
