"""Word-line driver against a hand estimate"""

import re
from pathlib import Path

import pytest

from isobit import design, netlist, sim

TESTS = Path(__file__).resolve().parent
WIRING = TESTS / "fixtures" / "dice8x8_sky130_wl0_caps.spice"
PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}

# Each cell of a row holds two storage nodes low and two high, and the bitlines sit precharged
CELLS = netlist.COLUMNS
LOW_NODES = 2 * CELLS
HIGH_NODES = 2 * CELLS

# C V / 2 I, with the mean of the pull-up current at the start and the middle of the swing, leaves out the input's
# own ramp and its coupling into the word line through the output devices' gate-drain overlap, both of which
# slow the output. So the simulated delay is expected to be up to a half longer than the estimate, and a load or a
# drive that is off by a factor of 2 falls outside that.
AGREEMENT = 1.5


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def driver(chosen, tmp_path_factory):
    return netlist.write(chosen, tmp_path_factory.mktemp("spice"), cells=("wldriver",))[0]


def wiring():
    """Total extracted capacitance on WL0 of the array, in F"""
    total = 0.0
    lines = [line for line in WIRING.read_text().splitlines() if line.strip() and not line.startswith("*")]
    for line in lines:
        words = line.split()
        match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", words[3])
        assert match and "wl0" in (words[1].lower(), words[2].lower()), f"{WIRING.name}: {line}"
        total += float(match.group(1)) * PREFIX[match.group(2)]
    assert lines and total > 0, f"{WIRING.name} holds no capacitance on WL0"
    return total


def access_devices(chosen):
    """The access devices of one row on WL, half of them on a low storage node"""
    size = chosen.cell["A"]
    lines = []
    for index in range(LOW_NODES + HIGH_NODES):
        node = "LOW" if index < LOW_NODES else "VDD"
        lines.append(netlist.device(chosen.kit, f"A{index}", "VDD", "WL", node, "VSS", chosen.kit.NMOS, size))
    return lines + ["VLOW LOW 0 0"]


def run(chosen, folder, name, lines, figures, netlists=()):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", "VDD VDD 0 {vdd}", "VSS VSS 0 0", *lines, ".end"]) + "\n")
    return sim.run_bench(chosen, deck, list(netlists), "tt", Path(folder) / name, figures=figures)


def test_word_line_delay_against_hand_estimate(chosen, driver, tmp_path):
    wire = wiring()
    vdd = sim.corner_named("sky130", "tt").vdd

    # Charge the row's access gates from an ideal ramp
    gates = run(chosen, tmp_path, "gates", access_devices(chosen) + [
        "VWL WL 0 PWL(0 0 1n {vdd})",
        ".tran 1p 1.5n",
        ".meas tran charge INTEG i(vwl) FROM=0 TO=1.5n"], ("charge",))
    gate = -gates["charge"] / vdd

    # Read the output stage's pull-up current with RS high, at the start and the middle of the swing
    drive = run(chosen, tmp_path, "drive", [
        "Xdriver VDD WL VDD VSS wldriver", "VWL WL 0 0",
        ".dc VWL 0 {vdd/2} {vdd/4}",
        ".meas dc start FIND i(vwl) AT=0",
        ".meas dc middle FIND i(vwl) AT={vdd/2}"], ("start", "middle"), [driver])
    current = (drive["start"] + drive["middle"]) / 2

    # Time the output stage on the same load, from its input falling to the word line rising
    timed = run(chosen, tmp_path, "delay", ["Xdriver RS WL VDD VSS wldriver", "VRS RS 0 PWL(0 0 0.5n 0 0.51n {vdd})",
                                            f"CWIRE WL 0 {wire:.6e}", *access_devices(chosen),
                                            ".tran 1p 1.5n",
                                            ".meas tran delay TRIG v(xdriver.wlb) VAL={vdd/2} FALL=1 "
                                            "TARG v(wl) VAL={vdd/2} RISE=1"], ("delay",), [driver])
    estimate = (wire + gate) * vdd / 2 / current
    print(f"wiring {wire * 1e15:.2f} fF, gates {gate * 1e15:.2f} fF, pull-up {current * 1e6:.0f} uA mean, "
          f"estimate {estimate * 1e12:.1f} ps, simulated {timed['delay'] * 1e12:.1f} ps")
    assert gate > 0 and current > 0
    assert 1 / AGREEMENT < timed["delay"] / estimate < AGREEMENT
