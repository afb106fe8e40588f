"""Output latch strike bench"""

import math
import re
from pathlib import Path

import pytest

from isobit import design, sim
from benchtests import BAD_ERRORS_LINES, check_bad_errors_line, check_good_figures, log_of, stand_in_column

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "strike_read.sp"
STUBS = TESTS / "cases" / "strike_read_stubs.spice"
FIGURES = ("qcrit_olatch_n_fc", "qcrit_olatch_p_fc", "charge_n_fc", "charge_p_fc", "errors", "unflipped",
           "sp_open_margin_ns", "sae_close_margin_ns")
CRITICAL = FIGURES[:2]
COUNTS = FIGURES[:6]
FIELDS = ("read", "struck", "flipped", "written", "held", "q_read", "q_min", "q_max", "timed", "resolve_ns",
          "open_ns", "close_ns")
CASE = re.compile(r"^case latch (\d) data (\d) " + " ".join(rf"{name} (\S+)" for name in FIELDS) + "$", re.M)
KEYS = {(latch, data) for latch in (0, 1) for data in (0, 1)}

# Stand-in latch of 10 fF, which a strike flips at 10 fF times half the supply
STUB_FARADS = 10e-15
RESOLUTION = 300 / 2 ** 14

# Timing of the bench: SAE rises through half the supply at 3.825 ns, SP rises through 10 % at 4.055 ns,
# the hold ends at 10.01 us, and a strike of twice the critical charge has moved its node by half the
# supply 62 ps after it starts at 4.6 ns
SAE_RISE = 3.825e-9
SP_OPEN = 4.055e-9
END = 10.01e-6
RELEASE = 4.662e-9

# The stand-in amplifier charges 10 fF through r and a switch of 1k, and resolves at 90 %
SENSE_FARADS = 10e-15
SENSE_SWITCH = 1e3

# The stand-in C-element drives Q through 2k onto 10 fF, from Q0_ and Q1_ crossing half the supply
# about 7 ps after SP does at 4.075 ns
Q_FARADS = 10e-15
Q_OHMS = 2e3
Q_START = 4.082e-9
READ_CHECK = 4.6e-9


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


def stub_latch(folder, lines=(), farads=STUB_FARADS):
    # Write an olatch that is a capacitor, with any extra lines inside it
    path = Path(folder) / "olatch_stub.spice"
    path.write_text("\n".join(["* olatch stand-in", ".subckt olatch D SP Q Q_ VDD VSS",
                               f"Xstub D SP Q Q_ VDD VSS stub_olatch c={farads:g}", *lines, ".ends olatch", ""]))
    return path


def stub_column(folder, edits=(), lines=()):
    return stand_in_column(STUBS, folder, edits, lines)


def edited_bench(folder, old, new):
    # Write a copy of the bench with one line replaced
    text = BENCH.read_text()
    assert text.count(old) == 1, f"{BENCH.name} does not hold {old!r} once"
    path = Path(folder) / BENCH.name
    path.write_text(text.replace(old, new))
    return path


def run(chosen, cells, folder, figures=FIGURES, bench=BENCH):
    print(f"running {Path(bench).name} on {', '.join(Path(cell).name for cell in cells)}")
    return sim.run_bench(chosen, bench, cells, "tt", folder, figures=figures)


def cases(folder):
    found = {(int(match[1]), int(match[2])): dict(zip(FIELDS, map(float, match.groups()[2:])))
             for match in CASE.finditer(log_of(folder))}
    assert set(found) == KEYS, f"case lines for {sorted(found)}, not the four cases"
    return found


def failed(found):
    return {key for key, case in found.items()
            if not (case["read"] and case["flipped"] and case["written"] and case["held"] and case["timed"])
            or case["open_ns"] < 0 or case["close_ns"] < 0}


def report(found, figures):
    for key, case in sorted(found.items()):
        print(f"  latch {key[0]} data {key[1]}: " + ", ".join(f"{name} {case[name]:.4g}" for name in FIELDS))
    print("  " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items() if name in FIGURES))


@pytest.fixture(scope="module")
def capacitor_run(chosen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitor")
    cells = [stub_latch(folder), stub_column(folder)]
    return run(chosen, cells, folder / "run"), folder / "run"


# Strike current

def test_strike_moves_a_capacitor_by_its_charge(chosen, capacitor_run):
    figures, folder = capacitor_run
    expected = STUB_FARADS * chosen.kit.VDD / 2 * 1e15
    print(f"critical charge of {STUB_FARADS * 1e15:g} fF at half the supply: {expected:.4f} fC")
    print("bench: " + ", ".join(f"{name} = {figures[name]:.4f}" for name in FIGURES))

    # Check the leaf strikes of both polarities against the charge that moves the capacitor by half the supply
    for name in CRITICAL:
        assert 0 <= figures[name] - expected <= 2 * RESOLUTION, name
    assert figures["charge_n_fc"] == pytest.approx(2 * figures["qcrit_olatch_n_fc"], abs=1e-3)
    assert figures["charge_p_fc"] == pytest.approx(2 * figures["qcrit_olatch_p_fc"], abs=1e-3)

    # Check that the doubled charge moves each struck node by the whole supply, up from zero and down from one
    found = cases(folder)
    for (latch, data), case in sorted(found.items()):
        target = chosen.kit.VDD * data
        print(f"  latch {latch} data {data}: struck node {case['struck']:.4f} V at 5 ns, expected {target:.4f} V")
        assert case["struck"] == pytest.approx(target, abs=0.01)
    assert figures["errors"] == 0 and figures["unflipped"] == 0 and not failed(found)


def test_margins_are_the_least_over_the_cases(chosen, capacitor_run):
    figures, folder = capacitor_run
    found = cases(folder)
    report(found, figures)

    # Check the stand-in amplifier's 90 % point and the source edges against their RC and PWL figures
    resolve = (1e3 + SENSE_SWITCH) * SENSE_FARADS * math.log(10) * 1e9
    print(f"hand calculation: resolved {resolve:.4f} ns after SAE, close margin 0.06 ns")
    for case in found.values():
        assert case["resolve_ns"] == pytest.approx(resolve, abs=0.003)
        assert case["close_ns"] == pytest.approx(0.06, abs=1e-4)
    assert figures["sp_open_margin_ns"] == pytest.approx(min(case["open_ns"] for case in found.values()), abs=1e-5)
    assert figures["sae_close_margin_ns"] == pytest.approx(min(case["close_ns"] for case in found.values()),
                                                           abs=1e-5)


# Searches without a bound

@pytest.mark.parametrize("case, lines, farads, message", [
    ("no flip at the upper bound", (), 1e-12, r"^strike_read: a leaf latch holds against 300 fC so the search "
                                              r"has no bound$"),
    ("a flip with no strike", ("R1 Q_ VSS 1k",), STUB_FARADS, r"^strike_read: a leaf latch flips with no strike$"),
])
def test_search_without_a_bound_prints_nothing(chosen, tmp_path, case, lines, farads, message):
    cells = [stub_latch(tmp_path, lines, farads), stub_column(tmp_path)]
    print(f"leaf stand-in with {case}")
    with pytest.raises(sim.SimError, match=r"figure qcrit_olatch_n_fc was not printed"):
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


def test_unlabelled_node_fails(chosen, tmp_path):
    # A column without the net A1_ leaves the second amplifier untimed, and the run must fail on ngspice's error
    cells = [stub_latch(tmp_path), stub_column(tmp_path, [("Xsa1 BL1_ BL1 SAE A1_ A1", "Xsa1 BL1_ BL1 SAE B1_ A1")])]
    print("stand-in column whose second amplifier drives B1_ in place of A1_")
    with pytest.raises(sim.SimError, match=r"ngspice error"):
        run(chosen, cells, tmp_path / "run")
    assert re.search(r"xdut\.a1_", log_of(tmp_path / "run"), re.I)


# Counting the cases

def stand_in_run(chosen, folder, edits=(), lines=(), bench=BENCH, figures=COUNTS):
    cells = [stub_latch(folder), stub_column(folder, edits, lines)]
    figures = run(chosen, cells, Path(folder) / "run", figures, bench)
    found = cases(Path(folder) / "run")
    report(found, figures)
    return figures, found


def leak(farads, crossing):
    # Resistance that takes a capacitor from one rail across half the supply in the given time
    return crossing / (farads * math.log(2))


def slow_cell(crossing):
    # Capacitance on Q that the stand-in C-element takes across half the supply in the given time
    return crossing / (Q_OHMS * math.log(2))


def stiff(farads):
    # Put the struck node of latch 0 on more capacitance
    line = "Xol0 A0 SP Q0 Q0_ VDD VSS stub_olatch"
    return [(line, f"{line} c={farads:g}")]


def kick(share, direction="VSS Q"):
    # Push a charge into Q (or out of it, with the direction reversed) and take it back, during the write.
    # Each triangle carries its peak times 0.1 ns, which moves 10 fF by the given share of the supply.
    peak = f"{share:g}*vdd*1e-4"
    return [f"IKICK {direction} PWL(0 0 8.5n 0 8.6n {{{peak}}} 8.7n 0 8.8n {{-{peak}}} 8.9n 0)"]


def slow_q(share):
    # Load Q so that the stand-in C-element takes it across half the supply at the given share of the time
    # from its start to the read check
    return [("CQ Q VSS 10f", f"CQ Q VSS {slow_cell(share * (READ_CHECK - Q_START)):.5g}")]


ALL = KEYS
ZEROS = {(0, 0), (1, 0)}
ONES = {(0, 1), (1, 1)}
LATCH0 = {(0, 0), (0, 1)}
HOLD = END - RELEASE


@pytest.mark.parametrize("variant, field, edits, lines, failing", [
    # Struck node on 20.4 fF: twice the leaf's charge moves it by 0.49 of the supply, short of a flip
    ("latch 0 too stiff to flip", "flipped", stiff(20.4e-15), [], LATCH0),
    ("latch 0 just stiff enough to flip", "flipped", stiff(19.6e-15), [], set()),

    # Q leaking toward the other rail, across half the supply 3 % before or after the end of the hold
    ("Q leaking up, crossing before the end", "held", [], [f"RLEAK Q VDD {leak(Q_FARADS, 0.97 * HOLD):.5g}"], ZEROS),
    ("Q leaking up, crossing after the end", "held", [], [f"RLEAK Q VDD {leak(Q_FARADS, 1.03 * HOLD):.5g}"], set()),
    ("Q leaking down, crossing before the end", "held", [], [f"RLEAK Q VSS {leak(Q_FARADS, 0.97 * HOLD):.5g}"], ONES),

    # A charge that moves Q by 0.51 or 0.49 of the supply during the write and leaves it where it was
    ("Q lifted past half the supply in the write", "held", [], kick(0.51), ZEROS),
    ("Q lifted short of half the supply in the write", "held", [], kick(0.49), set()),
    ("Q pulled past half the supply in the write", "held", [], kick(0.51, "Q VSS"), ONES),

    # A C-element so slow that Q crosses half the supply 5 % after or before the read is checked
    ("Q read late", "read", slow_q(1.05), [], ALL),
    ("Q read just in time", "read", slow_q(0.95), [], set()),

    # An amplifier whose inputs are swapped, which reads every case wrong
    ("amplifier 0 on swapped bitlines", "read", [("Xsa0 BL BL_ SAE", "Xsa0 BL_ BL SAE")], [], ALL),

    # A write that row 7 never sees
    ("row 7 deaf to WE", "written", [("Xcell7 BL BL_ BL1 BL1_ D WL7 WE", "Xcell7 BL BL_ BL1 BL1_ D WL7 VSS")], [],
     ALL),
])
def test_errors_count_the_failed_cases(chosen, tmp_path, variant, field, edits, lines, failing):
    print(f"stand-in column with {variant}")
    figures, found = stand_in_run(chosen, tmp_path, edits, lines)
    bad = failed(found)
    unflipped = {key for key, case in found.items() if not case["flipped"]}
    print(f"  failed cases {sorted(bad)}, errors = {figures['errors']:g}, unflipped = {figures['unflipped']:g}")
    assert bad == failing
    assert {key for key, case in found.items() if not case[field]} == failing, f"{field} does not mark the cases"
    assert figures["errors"] == len(failing)
    assert unflipped == (failing if field == "flipped" else set())
    assert figures["unflipped"] == len(unflipped)


# Read timing

def slow_sense(margin):
    # Series resistance that gives the stand-in amplifier the given margin before SP opens
    return (SP_OPEN - SAE_RISE - margin) / (SENSE_FARADS * math.log(10)) - SENSE_SWITCH


# Each output that a case raises: amplifier 0 raises A0 (its OUT) for data 1, and amplifier 1, which is
# mirrored, raises A1_ (its OUT) for data 0
RAISED = {("Xsa0", "r"): ONES, ("Xsa0", "rb"): ZEROS, ("Xsa1", "r"): ZEROS, ("Xsa1", "rb"): ONES}


@pytest.mark.parametrize("margin", [-0.008e-9, 0.008e-9])
@pytest.mark.parametrize("amplifier, resistor", sorted(RAISED))
def test_open_margin_is_the_least_over_the_cases(chosen, tmp_path, amplifier, resistor, margin):
    # Slow one output of one amplifier, so that the cases that raise it set the margin
    resistance = slow_sense(margin)
    ports = {"Xsa0": "Xsa0 BL BL_ SAE A0 A0_ VDD VSS stub_sense", "Xsa1": "Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense"}
    edits = [(ports[amplifier], f"{ports[amplifier]} {resistor}={resistance:.5g}")]
    print(f"stand-in column with {resistor} of {amplifier} at {resistance:.4g} ohm, for {margin * 1e9:+.3f} ns")
    figures, found = stand_in_run(chosen, tmp_path, edits, figures=FIGURES)
    slow = RAISED[amplifier, resistor]
    least = min(found, key=lambda key: found[key]["open_ns"])
    print(f"  least open margin {found[least]['open_ns']:.5f} ns in case {least}")
    assert least in slow
    assert figures["sp_open_margin_ns"] == pytest.approx(found[least]["open_ns"], abs=1e-5)
    assert figures["sp_open_margin_ns"] == pytest.approx(margin * 1e9, abs=0.002)
    assert all(found[key]["open_ns"] > 0.1 for key in KEYS - slow)
    assert failed(found) == (slow if margin < 0 else set())
    assert figures["errors"] == (len(slow) if margin < 0 else 0)


@pytest.mark.parametrize("start, margin", [(4.415, -0.005), (4.405, 0.005)])
def test_close_margin_counts_below_zero(chosen, tmp_path, start, margin):
    # Move SP's falling edge in a copy of the bench, which puts its 10 % point at 4.045 ns past its start,
    # 5 ps after or before SAE's 90 % point at 4.455 ns
    line = "VSP SP 0 PWL(0 0 4.05n 0 4.1n {vdd} 4.35n {vdd} 4.4n 0)"
    bench = edited_bench(tmp_path, line, f"VSP SP 0 PWL(0 0 4.05n 0 4.1n {{vdd}} {start:.3f}n {{vdd}} "
                                         f"{start + 0.05:.3f}n 0)")
    print(f"bench with SP falling from {start:.3f} ns")
    figures, found = stand_in_run(chosen, tmp_path, bench=bench, figures=FIGURES)
    assert figures["sae_close_margin_ns"] == pytest.approx(margin, abs=1e-4)
    assert figures["errors"] == (4 if margin < 0 else 0)
    assert failed(found) == (ALL if margin < 0 else set())


def test_unresolved_amplifier_prints_no_margin(chosen, tmp_path):
    edits = [("Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense",
              "Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense r=1e9 rb=1e9")]
    print("stand-in column with amplifier 1 whose outputs never reach 90 % of the supply")
    figures, found = stand_in_run(chosen, tmp_path, edits)
    assert all(not case["timed"] for case in found.values())
    assert figures["errors"] == 4
    log = log_of(tmp_path / "run")
    for name in FIGURES[6:]:
        assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"
