"""Write latch strike bench"""

import math
import re
from pathlib import Path

import pytest

from isobit import design, netlist, sim
from benchtests import (BAD_ERRORS_LINES, check_bad_errors_line, check_good_figures, edited_copy, log_of,
                        stand_in_column)

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "strike_write.sp"
STUBS = TESTS / "cases" / "strike_write_stubs.spice"
SLACKS = ("write_slack_ns", "pull_down_slack_ns")
COUNTS = ("qcrit_latch_n_fc", "qcrit_latch_p_fc", "charge_n_fc", "charge_p_fc", "errors", "unflipped", "late",
          "pull_down_late")
FIGURES = COUNTS + SLACKS
CRITICAL = FIGURES[:2]
CASE = re.compile(r"^case data (\d) copy (\d) loaded (\S+) latch (\S+) flipped (\S+) written (\S+) "
                  r"crossing_ns (\S+)$", re.M)
HELD = re.compile(r"^case data (\d) copy (\d) held bitline (\S+) fall_ns (\S+) late (\S+) kept (\S+)$", re.M)

# Stand-in latch of 10 fF, which a strike flips at 10 fF times half the supply
STUB_FARADS = 10e-15

# Allow 10 % between the leaf and a copy in the column. The bench strikes every copy with twice the
# leaf's figure, and the bisection resolves 0.006 fC, so a larger gap means load on the copy's node
# that the leaf lacks, and the leaf's figure no longer stands for that copy.
AGREEMENT = 0.10


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return {path.stem: path for path in netlist.write(chosen, tmp_path_factory.mktemp("spice"))}


def stub_latch(folder, lines=(), farads=STUB_FARADS):
    # Write a wlatch that is a capacitor, with any extra lines inside it
    path = Path(folder) / "wlatch_stub.spice"
    path.write_text("\n".join(["* wlatch stand-in", ".subckt wlatch D GCLK Q Q_ VDD VSS",
                               f"Xstub D GCLK Q Q_ VDD VSS stub_latch c={farads:g}", *lines, ".ends wlatch", ""]))
    return path


def stub_column(folder, edits=(), lines=()):
    return stand_in_column(STUBS, folder, edits, lines)


def run(chosen, cells, folder, figures=FIGURES):
    print(f"running {BENCH.name} on {', '.join(Path(cell).name for cell in cells)}")
    return sim.run_bench(chosen, BENCH, cells, "tt", folder, figures=figures)


def cases(folder):
    found = {(int(match[1]), int(match[2])): {"loaded": float(match[3]), "latch": float(match[4]),
                                              "flipped": float(match[5]), "written": float(match[6]),
                                              "crossing": float(match[7])}
             for match in CASE.finditer(log_of(folder))}
    assert len(found) == 16, f"{len(found)} case lines, not 16"
    return found


def held_cases(folder):
    found = {}
    for match in HELD.finditer(log_of(folder)):
        fall = None if match[4] == "none" else float(match[4])
        found[(int(match[1]), int(match[2]))] = {"bitline": match[3], "fall": fall, "late": float(match[5]),
                                                 "kept": float(match[6])}
    assert len(found) == 8, f"{len(found)} case lines with the word line held low, not 8"
    return found


def removed_pull_downs():
    # List the cases whose struck copy drives its stack for the data, with that copy's bitline
    found = {}
    for data in (0, 1):
        for copy, (bitline, node) in enumerate(netlist.COPIES):
            if (1 - data if node else data) == 1:
                found[(data, copy)] = bitline.lower()
    return found


def no_slack(figures):
    return not any(name in figures for name in SLACKS)


@pytest.fixture(scope="module")
def capacitor_run(chosen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitor")
    cells = [stub_latch(folder), stub_column(folder)]
    return run(chosen, cells, folder / "run"), folder / "run"


# Strike current

def test_strike_moves_a_capacitor_by_its_charge(chosen, capacitor_run):
    figures, folder = capacitor_run
    expected = STUB_FARADS * chosen.kit.VDD / 2 * 1e15
    resolution = 100 / 2 ** 14
    print(f"critical charge of {STUB_FARADS * 1e15:g} fF at half the supply: {expected:.4f} fC")
    print("bench: " + ", ".join(f"{name} = {figures[name]:.4f}" for name in FIGURES))

    # Check the leaf strikes of both polarities against the charge that moves the capacitor by half the supply
    for name in CRITICAL:
        assert 0 <= figures[name] - expected <= 2 * resolution, name
    assert figures["charge_n_fc"] == pytest.approx(2 * figures["qcrit_latch_n_fc"], abs=1e-3)
    assert figures["charge_p_fc"] == pytest.approx(2 * figures["qcrit_latch_p_fc"], abs=1e-3)

    # Check that the doubled charge moves each struck copy by the whole supply, down from one and up from zero
    for (data, copy), case in sorted(cases(folder).items()):
        target = chosen.kit.VDD * (1 - data)
        print(f"  data {data} copy {copy}: latch {case['latch']:.4f} V at 3.3 ns, expected {target:.4f} V")
        assert case["latch"] == pytest.approx(target, abs=0.01)
    assert figures["errors"] == 0 and figures["unflipped"] == 0 and figures["late"] == 0
    assert figures["pull_down_late"] == 0


# Leaf against the copies in the column

def column_latch(chosen, folder, copy):
    # Write a wlatch whose Q is the node of one copy inside a whole schematic column
    lines = [f"* wlatch standing for copy {copy} of a schematic dice_col on {chosen.name}"]
    lines += netlist.subcircuit(chosen, "wlatch").replace(" wlatch", " real_wlatch").splitlines()
    column = netlist.subcircuit(chosen, "dice_col").replace(" dice_col", " real_column")
    lines += column.replace(" wlatch", " real_wlatch").splitlines()
    lines += netlist.subcircuit(chosen, "sense").splitlines() + netlist.subcircuit(chosen, "olatch").splitlines()
    lines += [".subckt wlatch D GCLK Q Q_ VDD VSS",
              "* Precharge on, WE, SAE, SP and every word line low, as when the bench strikes at 3 ns",
              "Xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VSS GCLK VSS D VSS VSS READ BL BL_ BL1 BL1_ VDD VSS real_column",
              f"VQ Q xcolumn.w{copy} 0", f"VQB Q_ xcolumn.w{copy}_ 0", ".ends wlatch"]

    # Start every latch on its D and every cell on zero in both leaves of the bench
    for leaf, level in (("xhigh", "{vdd}"), ("xlow", "0")):
        for other in range(8):
            opposite = "0" if level != "0" else "{vdd}"
            lines.append(f".ic v({leaf}.xcolumn.w{other})={level} v({leaf}.xcolumn.w{other}_)={opposite}")
        for row in range(8):
            lines.append(f".ic v({leaf}.xcolumn.xcell{row}.x0)=0 v({leaf}.xcolumn.xcell{row}.x0_)={{vdd}} "
                         f"v({leaf}.xcolumn.xcell{row}.x1)=0 v({leaf}.xcolumn.xcell{row}.x1_)={{vdd}}")
    path = Path(folder) / f"wlatch_copy{copy}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def column_charges(chosen, netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    column = stub_column(folder)
    cells = {"leaf": [netlists["wlatch"], column]}
    for copy in (0, 2):
        cells[f"copy {copy}"] = [netlists["dice_cell"], column_latch(chosen, folder, copy), column]
    print(f"running {BENCH.name} with the leaf and with copies 0 and 2 of the column as its latch")
    jobs = [sim.bench_job(chosen, BENCH, paths, "tt", folder / name.replace(" ", ""), figures=CRITICAL)
            for name, paths in cells.items()]
    return dict(zip(cells, sim.run_all(jobs, workers=2)))


# Copy 2 drives the gate of its own pull-down stack from the struck node, and copy 0 does not
@pytest.mark.parametrize("copy", [0, pytest.param(2, marks=pytest.mark.xfail(strict=True, reason=(
    "listed miss: the stack gate on the struck node of copies 2, 3, 6 and 7 raises their critical charge "
    "above the leaf's, by about 26 % for n and 9 % for p at tt on the schematic, so the bench strikes "
    "them with about 1.6 times their own n figure, not twice")))])
def test_leaf_stands_for_the_copies(column_charges, copy):
    leaf, inside = column_charges["leaf"], column_charges[f"copy {copy}"]
    gaps = {}
    for name in CRITICAL:
        gaps[name] = inside[name] / leaf[name] - 1
        print(f"{name}: leaf {leaf[name]:.3f} fC, copy {copy} in the column {inside[name]:.3f} fC, "
              f"gap {100 * gaps[name]:+.1f} %")
    for name, gap in gaps.items():
        assert abs(gap) <= AGREEMENT, f"{name} of copy {copy} is {100 * gap:+.1f} % from the leaf's"


# Searches without a bound

@pytest.mark.parametrize("case, lines, farads, message", [
    ("no flip at the upper bound", (), 1e-12, r"^strike_write: a leaf latch holds against 100 fC so the search "
                                              r"has no bound$"),
    ("a flip with no strike", ("R1 Q VSS 1k",), STUB_FARADS, r"^strike_write: a leaf latch flips with no strike$"),
])
def test_search_without_a_bound_prints_nothing(chosen, tmp_path, case, lines, farads, message):
    cells = [stub_latch(tmp_path, lines, farads), stub_column(tmp_path)]
    print(f"leaf stand-in with {case}")
    with pytest.raises(sim.SimError, match=r"figure qcrit_latch_n_fc was not printed"):
        run(chosen, cells, tmp_path / "run")
    log = log_of(tmp_path / "run")
    assert re.search(message, log, re.M)
    for name in FIGURES:
        assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"


# Figures

@pytest.mark.parametrize("fault", [name for name, _, _ in BAD_ERRORS_LINES])
def test_bad_figure_fails(capacitor_run, fault):
    _, folder = capacitor_run
    check_bad_errors_line(log_of(folder), FIGURES, folder / "run.log", fault)


def test_good_figures_are_read(capacitor_run):
    _, folder = capacitor_run
    check_good_figures(log_of(folder), FIGURES, folder / "run.log")


# Counting the cases

FIRST, LAST = (1, 0), (0, 7)


@pytest.mark.parametrize("variant, edits, failed, unflipped", [
    ("copy 0 too stiff to flip with data 1", [("Xlatch0 D GCLK W0 W0_ VDD VSS stub_latch",
                                               "Xlatch0 D GCLK W0 W0_ VDD VSS stub_stiff_high")], {FIRST}, {FIRST}),
    ("copy 7 too stiff to flip with data 0", [("Xlatch7 D GCLK W7 W7_ VDD VSS stub_latch",
                                               "Xlatch7 D GCLK W7 W7_ VDD VSS stub_stiff_low")], {LAST}, {LAST}),
    ("both", [("Xlatch0 D GCLK W0 W0_ VDD VSS stub_latch", "Xlatch0 D GCLK W0 W0_ VDD VSS stub_stiff_high"),
              ("Xlatch7 D GCLK W7 W7_ VDD VSS stub_latch", "Xlatch7 D GCLK W7 W7_ VDD VSS stub_stiff_low")],
     {FIRST, LAST}, {FIRST, LAST}),
    ("row 7 written from copy 0", [("Xcell7 D WL7", "Xcell7 W0 WL7")], {(1, 0), (0, 0)}, set()),
    ("row 7 written from copy 7", [("Xcell7 D WL7", "Xcell7 W7 WL7")], {(1, 7), (0, 7)}, set()),
])
def test_errors_count_the_failed_cases(chosen, tmp_path, variant, edits, failed, unflipped):
    cells = [stub_latch(tmp_path), stub_column(tmp_path, edits)]
    print(f"stand-in column with {variant}")
    figures = run(chosen, cells, tmp_path / "run", COUNTS)
    found = cases(tmp_path / "run")
    bad = {key for key, case in found.items() if not (case["loaded"] and case["flipped"] and case["written"])}
    print(f"  failed cases {sorted(bad)}, errors = {figures['errors']:g}, unflipped = {figures['unflipped']:g}, "
          f"late = {figures['late']:g}")
    assert bad == failed
    assert {key for key, case in found.items() if not case["flipped"]} == unflipped
    assert figures["errors"] == len(failed) and figures["unflipped"] == len(unflipped) and figures["late"] == 0
    assert figures["pull_down_late"] == 0 and no_slack(figures)


@pytest.mark.parametrize("copy", [0, 7])
def test_slack_is_the_least_over_the_cases(chosen, tmp_path, copy):
    # Couple one copy's node into X1 of row 7, so that its two strikes start that write from farther away
    cells = [stub_latch(tmp_path), stub_column(tmp_path, lines=[f"CKICK W{copy} xcell7.x1 2f"])]
    print(f"stand-in column with copy {copy} coupled into row 7")
    figures = run(chosen, cells, tmp_path / "run")
    found = cases(tmp_path / "run")
    latest = max(found, key=lambda key: found[key]["crossing"])
    print(f"  latest crossing {found[latest]['crossing']:.5f} ns in case {latest}, "
          f"write_slack_ns = {figures['write_slack_ns']:.5f}")
    assert latest[1] == copy
    assert figures["errors"] == 0 and figures["late"] == 0
    assert figures["write_slack_ns"] == pytest.approx(4 - found[latest]["crossing"], abs=1e-5)


# Late writes

# Stand-in switch and cell node, and the times the word line of row 7 passes half the supply on its way up and down
SWITCH_OHMS = 1e3
NODE_FARADS = 1e-15
OPEN_NS = 3.325
SHUT_NS = 4.025

# Count a crossing after the word line starts to fall at 4 ns as late, as the bench does
LIMIT_NS = 4.0

# Allow 2 ps between the bench and the crossing worked out from the RC. The stand-in switch takes its state at the
# end of each solver step, so a write starts up to one step before the word line reaches half the supply, and the
# steps there are a few ps long.
CROSSING_TOLERANCE_NS = 2e-3

# Leave X1 of row 7 out of the cases that strike copy 4 or 5 with data 1, where the bench takes it for the node
# that the flipped latch pulls low
SPARED = {(1, 4), (1, 5)}


def loaded_row_run(chosen, folder, farads, figures):
    # Load X1 of row 7 and work out when it crosses half the supply through the 1k switch
    crossing = OPEN_NS + SWITCH_OHMS * (NODE_FARADS + farads) * math.log(2) * 1e9
    assert crossing < SHUT_NS, "the word line closes before X1 crosses, so the case would not be written"
    cells = [stub_latch(folder), stub_column(folder, lines=[f"CLOAD xcell7.x1 VSS {farads:g}"])]
    print(f"stand-in column with {farads * 1e15:g} fF more on X1 of row 7, which crosses half the supply "
          f"at {crossing:.5f} ns by hand")
    figures = run(chosen, cells, folder / "run", figures)
    found = cases(folder / "run")

    # Check every case against the hand figure, except those where the bench leaves X1 out
    for key, case in sorted(found.items()):
        print(f"  data {key[0]} copy {key[1]}: latest crossing {case['crossing']:.5f} ns")
        assert case["loaded"] and case["flipped"] and case["written"], key
        if key not in SPARED:
            assert case["crossing"] == pytest.approx(crossing, abs=CROSSING_TOLERANCE_NS), key
    return figures, found, crossing


def test_a_write_past_the_word_line_is_late(chosen, tmp_path):
    figures, found, crossing = loaded_row_run(chosen, tmp_path, 980e-15, COUNTS)
    late = {key for key, case in found.items() if case["crossing"] > LIMIT_NS}
    print(f"  {1e3 * (crossing - LIMIT_NS):.2f} ps past {LIMIT_NS:g} ns by hand, late cases {len(late)}, "
          f"late = {figures['late']:g}, errors = {figures['errors']:g}")

    # Check that every case with X1 in it is late, and counts as an error that holds back the slack
    assert crossing > LIMIT_NS
    assert late == set(found) - SPARED
    assert figures["late"] == len(late) and figures["errors"] == len(late) and figures["unflipped"] == 0
    assert figures["pull_down_late"] == 0 and no_slack(figures)


def test_a_write_just_inside_the_word_line_passes(chosen, tmp_path):
    figures, found, crossing = loaded_row_run(chosen, tmp_path, 965e-15, FIGURES)
    latest = max(case["crossing"] for case in found.values())
    print(f"  {1e3 * (LIMIT_NS - crossing):.2f} ps short of {LIMIT_NS:g} ns by hand, latest crossing {latest:.5f} ns, "
          f"late = {figures['late']:g}, write_slack_ns = {figures['write_slack_ns']:.5f}")

    # Check that no case is late, and that the slack is the hand figure's
    assert crossing < LIMIT_NS and latest < LIMIT_NS
    assert figures["late"] == 0 and figures["errors"] == 0 and figures["unflipped"] == 0
    assert figures["write_slack_ns"] > 0
    assert figures["write_slack_ns"] == pytest.approx(LIMIT_NS - crossing, abs=CROSSING_TOLERANCE_NS)
    assert figures["write_slack_ns"] == pytest.approx(LIMIT_NS - latest, abs=1e-5)


# Pull-down of one copy, with the word line held low

# Stand-in stack (two 1k switches and its 1k resistor) and bitline, and the time WE and PRE_N pass half the supply
STACK_OHMS = 3e3
LINE_FARADS = 60e-15
START_NS = 3.225

# Allow 2 ps between the bench and the fall worked out from the RC, as for the write crossing above. A slack off by a
# factor of 2, or a fall timed through 90 % of the supply, misses the hand figure by more than 0.3 ns.
FALL_TOLERANCE_NS = 2e-3


def fall_by_hand(ohms=STACK_OHMS, farads=LINE_FARADS):
    return START_NS + ohms * farads * math.log(10) * 1e9


def held_run(chosen, folder, edits=(), lines=(), figures=COUNTS):
    cells = [stub_latch(folder), stub_column(folder, edits, lines)]
    figures = run(chosen, cells, folder / "run", figures)
    found = held_cases(folder / "run")
    for (data, copy), case in sorted(found.items()):
        fall = "none" if case["fall"] is None else f"{case['fall']:.5f} ns"
        print(f"  data {data} copy {copy}: {case['bitline']} through a tenth at {fall}, late {case['late']:g}")
    return figures, found


def test_held_cases_are_the_lost_pull_downs(capacitor_run):
    _, folder = capacitor_run
    found = held_cases(folder)
    expected = removed_pull_downs()
    print(f"cases that remove a pull-down, from the copies of the netlister: {sorted(expected.items())}")
    assert {key: case["bitline"] for key, case in found.items()} == expected


def test_pull_down_slack_agrees_with_the_rc(chosen, capacitor_run):
    figures, folder = capacitor_run
    found = held_cases(folder)
    fall = fall_by_hand()
    print(f"one 3k stack on 60 fF falls through a tenth of the supply at {fall:.5f} ns by its RC, "
          f"pull_down_slack_ns = {figures['pull_down_slack_ns']:.5f}")

    # Check every fall and the slack against the hand figure
    for key, case in sorted(found.items()):
        print(f"  data {key[0]} copy {key[1]}: {case['fall']:.5f} ns")
        assert case["late"] == 0 and case["fall"] == pytest.approx(fall, abs=FALL_TOLERANCE_NS), key
    assert figures["pull_down_slack_ns"] == pytest.approx(LIMIT_NS - fall, abs=FALL_TOLERANCE_NS)
    assert figures["pull_down_slack_ns"] == pytest.approx(LIMIT_NS - max(case["fall"] for case in found.values()),
                                                          abs=1e-5)


@pytest.mark.parametrize("target, late", [(4.005, True), (3.995, False)], ids=["just past", "just inside"])
def test_pull_down_at_the_word_line_close(chosen, tmp_path, target, late):
    # Load every bitline so that one stack brings it through a tenth of the supply 5 ps from 4.0 ns
    farads = (target - START_NS) * 1e-9 / (STACK_OHMS * math.log(10))
    fall = fall_by_hand(farads=farads)
    lines = [f"CMORE{index} {bitline} VSS {farads - LINE_FARADS:g}" for index, bitline in enumerate(netlist.BITLINES)]
    print(f"stand-in bitlines of {farads * 1e15:.3f} fF, which one stack brings through a tenth at {fall:.5f} ns "
          "by their RC")
    figures, found = held_run(chosen, tmp_path, lines=lines, figures=COUNTS if late else FIGURES)
    print(f"  errors = {figures['errors']:g}, pull_down_late = {figures['pull_down_late']:g}, "
          f"pull_down_slack_ns = {figures.get('pull_down_slack_ns', 'not printed')}")

    # Check each fall against the hand figure, and the verdict on each side of 4.0 ns
    for key, case in found.items():
        assert case["fall"] == pytest.approx(fall, abs=FALL_TOLERANCE_NS), key
        assert case["late"] == late and (case["fall"] > LIMIT_NS) == late, key
    if late:
        assert figures["pull_down_late"] == 8 and figures["errors"] == 8 and figures["late"] == 0
        assert no_slack(figures)
    else:
        assert figures["pull_down_late"] == 0 and figures["errors"] == 0
        assert 0 < figures["pull_down_slack_ns"] == pytest.approx(LIMIT_NS - fall, abs=FALL_TOLERANCE_NS)


@pytest.mark.parametrize("start, kept", [(3.95, False), (4.01, True)], ids=["back before 4.0 ns", "back after 4.0 ns"])
def test_latch_turning_back_fails_the_held_case(chosen, tmp_path, start, kept):
    # Pull the struck copy 3 back to D through a switch from the given time, which turns it over within 20 ps
    lines = [f"VBACK BACK VSS PWL(0 0 {start}n 0 {start + 0.001:.3f}n {{vdd}})", "SBACK W3 D BACK VSS stub_switch"]
    print(f"stand-in column whose copy 3 is pulled back to D from {start} ns")
    figures, found = held_run(chosen, tmp_path, lines=lines)
    print("  kept: " + ", ".join(f"{key} {case['kept']:g}" for key, case in sorted(found.items())))

    # Check that only the held case of copy 3, which removes a BL_ pull-down for data 1, loses its flip
    assert {key for key, case in found.items() if not case["kept"]} == (set() if kept else {(1, 3)})
    assert all(not case["late"] for case in found.values())
    assert figures["errors"] == (0 if kept else 1) and figures["pull_down_late"] == 0


@pytest.mark.parametrize("weak, slow", [(3, (1, 2)), (4, (0, 5))], ids=["first run slow", "last run slow"])
def test_pull_down_slack_is_the_least(chosen, tmp_path, weak, slow):
    # Weaken one copy's stack, which then pulls alone when the other copy of its bitline is struck
    old = f"Xstack{weak} {netlist.COPIES[weak][0]} WE W{weak}{netlist.COPIES[weak][1]} VSS stub_stack"
    print(f"stand-in column with the stack of copy {weak} 1k weaker")
    figures, found = held_run(chosen, tmp_path, edits=[(old, old + " r=2k")], figures=FIGURES)
    latest = max(found, key=lambda key: found[key]["fall"])
    print(f"  latest fall in case {latest}, pull_down_slack_ns = {figures['pull_down_slack_ns']:.5f}")

    # Check that the slow case sets the slack, at the hand figure of its weaker stack
    assert latest == slow and figures["errors"] == 0 and figures["pull_down_late"] == 0
    assert found[slow]["fall"] == pytest.approx(fall_by_hand(ohms=STACK_OHMS + 1e3), abs=FALL_TOLERANCE_NS)
    for key, case in found.items():
        if key != slow:
            assert case["fall"] == pytest.approx(fall_by_hand(), abs=FALL_TOLERANCE_NS), key
    assert figures["pull_down_slack_ns"] == pytest.approx(LIMIT_NS - found[slow]["fall"], abs=1e-5)


def stacks_off(copies):
    edits = []
    for copy in copies:
        bitline, node = netlist.COPIES[copy]
        edits.append((f"Xstack{copy} {bitline} WE W{copy}{node} VSS", f"Xstack{copy} {bitline} WE VSS VSS"))
    return edits


@pytest.mark.parametrize("variant, edits, lines, failed", [
    ("no stack on BL_", stacks_off((2, 3)), (), {(1, 2), (1, 3)}),
    ("BL1 tied low through 1 ohm", (), ("RLOW BL1 VSS 1",), {(0, 4), (0, 5)}),
])
def test_a_bitline_with_no_fall_fails(chosen, tmp_path, variant, edits, lines, failed):
    print(f"stand-in column with {variant}")
    figures, found = held_run(chosen, tmp_path, edits, lines)
    print(f"  errors = {figures['errors']:g}, pull_down_late = {figures['pull_down_late']:g}")

    # Check that a line that never passes a tenth of the supply fails its case, and leaves both slacks unprinted
    assert {key for key, case in found.items() if case["late"]} == failed
    assert all(found[key]["fall"] is None for key in failed)
    assert figures["pull_down_late"] == len(failed) and figures["errors"] == len(failed)
    assert no_slack(figures)


def test_a_case_failing_both_ways_counts_once(chosen, tmp_path):
    edits = [("Xcell7 D WL7", "Xcell7 W7 WL7"), *stacks_off((6,))]
    print("stand-in column with row 7 written from copy 7 and no stack on copy 6")
    figures, found = held_run(chosen, tmp_path, edits)
    written = cases(tmp_path / "run")
    print(f"  errors = {figures['errors']:g}, pull_down_late = {figures['pull_down_late']:g}")

    # Check that case (1, 7) fails both ways and counts once, beside case (0, 7) which fails the write only
    assert {key for key, case in written.items() if not case["written"]} == {(1, 7), (0, 7)}
    assert {key for key, case in found.items() if case["late"]} == {(1, 7)}
    assert figures["errors"] == 2 and figures["pull_down_late"] == 1
    assert no_slack(figures)


def failed_edited_run(chosen, folder, old, new, message):
    """Run a copy of the bench with one line replaced on the stand-in column, which must fail, and give its log"""
    deck = edited_copy(BENCH, folder, old, new)
    cells = [stub_latch(folder), stub_column(folder)]
    with pytest.raises(sim.SimError, match=message):
        sim.run_bench(chosen, deck, cells, "tt", folder / "run", figures=FIGURES)
    return log_of(folder / "run")


def test_a_missing_bitline_trace_fails(chosen, tmp_path):
    # Probe a bitline that the deck does not have
    print("bench probing blx for BL1")
    log = failed_edited_run(chosen, tmp_path, "foreach name bl bl_ bl1 bl1_", "foreach name bl bl_ blx bl1_",
                            r"ngspice error")

    # Check that the deck also fails the two cases on BL1 by itself, apart from the voided run
    found = held_cases(tmp_path / "run")
    print("  late cases " + ", ".join(f"{key}" for key, case in sorted(found.items()) if case["late"]))
    assert {key for key, case in found.items() if case["late"]} == {(0, 4), (0, 5)}
    assert found[(0, 4)]["fall"] is None and found[(0, 5)]["fall"] is None
    assert re.search(r"^pull_down_late = 2$", log, re.M) and re.search(r"^errors = 2$", log, re.M)
    assert not re.search(r"^\s*(write_slack_ns|pull_down_slack_ns)\s*=", log, re.M)


def test_no_held_run_prints_no_errors(chosen, tmp_path):
    # Take no case for one that removes a pull-down
    print("bench that repeats no case with the word line held low")
    log = failed_edited_run(chosen, tmp_path, "let removes = removes or (struck and (right eq 0))", "let removes = 0",
                            r"figure errors was not printed")
    assert re.search(r"^strike_write: 16 cases and 0 runs with the word line held low where 16 and 8 are due$", log,
                     re.M)
    assert not re.search(r"^\s*(errors|write_slack_ns|pull_down_slack_ns)\s*=", log, re.M)


@pytest.mark.parametrize("figure", ["pull_down_late", "pull_down_slack_ns"])
@pytest.mark.parametrize("fault, edit, message", [
    ("missing", "", r"was not printed"),
    ("garbled", "{figure} = 0.3x", r"is not one finite number"),
    ("repeated", "{figure} = 0.3\n{figure} = 0.4", r"was printed with 2 different values"),
])
def test_bad_pull_down_figure_fails(capacitor_run, figure, fault, edit, message):
    _, folder = capacitor_run
    text = log_of(folder)
    line = re.compile(rf"^{figure} = \S+$", re.M)
    assert len(line.findall(text)) == 1
    print(f"reading the figures of the bench with its {figure} line {fault}")
    with pytest.raises(sim.SimError, match=rf"figure {figure}.*{message}"):
        sim.read_figures(line.sub(edit.format(figure=figure), text), FIGURES, folder / "run.log")


# Both stacks of BL_ off in the schematic column

@pytest.fixture(scope="module")
def stackless_runs(chosen, netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stackless")

    # Tie the data gates of both BL_ stacks to VSS in a copy of the column
    text = netlists["dice_col"].read_text()
    for copy in (2, 3):
        old = f"XDN{copy} S{copy} W{copy} VSS VSS"
        assert text.count(old) == 1, f"the schematic column does not hold {old!r} once"
        text = text.replace(old, f"XDN{copy} S{copy} VSS VSS VSS")
    column = folder / "dice_col.spice"
    column.write_text(text)
    cells = [column if name == "dice_col" else path for name, path in netlists.items()]

    corners = ("tt", "ff_high_cold")
    print(f"running {BENCH.name} on the schematic column with both BL_ stacks off at {', '.join(corners)}")
    jobs = [sim.bench_job(chosen, BENCH, cells, corner, folder / corner, figures=COUNTS) for corner in corners]
    return {corner: (figures, folder / corner) for corner, figures in zip(corners, sim.run_all(jobs, workers=2))}


@pytest.mark.parametrize("corner", ["tt", "ff_high_cold"])
def test_both_stacks_off_fail_the_held_check(stackless_runs, corner):
    figures, folder = stackless_runs[corner]
    found = held_cases(folder)
    print(f"{corner}: errors = {figures['errors']:g}, pull_down_late = {figures['pull_down_late']:g}")
    for key, case in sorted(found.items()):
        print(f"  data {key[0]} copy {key[1]}: {case['bitline']} fall {case['fall']}, late {case['late']:g}")

    # Check that BL_ never falls when either of its copies is struck, while every other bitline does in time
    assert {key for key, case in found.items() if case["late"]} == {(1, 2), (1, 3)}
    assert found[(1, 2)]["fall"] is None and found[(1, 3)]["fall"] is None
    assert all(case["fall"] < LIMIT_NS for key, case in found.items() if key not in {(1, 2), (1, 3)})
    assert figures["pull_down_late"] == 2 and figures["errors"] >= 2
    assert no_slack(figures)
