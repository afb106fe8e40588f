"""Output latch strike bench"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from isobit import design, netlist, sim
from benchtests import (BAD_ERRORS_LINES, check_bad_errors_line, check_good_figures, edited_copy, log_of,
                        stand_in_column)

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "strike_read.sp"
STUBS = TESTS / "cases" / "strike_read_stubs.spice"
FIGURES = ("qcrit_olatch_n_fc", "qcrit_olatch_p_fc", "charge_n_fc", "charge_p_fc", "input_shift_mv", "errors",
           "unflipped", "sp_open_margin_ns", "capture_margin_ns", "sense_hold_margin_ns", "sp_open_margin_4sigma_ns",
           "capture_margin_4sigma_ns")
CRITICAL = FIGURES[:2]
COUNTS = FIGURES[:7]
MARGINS = FIGURES[7:]
SHIFTED = FIGURES[10:]
FIELDS = ("read", "struck", "flipped", "written", "held", "q_read", "q_min", "q_max", "timing_bad")
CASE = re.compile(r"^case latch (\d) data (\d) " + " ".join(rf"{name} (\S+)" for name in FIELDS) + "$", re.M)
KEYS = {(latch, data) for latch in (0, 1) for data in (0, 1)}
TIMING_FIELDS = ("timed", "right", "checked", "resolve_ns", "open_ns", "capture_ns", "hold_ns", "moved_mv")
TIMING = re.compile(r"^timing data (\d) shifted (\d) " + " ".join(rf"{name} (\S+)" for name in TIMING_FIELDS)
                    + "$", re.M)
RUNS = {(data, shifted) for data in (0, 1) for shifted in (0, 1)}

# Stand-in latch of 10 fF, which a strike flips at 10 fF times half the supply
STUB_FARADS = 10e-15
RESOLUTION = 300 / 2 ** 14

# Timing of the bench: SAE rises through half the supply at 3.825 ns, SP rises through 10 % at 4.155 ns and
# through half at 4.175 ns, falls through 10 % at 4.695 ns, and SAE falls through half at 4.775 ns. The hold
# ends at 10.01 us, and a strike of twice the critical charge has moved its node by half the supply 62 ps
# after it starts at 5 ns.
SAE_RISE = 3.825e-9
SP_OPEN = 4.155e-9
SP_HALF = 4.175e-9
SP_CLOSE = 4.695e-9
SAE_FALL = 4.775e-9
END = 10.01e-6
RELEASE = 5.062e-9

# The stand-in amplifier charges 10 fF through r and a switch of 1k, and resolves at 90 %
SENSE_FARADS = 10e-15
SENSE_SWITCH = 1e3

# The stand-in output latch charges its 10 fF through a switch of 1k from SP at half the supply, and its
# inverted clock follows SP through 1k and 1 fF
LATCH_OHMS = 1e3
CLOCK_FARADS = 1e-15

# The stand-in C-element drives Q through 2k onto 10 fF, from Q0_ and Q1_ crossing half the supply
# about 7 ps after SP does at 4.175 ns
Q_FARADS = 10e-15
Q_OHMS = 2e3
Q_START = 4.182e-9
READ_CHECK = 5e-9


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


def run(chosen, cells, folder, figures=FIGURES, bench=BENCH):
    print(f"running {Path(bench).name} on {', '.join(Path(cell).name for cell in cells)}")
    return sim.run_bench(chosen, bench, cells, "tt", folder, figures=figures)


def cases(folder):
    found = {(int(match[1]), int(match[2])): dict(zip(FIELDS, map(float, match.groups()[2:])))
             for match in CASE.finditer(log_of(folder))}
    assert set(found) == KEYS, f"case lines for {sorted(found)}, not the four cases"
    return found


def number(text):
    return None if text == "none" else float(text)


def timings(folder):
    found = {(int(match[1]), int(match[2])): dict(zip(TIMING_FIELDS, map(number, match.groups()[2:])))
             for match in TIMING.finditer(log_of(folder))}
    assert set(found) == RUNS, f"timing lines for {sorted(found)}, not the four runs"
    return found


def failed(found):
    return {key for key, case in found.items()
            if not (case["read"] and case["flipped"] and case["written"] and case["held"]) or case["timing_bad"]}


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


def ramp_response(fraction, rise, tau):
    """Time from the start of a ramp of the given rise time at which an RC of tau reaches a fraction of it"""
    def level(time):
        if time <= rise:
            return (time - tau * (1 - math.exp(-time / tau))) / rise
        return 1 - tau / rise * (1 - math.exp(-rise / tau)) * math.exp(-(time - rise) / tau)
    low, high = 0.0, rise + 50 * tau
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < fraction else (low, middle)
    return low


def hand_timing(rclock=1e3):
    """Resolution, margins and hold of the stand-in column from its RC figures and the bench's edges"""
    resolved = SAE_RISE + (1e3 + SENSE_SWITCH) * SENSE_FARADS * math.log(10)
    settled = SP_HALF + LATCH_OHMS * STUB_FARADS * math.log(10)
    clock = SP_CLOSE - 0.045e-9 + ramp_response(0.9, 0.05e-9, rclock * CLOCK_FARADS)
    leaving = SAE_FALL + SENSE_SWITCH * SENSE_FARADS * math.log(1 / 0.9)
    return {"resolve_ns": (resolved - SAE_RISE) * 1e9, "open_ns": (SP_OPEN - resolved) * 1e9,
            "capture_ns": (min(SP_CLOSE, clock) - settled) * 1e9, "hold_ns": (leaving - max(SP_CLOSE, clock)) * 1e9}


def test_margins_match_a_hand_calculation(chosen, capacitor_run):
    figures, folder = capacitor_run
    runs = timings(folder)
    expected = hand_timing()
    print("hand calculation: " + ", ".join(f"{name} {value:.4f}" for name, value in expected.items()))

    # Check every run against the RC figures, the hold only where a read of one resets the latch inputs
    for (data, shifted), timing in sorted(runs.items()):
        print(f"  data {data} shifted {shifted}: {timing}")
        assert timing["timed"] == 1 and timing["right"] == 1 and timing["checked"] == 1
        for name in ("resolve_ns", "open_ns", "capture_ns"):
            assert timing[name] == pytest.approx(expected[name], abs=0.002), name
        if data:
            assert timing["hold_ns"] == pytest.approx(expected["hold_ns"], abs=0.002)
        else:
            assert timing["hold_ns"] is None

    # Check that each printed margin is the least of its runs, and the shift against four sigma at tt
    assert figures["sp_open_margin_ns"] == pytest.approx(min(runs[data, 0]["open_ns"] for data in (0, 1)), abs=1e-5)
    assert figures["capture_margin_ns"] == pytest.approx(min(runs[data, 0]["capture_ns"] for data in (0, 1)),
                                                         abs=1e-5)
    assert figures["sp_open_margin_4sigma_ns"] == pytest.approx(min(runs[data, 1]["open_ns"] for data in (0, 1)),
                                                                abs=1e-5)
    assert figures["sense_hold_margin_ns"] == pytest.approx(expected["hold_ns"], abs=0.002)
    assert figures["input_shift_mv"] == pytest.approx(147.41, abs=1e-6)
    for data in (0, 1):
        assert runs[data, 1]["moved_mv"] == pytest.approx(figures["input_shift_mv"], rel=0.1)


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


# The read that each output raises: amplifier 0 raises A0 (its OUT) for data 1, and amplifier 1, which is
# mirrored, raises A1_ (its OUT) for data 0
RAISED = {("Xsa0", "r"): 1, ("Xsa0", "rb"): 0, ("Xsa1", "r"): 0, ("Xsa1", "rb"): 1}
SENSE_PORTS = {"Xsa0": "Xsa0 BL BL_ SAE A0 A0_ VDD VSS stub_sense",
               "Xsa1": "Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense"}


@pytest.mark.parametrize("margin", [-0.008e-9, 0.008e-9])
@pytest.mark.parametrize("amplifier, resistor", sorted(RAISED))
def test_open_margin_is_the_least_over_the_reads(chosen, tmp_path, amplifier, resistor, margin):
    # Slow one output of one amplifier, so that the read that raises it sets the margin
    resistance = slow_sense(margin)
    edits = [(SENSE_PORTS[amplifier], f"{SENSE_PORTS[amplifier]} {resistor}={resistance:.5g}")]
    print(f"stand-in column with {resistor} of {amplifier} at {resistance:.4g} ohm, for {margin * 1e9:+.3f} ns")
    figures, found = stand_in_run(chosen, tmp_path, edits, figures=COUNTS)
    runs = timings(tmp_path / "run")
    slow = RAISED[amplifier, resistor]
    least = min(runs, key=lambda key: runs[key]["open_ns"])
    print(f"  least open margin {runs[least]['open_ns']:.5f} ns in the read of {least}")
    assert least[0] == slow
    assert runs[slow, 0]["open_ns"] == pytest.approx(margin * 1e9, abs=0.002)
    assert runs[slow, 1]["open_ns"] == pytest.approx(margin * 1e9, abs=0.002)
    assert all(runs[key]["open_ns"] > 0.1 for key in runs if key[0] != slow)
    cases_of_slow = {key for key in KEYS if key[1] == slow}
    assert failed(found) == (cases_of_slow if margin < 0 else set())
    assert figures["errors"] == (2 if margin < 0 else 0)
    if margin > 0:
        figures = sim.read_figures(log_of(tmp_path / "run"), FIGURES, tmp_path / "run" / "run.log")
        assert figures["sp_open_margin_ns"] == pytest.approx(runs[slow, 0]["open_ns"], abs=1e-5)
        assert figures["sp_open_margin_4sigma_ns"] == pytest.approx(runs[slow, 1]["open_ns"], abs=1e-5)


@pytest.mark.parametrize("margin", [-0.005, 0.005])
def test_capture_margin_counts_below_zero(chosen, tmp_path, margin):
    # Give SP edges of 10 ps in a copy of the bench, and close it so that its 10 % point falls 5 ps before or
    # after the stand-in latch settles, 23 ps after SP passes half the supply
    line = "VSP SP 0 PWL(0 0 4.15n 0 4.2n {vdd} 4.65n {vdd} 4.7n 0)"
    settled = 4.16 + LATCH_OHMS * STUB_FARADS * math.log(10) * 1e9
    start = settled + margin - 0.009
    bench = edited_copy(BENCH, tmp_path, line, f"VSP SP 0 PWL(0 0 4.155n 0 4.165n {{vdd}} {start:.4f}n {{vdd}} "
                                         f"{start + 0.01:.4f}n 0)")
    print(f"bench with SP open from 4.155 ns and falling from {start:.4f} ns, for a capture margin of {margin} ns")
    figures, found = stand_in_run(chosen, tmp_path, bench=bench)
    runs = timings(tmp_path / "run")
    if margin > 0:
        assert figures["errors"] == 0 and not failed(found)
        for timing in runs.values():
            assert timing["capture_ns"] == pytest.approx(margin, abs=0.002)
        figures = sim.read_figures(log_of(tmp_path / "run"), FIGURES, tmp_path / "run" / "run.log")
        assert figures["capture_margin_ns"] == pytest.approx(margin, abs=0.002)
        assert figures["capture_margin_4sigma_ns"] == pytest.approx(margin, abs=0.002)
    else:
        # The stand-in latch freezes part way, so its output never settles and the read is untimed
        assert figures["errors"] == 4 and failed(found) == ALL
        assert all(timing["timed"] == 0 for timing in runs.values())
        log = log_of(tmp_path / "run")
        for name in MARGINS:
            assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"


def slow_clock(hold):
    """Clock resistance of the stand-in latch whose inverted clock passes 90 % the given hold before its input leaves"""
    leaving = SAE_FALL + SENSE_SWITCH * SENSE_FARADS * math.log(1 / 0.9)
    target = leaving - hold - (SP_CLOSE - 0.045e-9)
    low, high = 1e3, 1e6
    for _ in range(60):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if ramp_response(0.9, 0.05e-9, middle * CLOCK_FARADS) < target else (low, middle)
    return low


@pytest.mark.parametrize("hold", [-0.005e-9, 0.005e-9])
@pytest.mark.parametrize("latch", ["Xol0", "Xol1"])
def test_slow_clock_inverter_sets_the_hold_margin(chosen, tmp_path, latch, hold):
    # Slow the inverted clock of one stand-in latch, so that it closes 5 ps after or before its input leaves
    resistance = slow_clock(hold)
    ports = {"Xol0": "Xol0 A0 SP Q0 Q0_ VDD VSS stub_olatch", "Xol1": "Xol1 A1 SP Q1 Q1_ VDD VSS stub_olatch"}
    edits = [(ports[latch], f"{ports[latch]} rclock={resistance:.6g}")]
    print(f"stand-in column with the clock of {latch} through {resistance:.5g} ohm, for a hold of {hold * 1e9:+.3f} ns")
    figures, found = stand_in_run(chosen, tmp_path, edits)
    runs = timings(tmp_path / "run")
    for shifted in (0, 1):
        assert runs[1, shifted]["hold_ns"] == pytest.approx(hold * 1e9, abs=0.002)
        assert runs[0, shifted]["hold_ns"] is None
    reads_of_one = {key for key in KEYS if key[1] == 1}
    assert failed(found) == (reads_of_one if hold < 0 else set())
    assert figures["errors"] == (2 if hold < 0 else 0)
    if hold > 0:
        figures = sim.read_figures(log_of(tmp_path / "run"), FIGURES, tmp_path / "run" / "run.log")
        assert figures["sense_hold_margin_ns"] == pytest.approx(hold * 1e9, abs=0.002)


def test_very_slow_clock_inverter_corrupts_the_read(chosen, tmp_path):
    # Keep the PMOS of latch 0 on until its input has reset, so that the latch takes the reset level
    edits = [("Xol0 A0 SP Q0 Q0_ VDD VSS stub_olatch", "Xol0 A0 SP Q0 Q0_ VDD VSS stub_olatch rclock=300k")]
    print("stand-in column whose latch 0 clock inverter takes 300 ps")
    figures, found = stand_in_run(chosen, tmp_path, edits)
    runs = timings(tmp_path / "run")
    assert runs[1, 0]["right"] == 0 or runs[1, 0]["timed"] == 0
    assert figures["errors"] >= 2


# Input shift

def test_input_on_the_wrong_line_is_caught(chosen, tmp_path, monkeypatch):
    # Run a copy of the finder with the deliberate bug of tests/cases/sense_inputs_swapped.patch, which
    # gives each amplifier's two inputs the other's line. The copy imports isobit from this project.
    monkeypatch.setenv("PYTHONPATH", str(TESTS.parent))
    script = tmp_path / "sense_inputs.py"
    shutil.copy(TESTS.parent / "benches" / "sense_inputs.py", script)
    subprocess.run(["patch", "-s", str(script), str(TESTS / "cases" / "sense_inputs_swapped.patch")], check=True)
    bench = edited_copy(BENCH, tmp_path, "shell python3 $ROOT/benches/sense_inputs.py", f"shell python3 {script}")
    print("bench whose finder swaps the lines of each amplifier's inputs")
    figures, found = stand_in_run(chosen, tmp_path, bench=bench)
    runs = timings(tmp_path / "run")
    assert all(timing["checked"] == 0 for timing in runs.values())
    assert figures["errors"] == 4
    log = log_of(tmp_path / "run")
    for name in SHIFTED:
        assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"


def test_column_without_a_tail_fails(chosen, tmp_path):
    cells = [stub_latch(tmp_path), stub_column(tmp_path, [("XTAIL S SAE VSS VSS", "XTAIL S VDD VSS VSS")])]
    print("stand-in column whose amplifiers have no tail that SAE switches")
    with pytest.raises(sim.SimError, match=r"ngspice (error|exited with 1)"):
        run(chosen, cells, tmp_path / "run")
    assert "sense_inputs: 0 amplifier tails" in log_of(tmp_path / "run")


def test_column_without_an_inverted_clock_fails(chosen, tmp_path):
    edits = [("R1 SPI SPB {rclock}", "R1 SPI SPX {rclock}"), ("C2 SPB VSS 1f", "C2 SPX VSS 1f"),
             ("v(vdd) - v(spb)", "v(vdd) - v(spx)")]
    cells = [stub_latch(tmp_path), stub_column(tmp_path, edits)]
    print("stand-in column whose output latches name their inverted clock SPX")
    with pytest.raises(sim.SimError, match=r"ngspice error"):
        run(chosen, cells, tmp_path / "run")
    assert re.search(r"xdut\.xol0\.spb", log_of(tmp_path / "run"), re.I)


def test_unresolved_amplifier_prints_no_margin(chosen, tmp_path):
    edits = [("Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense",
              "Xsa1 BL1_ BL1 SAE A1_ A1 VDD VSS stub_sense r=1e9 rb=1e9")]
    print("stand-in column with amplifier 1 whose outputs never reach 90 % of the supply")
    figures, found = stand_in_run(chosen, tmp_path, edits)
    assert all(timing["timed"] == 0 for timing in timings(tmp_path / "run").values())
    assert figures["errors"] == 4
    log = log_of(tmp_path / "run")
    for name in MARGINS:
        assert not re.search(rf"^\s*{name}\s*=", log, re.M), f"{name} was printed"


# The schematic column against its own waveforms

WAVES = ("v(sp)", "v(sae)", "v(xdut.xol0.spb)", "v(xdut.xol1.spb)", "v(xdut.a0)", "v(xdut.a0_)", "v(xdut.a1)",
         "v(xdut.a1_)", "v(xdut.q0_)", "v(xdut.q1_)")


def read_raw(path):
    """Vectors of an ASCII raw file that ngspice wrote"""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    rows = [numbers[index:index + count + 1][1:] for index in range(0, len(numbers), count + 1)]
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which a trace crosses a level, by linear interpolation between samples"""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before <= 0 < after) if rising else (before >= 0 > after):
            found.append(time[index - 1] + before * (time[index] - time[index - 1]) / (before - after))
    return found


def raw_timing(waves, data, supply):
    """Resolution, margins and hold of one timing run, read again from its waveforms"""
    time = waves["time"]
    resolved = max(crossings(time, [max(a, b) for a, b in zip(waves[f"v(xdut.a{half})"],
                                                             waves[f"v(xdut.a{half}_)"])], 0.9 * supply, True)[0]
                   for half in (0, 1))
    sae = crossings(time, waves["v(sae)"], supply / 2, True)[0]
    sp_open = crossings(time, waves["v(sp)"], 0.1 * supply, True)[0]
    sp_close = crossings(time, waves["v(sp)"], 0.1 * supply, False)[0]
    clocks = [crossings(time, waves[f"v(xdut.xol{half}.spb)"], 0.9 * supply, True)[0] for half in (0, 1)]
    target = supply * (1 - data)
    settled = max(crossings(time, [0.1 * supply - abs(value - target) for value in waves[f"v(xdut.q{half}_)"]],
                            0, True)[-1] for half in (0, 1))
    timing = {"resolve_ns": (resolved - sae) * 1e9, "open_ns": (sp_open - resolved) * 1e9,
              "capture_ns": (min(sp_close, *clocks) - settled) * 1e9, "hold_ns": None}
    if data:
        holds = [crossings(time, waves[f"v(xdut.a{half})"], 0.9 * supply, False)[-1] - max(sp_close, clocks[half])
                 for half in (0, 1)]
        timing["hold_ns"] = min(holds) * 1e9
    return timing


def test_margins_match_the_waveforms_of_the_column(chosen, tmp_path):
    # Run the bench on the schematic column at tt with each timing run's waveforms written out
    cells = netlist.write(chosen, tmp_path / "spice")
    write = f"      set filetype = ascii\n      write timing{{$data}}{{$shifted}}.raw time {' '.join(WAVES)}\n"
    bench = edited_copy(BENCH, tmp_path, "      tran 5p 5.1n\n", "      tran 5p 5.1n\n" + write)
    print("running strike_read on the schematic column at tt, writing the timing waveforms")
    figures = run(chosen, cells, tmp_path / "run", bench=bench)
    runs = timings(tmp_path / "run")

    # Check each run's figures against the same edges read from its waveforms
    for (data, shifted), timing in sorted(runs.items()):
        again = raw_timing(read_raw(tmp_path / "run" / f"timing{data}{shifted}.raw"), data, chosen.kit.VDD)
        print(f"  data {data} shifted {shifted}: bench {timing}, waveforms {again}")
        assert timing["timed"] == 1 and timing["right"] == 1 and timing["checked"] == 1
        for name, value in again.items():
            if value is None:
                assert timing[name] is None, name
            else:
                assert timing[name] == pytest.approx(value, abs=1e-3), name

    # Check that the shift opposes the split, so that each shifted amplifier resolves later
    for data in (0, 1):
        assert runs[data, 1]["resolve_ns"] > runs[data, 0]["resolve_ns"] + 0.001
        assert runs[data, 1]["moved_mv"] == pytest.approx(figures["input_shift_mv"], rel=0.1)
    assert figures["errors"] == 0
