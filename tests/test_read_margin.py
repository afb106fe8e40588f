"""Read margin bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from isobit import design, kits, netlist, sim
from test_netlist import RING, channel
from test_write_margin import altered_cell

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
FIXTURES = TESTS / "fixtures"
BENCH = ROOT / "benches" / "read_margin.sp"
SCRIPT = ROOT / "benches" / "read_margin.py"
FIGURES = ("read_margin_zero", "read_margin_one", "read_margin_v")
SIGNOFF = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
AGREEMENT = 0.005
GARBLED = "\x00\x7f@@ #%!\n+ ] not a netlist\n"

# Mismatch seeds at tt, among which some hold zero weaker and some one weaker
SEEDS = tuple(range(1, 9))


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def chosen(request):
    return design.load(request.param)


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return netlist.write(chosen, tmp_path_factory.mktemp(f"spice_{chosen.name}"))


def extracted(chosen):
    path = FIXTURES / f"dice_cell_{chosen.name}_extracted.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def schematic(chosen):
    return netlist.subcircuit(chosen, "dice_cell")


def bench_ports():
    # Read the nets that the bench connects to the split view
    lines = [line.split() for line in BENCH.read_text().splitlines() if line.split()[:1] == ["Xdut"]]
    assert len(lines) == 1 and lines[0][-1] == netlist.SPLIT, f"{BENCH} has no single Xdut of {netlist.SPLIT}"
    return lines[0][1:-1]


def parse(text, cell):
    """Ports, devices and capacitors of one subcircuit, with nets in upper case"""
    lines = netlist.logical_lines(text)
    heads = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", cell]]
    assert len(heads) == 1, f"{len(heads)} definitions of {cell}"
    ends = [index for index in range(heads[0] + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    assert ends, f"{cell} has no .ends"
    devices, capacitors = [], []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() == "C":
            capacitors.append(words)
            continue
        assert words[0][0].upper() in "XM" and len(words) >= 6, f"unexpected line {line!r} in {cell}"
        drain, gate, source, body = (word.upper() for word in words[1:5])
        devices.append({"name": words[0], "drain": drain, "gate": gate, "source": source, "body": body,
                        "model": words[5], "parameters": words[6:]})
    return lines[heads[0]].split()[2:], devices, capacitors


def gate_port(node):
    return f"G{node[1:]}"


def split_body(chosen):
    _, devices, _ = parse(netlist.split_gates(schematic(chosen), chosen.kit), netlist.SPLIT)
    return devices


def split_view(chosen, folder, name, lines, what):
    # Write a split view of dice_cell from its body lines
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join([f"* {netlist.SPLIT} on {chosen.name} {what}",
                               f".subckt {netlist.SPLIT} {' '.join(bench_ports())}", *lines,
                               f".ends {netlist.SPLIT}", ""]))
    return path


def split_file(chosen, folder, cell):
    # Split the gates of an altered dice_cell into a view of its own
    path = Path(folder) / f"{cell.stem}_split.spice"
    path.write_text(netlist.split_gates(cell.read_text(), chosen.kit, cell.name))
    return path


def widened_cell(chosen, folder, names, factor):
    # Scale the width of some devices of the design's cell
    suffix = getattr(chosen.kit, "SIZE_SUFFIX", "")
    lines, found = [], 0
    for line in netlist.dice_cell(chosen):
        words = line.split()
        if words[0] in names:
            words = [f"W={float(word[2:].removesuffix(suffix)) * factor:g}{suffix}" if word.startswith("W=") else word
                     for word in words]
            found += 1
        lines.append(" ".join(words))
    assert found == len(names), f"found {found} of the devices {', '.join(names)} in dice_cell"
    path = Path(folder) / "dice_cell_wide.spice"
    path.write_text("\n".join([f"* dice_cell on {chosen.name} with {', '.join(names)} {factor:g} times as wide",
                               f".subckt dice_cell {' '.join(netlist.PORTS['dice_cell'])}", *lines,
                               ".ends dice_cell", ""]))
    return path


def run_dc_sweeps(chosen, view, folder):
    # Run the bench and the one-cell DC sweeps on a split view
    decks = [(BENCH, FIGURES), (CASES / "read_margin_dc_zero.sp", ("read_margin_zero",)),
             (CASES / "read_margin_dc_one.sp", ("read_margin_one",))]
    jobs = [sim.bench_job(chosen, deck, [view], "tt", Path(folder) / deck.stem, figures=figures)
            for deck, figures in decks]
    return sim.run_all(jobs, workers=2)


def log_of(folder):
    path = Path(folder) / "run.log"
    assert path.is_file(), f"{path} was not written"
    return path.read_text(errors="replace")


# Bisection against DC sweeps

def test_bisection_agrees_with_dc_sweep(chosen, netlists, tmp_path):
    view = next(path for path in netlists if path.stem == netlist.SPLIT)
    print(f"running the bench and one-cell DC sweeps on the schematic of {chosen.name}")
    bisection, zero, one = run_dc_sweeps(chosen, view, tmp_path)
    for name, sweep in (("read_margin_zero", zero), ("read_margin_one", one)):
        print(f"{chosen.name} {name}: bisection {bisection[name]:.4f} V, DC sweep {sweep[name]:.4f} V, "
              f"difference {1000 * (bisection[name] - sweep[name]):+.1f} mV")
    assert abs(bisection["read_margin_zero"] - zero["read_margin_zero"]) <= AGREEMENT
    assert abs(bisection["read_margin_one"] - one["read_margin_one"]) <= AGREEMENT


def test_bisection_keeps_the_sense(chosen, tmp_path):
    # Wider access devices of X0_ and X1_ disturb a stored one more than a zero, so a swapped sense shows
    view = split_file(chosen, tmp_path, widened_cell(chosen, tmp_path, ("XAX0B", "XAX1B"), 1.5))
    print(f"running the bench and one-cell DC sweeps on {chosen.name} with XAX0B and XAX1B 1.5 times as wide")
    bisection, zero, one = run_dc_sweeps(chosen, view, tmp_path)
    print(f"{chosen.name} read_margin_zero: bisection {bisection['read_margin_zero']:.4f} V, "
          f"DC sweep {zero['read_margin_zero']:.4f} V")
    print(f"{chosen.name} read_margin_one: bisection {bisection['read_margin_one']:.4f} V, "
          f"DC sweep {one['read_margin_one']:.4f} V")
    assert zero["read_margin_zero"] - one["read_margin_one"] > 2 * AGREEMENT
    assert abs(bisection["read_margin_zero"] - zero["read_margin_zero"]) <= AGREEMENT
    assert abs(bisection["read_margin_one"] - one["read_margin_one"]) <= AGREEMENT


def test_bisection_agrees_on_a_slow_flip(chosen, tmp_path):
    cell = altered_cell(chosen, tmp_path, "dice_cell_x0_closed", ("XAX0",), "VSS", "with the access gate of X0 on VSS")
    print(f"running the bench and one-cell DC sweeps on {chosen.name} with the access device of X0 off")
    bisection, zero, one = run_dc_sweeps(chosen, split_file(chosen, tmp_path, cell), tmp_path)
    for name, sweep in (("read_margin_zero", zero), ("read_margin_one", one)):
        print(f"{chosen.name} {name}: bisection {bisection[name]:.4f} V, DC sweep {sweep[name]:.4f} V, "
              f"difference {1000 * (bisection[name] - sweep[name]):+.1f} mV")
    assert abs(bisection["read_margin_one"] - one["read_margin_one"]) <= AGREEMENT
    assert abs(bisection["read_margin_zero"] - zero["read_margin_zero"]) <= AGREEMENT


def test_margin_is_the_lesser_read(chosen, netlists, tmp_path):
    jobs = [sim.bench_job(chosen, BENCH, netlists, "tt", tmp_path / f"seed{seed}", seed=seed, mismatch=True,
                          figures=FIGURES) for seed in SEEDS]
    results = sim.run_all(jobs, workers=2)
    for seed, figures in zip(SEEDS, results):
        print(f"{chosen.name} seed {seed}: " + ", ".join(f"{name} = {figures[name]:.4f}" for name in FIGURES))

    # Check the smaller in both orders, which the fixed seeds must both give
    assert any(figures["read_margin_zero"] < figures["read_margin_one"] for figures in results)
    assert any(figures["read_margin_one"] < figures["read_margin_zero"] for figures in results)
    for figures in results:
        assert figures["read_margin_v"] == pytest.approx(
            min(figures["read_margin_zero"], figures["read_margin_one"]), abs=1e-6)


# Cells that give the search no bound

def test_cell_that_loses_its_state_fails(chosen, tmp_path):
    # Put the split X0_ pull-down on VDD, so that it is always on
    lines, moved = [], 0
    for device in split_body(chosen):
        if device["name"] == "XNX0B":
            device = dict(device, gate="VDD")
            moved += 1
        lines.append(" ".join([device["name"], device["drain"], device["gate"], device["source"], device["body"],
                               device["model"], *device["parameters"]]))
    assert moved == 1, "found no XNX0B in the split view"
    view = split_view(chosen, tmp_path, "split_stuck", lines, "with the X0_ pull-down always on")
    print(f"running the bench on {chosen.name} with the X0_ pull-down always on ({view.name})")
    with pytest.raises(sim.SimError, match=r"figure read_margin_zero was not printed"):
        sim.run_bench(chosen, BENCH, [view], "tt", tmp_path / "run", figures=FIGURES)
    log = log_of(tmp_path / "run")
    assert re.search(r"^read_margin: polarity 1,? the cell loses its state with no push$", log, re.M)
    assert not re.search(r"^read_margin_\w+ =", log, re.M)


def test_cell_that_ignores_the_push_fails(chosen, tmp_path):
    # Leave every gate on its node, so that the gate ports drive nothing
    view = split_view(chosen, tmp_path, "split_unmoved", netlist.dice_cell(chosen), "with its gates left on the nodes")
    print(f"running the bench on {chosen.name} with gate ports that drive nothing ({view.name})")
    with pytest.raises(sim.SimError, match=r"figure read_margin_zero was not printed"):
        sim.run_bench(chosen, BENCH, [view], "tt", tmp_path / "run", figures=FIGURES)
    log = log_of(tmp_path / "run")
    # ngspice drops the commas of an echo line
    for sense in ("1", "-1"):
        assert re.search(rf"^read_margin: polarity {sense},? the cell holds against half the supply,? so the search "
                         "has no bound$", log, re.M), f"no message for sense {sense}"
    assert not re.search(r"^read_margin_\w+ =", log, re.M)


# Splitting the gates

@pytest.mark.parametrize("source", ["schematic", "extracted"])
def test_split_moves_eight_gates(chosen, netlists, source):
    text = schematic(chosen) if source == "schematic" else extracted(chosen).read_text()
    print(f"splitting the gates of the {source} dice_cell on {chosen.name}")
    split = netlist.split_gates(text, chosen.kit, source)
    _, before, capacitors = parse(text, "dice_cell")
    ports, after, kept = parse(split, netlist.SPLIT)
    assert ports == bench_ports()
    assert kept == capacitors

    # Check that only gates on storage nodes moved, each onto its node's port
    assert [device["name"] for device in after] == [device["name"] for device in before]
    moved = 0
    for old, new in zip(before, after):
        gate = gate_port(old["gate"]) if old["gate"] in RING else old["gate"]
        assert new == dict(old, gate=gate), f"{old['name']}: {old} became {new}"
        if gate != old["gate"]:
            print(f"  {new['name']} {new['model']}: gate {old['gate']} moved to {gate}")
            moved += 1
    assert moved == 8

    # Check the ring of each storage node on the split view
    for node, (up, down, bitline) in RING.items():
        ups = [device for device in after if device["model"] == chosen.kit.PMOS and channel(device, node) == "VDD"]
        downs = [device for device in after if device["model"] == chosen.kit.NMOS and channel(device, node) == "VSS"]
        access = [device for device in after if device["gate"] == "WL" and channel(device, node) == bitline]
        assert [device["gate"] for device in ups] == [gate_port(up)], node
        assert [device["gate"] for device in downs] == [gate_port(down)], node
        assert len(access) == 1, node
    if source == "schematic":
        assert split in netlists[-1].read_text()


def other_design(chosen):
    return design.load("sg13g2" if chosen.name == "sky130" else "sky130")


BROKEN = {
    "no dice_cell": (lambda chosen, text, folder: netlist.subcircuit(chosen, "ref6t"),
                     r"0 definitions of dice_cell, not one"),
    "two dice_cells": (lambda chosen, text, folder: text + text, r"2 definitions of dice_cell, not one"),
    "no ends": (lambda chosen, text, folder: text.replace(".ends dice_cell", ""), r"dice_cell has no \.ends"),
    "ports swapped": (lambda chosen, text, folder: text.replace("dice_cell BL BL_ ", "dice_cell BL_ BL ", 1),
                      r"dice_cell has ports BL_ BL BL1 BL1_ WL VDD VSS, not BL BL_ BL1 BL1_ WL VDD VSS"),
    "other kit": (lambda chosen, text, folder: schematic(other_design(chosen)),
                  r"XPX0 in dice_cell is a {other}, not a device of {kit}"),
    "resistor": (lambda chosen, text, folder: text.replace("\n.ends", "\nR1 X0 X0_ 1k\n.ends"),
                 r"dice_cell holds R1, which the read-margin view cannot split"),
    "no nmos gate": (lambda chosen, text, folder: altered_cell(chosen, folder, "dice_cell_x1_pmos_only", ("XNX0B",),
                                                               "VDD", "with the X0_ pull-down gate on VDD").read_text(),
                     r"node x1 drives 1 PMOS and 0 NMOS gates in dice_cell, so its gate connections cannot be split"),
    "short device": (lambda chosen, text, folder: re.sub(r"^(XPX0 X0 X1_) .*$", r"\1", text, count=1, flags=re.M),
                     r"short device line 'XPX0 X0 X1_' in dice_cell"),
    "empty": (lambda chosen, text, folder: "", r"0 definitions of dice_cell, not one"),
    "garbled": (lambda chosen, text, folder: GARBLED, r"0 definitions of dice_cell, not one"),
    "cut short": (lambda chosen, text, folder: text[:len(text) // 2], r"dice_cell has no \.ends"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_split_refuses_a_broken_cell(chosen, tmp_path, case):
    edit, message = BROKEN[case]
    text = edit(chosen, schematic(chosen), tmp_path)
    print(f"splitting a dice_cell on {chosen.name} with {case}")
    message = message.format(kit=chosen.name, other=re.escape(other_design(chosen).kit.PMOS))
    with pytest.raises(netlist.NetlistError, match=f"^{case}: {message}") as caught:
        netlist.split_gates(text, chosen.kit, case)
    print(f"  {caught.value}")


# The command bench that signoff runs

def signoff_environment(chosen, folder, cells):
    # Write a header from the kit's model lines at tt, as signoff gives one
    header = Path(folder) / "header.spice"
    job = sim.bench_job(chosen, BENCH, [], "tt", folder, figures=FIGURES)
    header.write_text("\n".join(sim.header(job, chosen.kit)) + "\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells))
    return environment


def run_script(kit_name, environment):
    print(f"running {SCRIPT.name} --kit {kit_name}")
    try:
        done = subprocess.run([sys.executable, str(SCRIPT), "--kit", kit_name], cwd=ROOT, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{SCRIPT.name} did not finish in 120 s")
    print(f"  exit {done.returncode}\n  stdout: {done.stdout.strip()}\n  stderr: {done.stderr.strip()}")
    return done


def printed_figures(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.fixture
def sky130_signoff(tmp_path):
    # Set up a good sky130 run, for each test to break one part of it
    chosen = design.load("sky130")
    cells = tmp_path / "cells.spice"
    cells.write_text(extracted(chosen).read_text())
    return signoff_environment(chosen, tmp_path, cells)


def test_script_reads_the_extracted_cell(chosen, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(extracted(chosen).read_text())
    done = run_script(chosen.name, signoff_environment(chosen, tmp_path, cells))
    assert done.returncode == 0, done.stderr
    figures = printed_figures(done.stdout)
    assert set(figures) == set(FIGURES)
    assert 0 < figures["read_margin_v"] < chosen.kit.VDD / 2
    assert figures["read_margin_v"] == min(figures["read_margin_zero"], figures["read_margin_one"])
    assert (tmp_path / f"{netlist.SPLIT}.spice").is_file() and (tmp_path / "run.log").is_file()


def refused(done, message):
    assert done.returncode != 0
    assert re.search(r"^read_margin: .*" + message, done.stderr, re.M), done.stderr
    assert not printed_figures(done.stdout)


@pytest.mark.parametrize("missing", SIGNOFF)
def test_script_needs_every_variable(sky130_signoff, missing):
    del sky130_signoff[missing]
    refused(run_script("sky130", sky130_signoff), f"{missing} not set; signoff runs this bench")


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_script_needs_its_files(sky130_signoff, tmp_path, missing):
    sky130_signoff[missing] = str(tmp_path / "absent.spice")
    refused(run_script("sky130", sky130_signoff), re.escape(f"{tmp_path / 'absent.spice'}") + ".* is missing")


def test_script_refuses_a_garbled_netlist(sky130_signoff, tmp_path):
    (tmp_path / "cells.spice").write_text(GARBLED)
    refused(run_script("sky130", sky130_signoff), r"0 definitions of dice_cell, not one")


def test_script_refuses_an_unknown_kit(sky130_signoff):
    refused(run_script("nokit", sky130_signoff), r"unknown kit 'nokit'")


@pytest.mark.parametrize("fault", ["binary netlist", "missing folder"])
def test_script_explains_other_faults(sky130_signoff, tmp_path, fault):
    if fault == "binary netlist":
        (tmp_path / "cells.spice").write_bytes(bytes(range(256)))
    else:
        sky130_signoff["SIGNOFF_DIR"] = str(tmp_path / "absent")
    refused(run_script("sky130", sky130_signoff), "")


# Collapsed time steps

def test_collapsed_sample_is_run_again(tmp_path):
    # Sample 132 of the extracted sg13g2 cell at fs_high_hot collapses gear's time step on one step
    chosen = design.load("sg13g2")
    header = tmp_path / "header.spice"
    text = (FIXTURES / "read_margin_sg13g2_sample_132_header.spice").read_text()
    header.write_text(text.replace("/opt/pdk", str(kits.pdk_root())))
    cells = tmp_path / "cells.spice"
    cells.write_text((FIXTURES / "read_margin_sg13g2_sample_132_cells.spice").read_text())
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells))
    done = run_script("sg13g2", environment)

    # Check that the first run collapsed and the second measured
    collapsed = tmp_path / "collapsed.log"
    assert collapsed.is_file() and sim.COLLAPSE in collapsed.read_text(), "the gear run no longer collapses"
    assert done.returncode == 0, done.stderr
    assert sim.RETRY in (tmp_path / "run.sp").read_text().splitlines()
    figures = printed_figures(done.stdout)
    print(f"figures after the second run: {figures}")
    assert 0 < figures["read_margin_v"] < chosen.kit.VDD / 2


def test_deck_that_always_collapses_fails(chosen, netlists, tmp_path):
    deck = tmp_path / "collapse.sp"
    deck.write_text("* a deck that reports a collapsed step\nV1 A 0 {vdd}\nR1 A 0 1k\n.control\nop\n"
                    "echo Timestep too small\necho read_margin_v = 0.1\n.endc\n.end\n")
    with pytest.raises(sim.SimError, match="Timestep too small"):
        sim.run_bench(chosen, deck, netlists, "tt", tmp_path / "run", figures=("read_margin_v",))
    assert (tmp_path / "run" / "collapsed.log").is_file()
    assert sim.RETRY in (tmp_path / "run" / "run.sp").read_text().splitlines()
