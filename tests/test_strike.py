"""Column strike bench"""

import math
import re
from pathlib import Path

import pytest

from isobit import design, netlist, sim
from benchtests import BAD_ERRORS_LINES, check_bad_errors_line, check_good_figures, log_of, stand_in_column

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "strike.sp"
STUBS = TESTS / "cases" / "strike_stubs.spice"
SWEEP = TESTS / "cases" / "strike_sweep.sp"
FIGURES = ("qcrit_6t_n_fc", "qcrit_6t_p_fc", "charge_n_fc", "charge_p_fc", "split_bound_mv", "least_split_mv",
           "errors", "upsets", "read_errors")
CRITICAL = FIGURES[:2]
COUNTS = ("errors", "upsets", "read_errors")
NAMES = ("x0", "x0_", "x1", "x1_")
LISTS = ("nodes", "datas", "previouses", "times")
FIELDS = ("split0_mv", "split1_mv", "split_mv", "crossings", "held", "read", "upset")
CASE = re.compile(r"^case node (\S+) data (\d) previous (\d) at (\S+) "
                  + " ".join(rf"{name} (\S+)" for name in FIELDS) + "$", re.M)
TRANSIENT = "Initial Transient Solution"
ROW = "Xcell7 BL BL_ BL1 BL1_ D WL7 WE VDD VSS stub_cell"


def deck_setting(name):
    found = re.findall(rf"^set {name} = (\S+)$", BENCH.read_text(), re.M)
    assert len(found) == 1, f"{BENCH.name} sets {name} {len(found)} times"
    return float(found[0])


def deck_list(name):
    found = re.findall(rf"^set {name} = \((.*)\)$", BENCH.read_text(), re.M)
    assert len(found) == 1, f"{BENCH.name} sets the list {name} {len(found)} times"
    return found[0].split()


def deck_cases():
    lists = [deck_list(name) for name in LISTS]
    assert len({len(values) for values in lists}) == 1, f"the case lists of {BENCH.name} differ in length"
    return [(int(node), int(data), int(previous), float(at)) for node, data, previous, at in zip(*lists)]


def deck_sigmas():
    # Read the offset table, {(supply, temperature): sigma in mV}
    found = re.findall(r"^if abs\(supply - (\S+)\) lt 1e-3 and abs\(temperature ([-+]) (\S+)\) lt 0\.5\n"
                       r"\s*set sigma = (\S+)$", BENCH.read_text(), re.M)
    assert found, f"{BENCH.name} holds no offset table"
    return {(float(supply), float(temperature) if sign == "-" else -float(temperature)): float(sigma)
            for supply, sign, temperature, sigma in found}


TT = sim.corner_named("sky130", "tt")
TOP = deck_setting("top")
STEPS = int(deck_setting("steps"))
RESOLUTION = TOP / 2 ** STEPS
CASES = deck_cases()
SIGMAS = deck_sigmas()

# Stand-in leaves flip when a strike moves q or q_ by half the supply. Unequal capacitors keep the
# two polarities apart.
LEAF_N = 10e-15
LEAF_P = 6e-15
WINDOW = 0.5e-9

# Stand-in leaf that the top of the search moves by half the supply at tt
STIFFEST = TOP * 1e-15 / (TT.vdd / 2)

# Row 7 of the stand-in column holds each node on 40 fF, so twice a leaf's critical charge moves it by a
# quarter or less of the supply, and the bitlines copy each node's level by SAE
CELL_FARADS = 40e-15

# The log prints the split and the charges with six digits, which puts the move of a node within 0.01 mV
PRINTED_MV = 0.01

# Allow 5 % between the bisection and a linear sweep in steps of 0.1 fC, which is about 1 % of the lesser
# 6T critical charge on sky130. A factor of 2, or the two polarities swapped (some 9.5 fC against 26.7 fC
# at tt), lies far outside.
AGREEMENT = 0.05

# A strike lasts 200 ps. The word line is high from 3.35 ns of the cycle, and SAE starts to rise at 3.8 ns.
STRIKE_LENGTH = 200e-12
WORD_LINE_HIGH = 3.35e-9
SAE_RISE = 3.8e-9

# The stand-in C-element drives Q through 2k, and each stand-in switch closes on 1k
Q_OHMS = 2e3
SWITCH_OHMS = 1e3


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


def stub_leaf(folder, lines=(), farads_n=LEAF_N, farads_p=LEAF_P):
    # Write a ref6t whose q and q_ are capacitors, with any extra lines inside it
    path = Path(folder) / "ref6t_stub.spice"
    path.write_text("\n".join(["* ref6t stand-in", ".subckt ref6t BL BL_ WL VDD VSS",
                               f"CQ q VSS {farads_n:.6g}", f"CQB q_ VSS {farads_p:.6g}", *lines, ".ends ref6t",
                               ""]))
    return path


def stub_column(folder, edits=(), lines=()):
    return stand_in_column(STUBS, folder, edits, lines)


def edited_bench(folder, cases):
    # Write a copy of the bench with its case lists replaced
    text = BENCH.read_text()
    for name, values in zip(LISTS, zip(*cases)):
        pattern = re.compile(rf"^set {name} = \(.*\)$", re.M)
        assert len(pattern.findall(text)) == 1, f"{BENCH.name} does not set the list {name} once"
        line = f"set {name} = ( {' '.join(f'{value:g}' for value in values)} )"
        text = pattern.sub(lambda match: line, text)
    path = Path(folder) / BENCH.name
    path.write_text(text)
    return path


def run(chosen, cells, folder, figures=FIGURES, bench=BENCH, corner="tt"):
    print(f"running {Path(bench).name} on {', '.join(Path(cell).name for cell in cells)}")
    return sim.run_bench(chosen, bench, cells, corner, folder, figures=figures)


def cases(folder, listed=CASES):
    found = [{"node": match[1], "data": int(match[2]), "previous": int(match[3]), "at": float(match[4]),
              **dict(zip(FIELDS, map(float, match.groups()[4:])))} for match in CASE.finditer(log_of(folder))]
    assert len(found) == len(listed), f"{len(found)} case lines, not {len(listed)}"
    for case, (node, data, previous, at) in zip(found, listed):
        assert (case["node"], case["data"], case["previous"], case["at"]) == (NAMES[node], data, previous, at)
    return found


def failed(case, bound):
    return bool(case["upset"] or not case["read"] or case["split_mv"] < bound)


def report(found, figures):
    for index, case in enumerate(found):
        print(f"  case {index}: node {case['node']} data {case['data']} previous {case['previous']} "
              f"at {case['at']:g}, " + ", ".join(f"{name} {case[name]:.6g}" for name in FIELDS))
    print("  " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items() if name in FIGURES))


def check_counts(figures, found):
    # Check the printed counts and the least split against the case lines
    bound = figures["split_bound_mv"]
    if "cases" in figures:
        assert figures["cases"] == len(found)
    assert figures["errors"] == sum(failed(case, bound) for case in found)
    assert figures["upsets"] == sum(bool(case["upset"]) for case in found)
    assert figures["read_errors"] == sum(bool(not case["read"] or case["split_mv"] < bound) for case in found)
    assert figures["least_split_mv"] == pytest.approx(min(case["split_mv"] for case in found), abs=PRINTED_MV)


def stand_in_run(chosen, folder, edits=(), lines=(), listed=CASES):
    bench = BENCH if listed is CASES else edited_bench(folder, listed)
    cells = [stub_leaf(folder), stub_column(folder, edits, lines)]
    figures = run(chosen, cells, Path(folder) / "run", bench=bench)
    found = cases(Path(folder) / "run", listed)
    report(found, figures)
    check_counts(figures, found)
    return figures, found


@pytest.fixture(scope="module")
def capacitor_run(chosen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitor")
    cells = [stub_leaf(folder), stub_column(folder)]
    return run(chosen, cells, folder / "run"), folder / "run"


def level(case):
    # Level of the struck node: X0 and X1 hold the data, X0_ and X1_ its complement
    return case["data"] if NAMES.index(case["node"]) % 2 == 0 else 1 - case["data"]


# Strike current

def test_strike_moves_a_capacitor_by_its_charge(chosen, capacitor_run):
    figures, folder = capacitor_run
    supply_mv = chosen.kit.VDD * 1e3
    print("bench: " + ", ".join(f"{name} = {figures[name]:.6g}" for name in FIGURES))
    assert figures["charge_n_fc"] == pytest.approx(2 * figures["qcrit_6t_n_fc"], abs=1e-3)
    assert figures["charge_p_fc"] == pytest.approx(2 * figures["qcrit_6t_p_fc"], abs=1e-3)

    # Check each struck node through the split of its pair, which is the supply less the node's move
    # when the move is toward the other level, and the supply plus the move when it is away from it.
    # Take the strikes that start after the word line has risen and end before SAE. One still running
    # at SAE has not moved its node by the whole charge, and on this stand-in strikes that start at
    # 3.25 or 3.3 ns, with an edge of PRE_N or the word line, came out about 0.9 % short.
    for case in cases(folder):
        if case["at"] * 1e-9 < WORD_LINE_HIGH or case["at"] * 1e-9 + STRIKE_LENGTH > SAE_RISE:
            print(f"  node {case['node']} struck at {case['at']:g} ns, left out")
            continue
        high = level(case)
        charge = figures["charge_n_fc"] if high else figures["charge_p_fc"]
        move_mv = charge * 1e-15 / CELL_FARADS * 1e3
        pair = NAMES.index(case["node"]) // 2
        struck, other = case[f"split{pair}_mv"], case[f"split{1 - pair}_mv"]
        moved = supply_mv - struck
        print(f"  node {case['node']} at {high}, data {case['data']}: {'down' if high else 'up'} by {moved:.3f} mV, "
              f"expected {move_mv:.3f} mV from {charge:.4f} fC on {CELL_FARADS * 1e15:g} fF")
        assert struck == pytest.approx(supply_mv - move_mv, abs=PRINTED_MV)
        assert other == pytest.approx(supply_mv, abs=PRINTED_MV)
        assert case["upset"] == 0 and case["read"] == 1
    assert figures["errors"] == 0 and figures["upsets"] == 0 and figures["read_errors"] == 0


# Bisection

def test_bisection_finds_half_the_supply(chosen, capacitor_run):
    figures, folder = capacitor_run
    for name, farads in zip(CRITICAL, (LEAF_N, LEAF_P)):
        expected = farads * chosen.kit.VDD / 2 * 1e15
        print(f"{name} = {figures[name]:.5f} fC, {farads * 1e15:g} fF at half the supply {expected:.5f} fC, "
              f"resolution {RESOLUTION:.5f} fC")
        assert 0 <= figures[name] - expected <= 2 * RESOLUTION, name

    # Count the transients: the check at zero, the one at the top, each step and each case
    runs = log_of(folder).count(TRANSIENT)
    print(f"{runs} transients, for {STEPS} steps and {len(CASES)} cases")
    assert runs == STEPS + 2 + len(CASES)


def leak(farads, share):
    # Resistance that takes a capacitor across half the supply in a share of the hold window
    return share * WINDOW / (farads * math.log(2))


# Leaves just past each check: one that 1.01 times the top of the search moves by half the supply, and
# one whose leak crosses half the supply at 0.97 of the window
@pytest.mark.parametrize("case, lines, farads, message, runs", [
    ("n leaf holding against the top", (), (1.01 * STIFFEST, LEAF_P), "holds", 2),
    ("p leaf holding against the top", (), (LEAF_N, 1.01 * STIFFEST), "holds", 2),
    ("n leaf losing q within the window", (f"RLEAK q VSS {leak(LEAF_N, 0.97):.5g}",), (LEAF_N, LEAF_P), "flips", 1),
    ("p leaf gaining q_ within the window", (f"RLEAK q_ VDD {leak(LEAF_P, 0.97):.5g}",), (LEAF_N, LEAF_P),
     "flips", 1),
])
def test_search_without_a_bound_prints_nothing(chosen, tmp_path, case, lines, farads, message, runs):
    cells = [stub_leaf(tmp_path, lines, *farads), stub_column(tmp_path)]
    print(f"leaf stand-in with {case}")
    with pytest.raises(sim.SimError, match=r"figure qcrit_6t_n_fc was not printed"):
        run(chosen, cells, tmp_path / "run")

    # Check the message, the missing figures and the transients run before the stop
    log = log_of(tmp_path / "run")
    pattern = {"holds": rf"^strike: a ref6t leaf holds against {TOP:g} fC so the search has no bound$",
               "flips": r"^strike: a ref6t leaf flips with no strike$"}[message]
    assert re.search(pattern, log, re.M)
    for name in FIGURES:
        assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"
    print(f"  {log.count(TRANSIENT)} transients")
    assert log.count(TRANSIENT) == runs


# Leaves just short of each check, with the polarity whose leak lowers its critical charge
@pytest.mark.parametrize("case, lines, farads, leaky", [
    ("n leaf flipping just below the top", (), (0.99 * STIFFEST, LEAF_P), None),
    ("p leaf flipping just below the top", (), (LEAF_N, 0.99 * STIFFEST), None),
    ("n leaf losing q just after the window", (f"RLEAK q VSS {leak(LEAF_N, 1.03):.5g}",), (LEAF_N, LEAF_P), "n"),
    ("p leaf gaining q_ just after the window", (f"RLEAK q_ VDD {leak(LEAF_P, 1.03):.5g}",), (LEAF_N, LEAF_P),
     "p"),
])
def test_search_within_its_bounds_prints_figures(chosen, tmp_path, case, lines, farads, leaky):
    cells = [stub_leaf(tmp_path, lines, *farads), stub_column(tmp_path)]
    print(f"leaf stand-in with {case}")
    listed = CASES[:1]
    figures = run(chosen, cells, tmp_path / "run", bench=edited_bench(tmp_path, listed))
    log = log_of(tmp_path / "run")
    assert not re.search(r"^strike: ", log, re.M)
    assert log.count(TRANSIENT) == STEPS + 2 + len(listed)

    # Check each figure against its capacitor, which a leak only lowers
    for polarity, name, capacitance in zip("np", CRITICAL, farads):
        expected = capacitance * TT.vdd / 2 * 1e15
        print(f"  {name} = {figures[name]:.6g} fC, {expected:.6g} fC without a leak")
        if polarity == leaky:
            assert 0 < figures[name] < expected
        else:
            assert 0 <= figures[name] - expected <= 2 * RESOLUTION


# 6T critical charge against a linear sweep

@pytest.fixture(scope="module")
def real_charges(chosen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("real")
    leaf = {path.stem: path for path in netlist.write(chosen, folder / "spice", cells=("ref6t",))}["ref6t"]
    bench = edited_bench(folder, CASES[:1])
    jobs = [sim.bench_job(chosen, bench, [leaf, stub_column(folder)], "tt", folder / "bench", figures=CRITICAL),
            sim.bench_job(chosen, SWEEP, [leaf], "tt", folder / "sweep", figures=("sweep_n_fc", "sweep_p_fc"))]
    print(f"running {BENCH.name} and {SWEEP.name} on the schematic ref6t of {chosen.name}")
    return sim.run_all(jobs, workers=2)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_bisection_agrees_with_a_linear_sweep(real_charges, polarity):
    bench, sweep = real_charges
    found, first = bench[f"qcrit_6t_{polarity}_fc"], sweep[f"sweep_{polarity}_fc"]
    gap = found / first - 1
    print(f"polarity {polarity}: bisection {found:.4f} fC, first flip of the sweep {first:.4f} fC, "
          f"gap {100 * gap:+.2f} %")
    assert abs(gap) <= AGREEMENT


# Split check

def bridge(share, bound_mv, supply):
    # Resistance across a bitline pair that leaves the given share of the bound between its lines.
    # Each line hangs from a node through 1k, so the pair splits by the supply times r / (r + 2k).
    split = share * bound_mv * 1e-3
    return 2 * SWITCH_OHMS * split / (supply - split)


# Row 7 on 100 pF, which no strike moves by more than 0.2 mV
STIFF = [(ROW, f"{ROW} c0=100p c1=100p c2=100p c3=100p")]
PAIRS = {0: ("BL", "BL_"), 1: ("BL1", "BL1_")}


def test_bound_follows_the_offset_table(capacitor_run):
    figures, _ = capacitor_run
    sigma = SIGMAS[TT.vdd, TT.temp]
    print(f"split_bound_mv = {figures['split_bound_mv']:g}, four times {sigma:g} mV")
    assert figures["split_bound_mv"] == pytest.approx(4 * sigma, abs=1e-6)


@pytest.mark.parametrize("corner", sorted(set(sim.corners("sky130")) - {"tt"}))
def test_every_locked_corner_has_its_bound(chosen, tmp_path, corner):
    point = sim.corner_named("sky130", corner)
    sigma = SIGMAS.get((point.vdd, point.temp))
    print(f"{corner} at {point.vdd:g} V and {point.temp:g} C: sigma {sigma} mV in {BENCH.name}")
    assert sigma, f"{BENCH.name} has no offset for {corner}"
    cells = [stub_leaf(tmp_path), stub_column(tmp_path)]
    figures = run(chosen, cells, tmp_path / "run", bench=edited_bench(tmp_path, CASES[:1]), corner=corner)
    print(f"  split_bound_mv = {figures['split_bound_mv']:g}")
    assert figures["split_bound_mv"] == pytest.approx(4 * sigma, abs=1e-6)


@pytest.mark.parametrize("share", [1.01, 0.99])
@pytest.mark.parametrize("pair", [0, 1])
def test_split_takes_the_lesser_pair(chosen, tmp_path, pair, share):
    bound = 4 * SIGMAS[TT.vdd, TT.temp]
    resistance = bridge(share, bound, chosen.kit.VDD)
    print(f"stand-in column with pair {pair} bridged by {resistance:.5g} ohm, for {share:g} of {bound:g} mV")
    figures, found = stand_in_run(chosen, tmp_path, STIFF, [f"RBRIDGE {' '.join(PAIRS[pair])} {resistance:.6g}"])

    # Check that the bridged pair sets the split of every case, whichever pair it is
    for case in found:
        assert case[f"split{pair}_mv"] == pytest.approx(share * bound, abs=0.05)
        assert case[f"split{1 - pair}_mv"] > 1000
        assert case["split_mv"] == case[f"split{pair}_mv"]
        assert case["read"] == 1 and case["upset"] == 0
    closed = len(found) if share < 1 else 0
    assert figures["least_split_mv"] == pytest.approx(share * bound, abs=0.05)
    assert figures["errors"] == closed and figures["read_errors"] == closed and figures["upsets"] == 0


def switched_bridge(pair, ohms, start):
    # Bridge a pair from a time in the cycle, in ns, through a switch of 1 ohm
    true, complement = PAIRS[pair]
    return [".model bridge_switch sw(vt={vdd/2} vh=0 ron=1 roff=1e15)",
            f"VBRIDGE BRIDGE VSS PWL(0 0 {{{start:g}n-origin}} 0 {{{start + 0.01:g}n-origin}} {{vdd}})",
            f"SBRIDGE {true} MBRIDGE BRIDGE VSS bridge_switch",
            f"RBRIDGE MBRIDGE {complement} {ohms - 1:.6g}"]


# SAE rises through half the supply at 3.825 ns, so a bridge from 3.75 ns sets the split and one from
# 3.9 ns does not
@pytest.mark.parametrize("start, closed", [(3.75, True), (3.9, False)])
def test_split_is_taken_at_sae(chosen, tmp_path, start, closed):
    bound = 4 * SIGMAS[TT.vdd, TT.temp]
    resistance = bridge(0.99, bound, chosen.kit.VDD)
    print(f"stand-in column with pair 0 bridged from {start:g} ns, for 0.99 of {bound:g} mV")
    figures, found = stand_in_run(chosen, tmp_path, STIFF, switched_bridge(0, resistance, start))

    # Check the split of every case against the bridge or the whole supply less the strike's 0.2 mV
    expected = 0.99 * bound if closed else chosen.kit.VDD * 1e3
    for case in found:
        assert case["split0_mv"] == pytest.approx(expected, abs=0.2)
    assert figures["errors"] == (len(found) if closed else 0)


# Read check

def pull(node, level, start, stop, ohms=None):
    # Pull a node through a switch toward a level from start to stop in the cycle, in ns
    lines = [f"VPULL PULL VSS PWL(0 0 {{{start:g}n-origin}} 0 {{{start + 0.01:g}n-origin}} {{vdd}} "
             f"{{{stop:g}n-origin}} {{vdd}} {{{stop + 0.01:g}n-origin}} 0)",
             f"BPULL TARGET VSS V={level}"]
    if ohms is None:
        return lines + [f"SPULL {node} TARGET PULL VSS stub_switch"]
    return lines + [f"SPULL {node} MPULL PULL VSS stub_switch", f"RPULL MPULL TARGET {ohms:.6g}"]


def pull_q(level, start, stop, share):
    # Pull Q against the C-element so that it sits the given share of the way to the level
    return pull("Q", level, start, stop, Q_OHMS / share - Q_OHMS - SWITCH_OHMS)


# Failing cases: none, every case, or those whose data differs from the previous read
NONE = "none"
EVERY = "every"
CHANGED = "changed"

# Q0_ holds the complement of the read from SP on, and A0 the data from SAE to its fall
STALE = [("Xol0 A0 SP Q0 Q0_", "Xol0 A0 VSS Q0 Q0_"), ("Xol1 A1 SP Q1 Q1_", "Xol1 A1 VSS Q1 Q1_")]


@pytest.mark.parametrize("variant, edits, lines, failing, field", [
    ("Q moving once toward the data", [], [], NONE, "read"),
    ("Q stale from the previous read", STALE, [], CHANGED, "read"),

    # A glitch from 4.5 ns to 4.6 ns that takes Q 0.55 or 0.45 of the way to the wrong level
    ("Q glitching across half the supply after SP", [], pull_q("v(q0_)", 4.5, 4.6, 0.55), EVERY, "read"),
    ("Q glitching short of half the supply after SP", [], pull_q("v(q0_)", 4.5, 4.6, 0.45), NONE, "read"),

    # A pull toward the wrong level from 4.6 ns to past the end
    ("Q ending past half the supply from the data", [], pull_q("v(q0_)", 4.6, 6, 0.55), EVERY, "read"),
    ("Q ending short of half the supply from the data", [], pull_q("v(q0_)", 4.6, 6, 0.45), NONE, "read"),

    # A pull toward the data from 4.05 ns to 4.25 ns, across SP rising at 4.175 ns
    ("Q taking the data before SP rises", [], pull_q("v(a0)", 4.05, 4.25, 0.55), CHANGED, "held"),
    ("Q moving short of half the supply before SP rises", [], pull_q("v(a0)", 4.05, 4.25, 0.45), NONE, "held"),
])
def test_read_check(chosen, tmp_path, variant, edits, lines, failing, field):
    print(f"stand-in column with {variant}")
    figures, found = stand_in_run(chosen, tmp_path, edits, lines)
    expected = {NONE: set(), EVERY: set(range(len(found))),
                CHANGED: {index for index, case in enumerate(found) if case["previous"] != case["data"]}}[failing]

    # Check the failed reads, the field that marks them and the counts
    bad = {index for index, case in enumerate(found) if not case["read"]}
    print(f"  failed reads {sorted(bad)}, expected {sorted(expected)}")
    assert bad == expected
    assert {index for index, case in enumerate(found) if not case[field]} == expected
    assert figures["errors"] == len(expected) and figures["read_errors"] == len(expected)
    assert figures["upsets"] == 0

    # Check that a good read crosses once where the previous read differs, and not at all otherwise
    for index, case in enumerate(found):
        if index not in expected:
            assert case["held"] == 1 and case["crossings"] == (case["previous"] != case["data"])


# Upset check

def pull_row(node, share):
    # Pull one node of row 7 from 4.6 ns to the end to the given share of the way to its wrong level.
    # Q0 holds the data from SP on, which gives each node its right level.
    right = "v(q0)" if NAMES.index(node) % 2 == 0 else "(v(vdd) - v(q0))"
    return pull(f"xcell7.{node}", f"{right} + {share:g} * (v(vdd) - 2 * {right})", 4.6, 6)


@pytest.mark.parametrize("node, share", [*((node, 0.55) for node in NAMES), ("x1_", 0.45)])
def test_upset_check(chosen, tmp_path, node, share):
    print(f"stand-in column with {node} of row 7 pulled {share:g} of the way to its wrong level")
    figures, found = stand_in_run(chosen, tmp_path, lines=pull_row(node, share))
    upset = share > 0.5
    assert all(case["upset"] == upset and case["read"] == 1 for case in found)
    assert figures["upsets"] == upset * len(found) and figures["errors"] == upset * len(found)
    assert figures["read_errors"] == 0


# Counting the cases

# X0 of row 7 on 10 fF, which either strike flips. Struck at 3.4 ns it also breaks the read, and at
# 4.6 ns, after the word line falls, it only stays flipped.
WEAK_FARADS = 10e-15
WEAK = [(ROW, f"{ROW} c0={WEAK_FARADS:g}")]
READ_UPSET = (0, 1, 0, 3.4)
LATE_UPSET = (0, 0, 1, 4.6)
OTHERS = [case for case in CASES if case[0] != 0]


@pytest.mark.parametrize("order, listed, counts", [
    ("failing case first", [READ_UPSET, *OTHERS], (1, 1, 1)),
    ("failing case last", [*OTHERS, READ_UPSET], (1, 1, 1)),
    ("two failing cases first", [READ_UPSET, LATE_UPSET, *OTHERS], (2, 2, 1)),
    ("two failing cases last", [*OTHERS, LATE_UPSET, READ_UPSET], (2, 2, 1)),
    ("two failing cases at both ends", [LATE_UPSET, *OTHERS, READ_UPSET], (2, 2, 1)),
])
def test_counts_do_not_depend_on_the_order(chosen, tmp_path, order, listed, counts):
    print(f"stand-in column with a weak X0 in row 7, {order}")
    figures, found = stand_in_run(chosen, tmp_path, WEAK, listed=listed)
    assert tuple(figures[name] for name in COUNTS) == counts
    assert all(failed(case, figures["split_bound_mv"]) == (case["node"] == "x0") for case in found)

    # Check the least split against the read of the flipped X0, which leaves pair 0 at zero less the overshoot
    overshoot = figures["charge_n_fc"] * 1e-15 / WEAK_FARADS - chosen.kit.VDD
    print(f"  least split {figures['least_split_mv']:.4f} mV, expected {-overshoot * 1e3:.4f} mV")
    assert figures["least_split_mv"] == pytest.approx(-overshoot * 1e3, abs=PRINTED_MV)


# Origin of the run

def test_origin_moves_nothing(chosen, tmp_path):
    # Compare the cases at 3.4 ns, since those at 3.25 and 3.3 ns move on the stand-in with the edges
    listed = [case for case in CASES if case[3] == 3.4]
    runs = {}
    for origin in ("3n", "2.5n"):
        folder = tmp_path / origin
        folder.mkdir()
        text = edited_bench(folder, listed).read_text()
        assert text.count(".param origin=3n\n") == 1, f"{BENCH.name} does not start its runs at 3 ns"
        bench = folder / BENCH.name
        bench.write_text(text.replace(".param origin=3n\n", f".param origin={origin}\n"))
        print(f"bench starting its runs at {origin}s of the cycle")
        figures = run(chosen, [stub_leaf(folder), stub_column(folder)], folder / "run", bench=bench)
        runs[origin] = figures, cases(folder / "run", listed)

    # Compare the figures and the case lines of the runs from 3 ns and from 2.5 ns
    (late, late_cases), (early, early_cases) = runs["3n"], runs["2.5n"]
    for name in FIGURES:
        print(f"  {name}: {late[name]:.6g} from 3 ns, {early[name]:.6g} from 2.5 ns")
        assert early[name] == pytest.approx(late[name], abs=PRINTED_MV)
    for first, second in zip(early_cases, late_cases):
        for name in FIELDS:
            assert first[name] == pytest.approx(second[name], abs=PRINTED_MV), name


# Corners without an offset

@pytest.mark.parametrize("corner", [sim.Corner("odd", "tt", 1.7, 27),
                                    sim.Corner("warm", "tt", TT.vdd, TT.temp + 1)])
def test_corner_without_an_offset_prints_nothing(chosen, tmp_path, corner):
    assert (corner.vdd, corner.temp) not in SIGMAS
    cells = [stub_leaf(tmp_path), stub_column(tmp_path)]
    print(f"corner {corner.name} at {corner.vdd:g} V and {corner.temp:g} C")
    with pytest.raises(sim.SimError, match=r"figure qcrit_6t_n_fc was not printed"):
        run(chosen, cells, tmp_path / "run", corner=corner)
    log = log_of(tmp_path / "run")
    assert re.search(rf"^strike: no offset is known at {corner.vdd:g} V and {corner.temp:g} C and the split "
                     r"bound is not set$", log, re.M)
    for name in FIGURES:
        assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"
    assert log.count(TRANSIENT) == 0


# Figures

@pytest.mark.parametrize("fault", [name for name, _, _ in BAD_ERRORS_LINES])
def test_bad_figure_fails(capacitor_run, fault):
    _, folder = capacitor_run
    check_bad_errors_line(log_of(folder), FIGURES, folder / "run.log", fault)


def test_good_figures_are_read(capacitor_run):
    _, folder = capacitor_run
    check_good_figures(log_of(folder), FIGURES, folder / "run.log")
