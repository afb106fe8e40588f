"""Write margin bench"""

from pathlib import Path

import pytest

from isobit import design, netlist, sim

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "write_margin.sp"
FIGURES = ("write_one", "write_zero", "margin_v")
AGREEMENT = 0.010

# Mismatch seeds at tt: the first writes zero harder, the second writes one harder
SEEDS = {"sky130": (1, 2), "sg13g2": (2, 1)}


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def chosen(request):
    return design.load(request.param)


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return netlist.write(chosen, tmp_path_factory.mktemp(f"spice_{chosen.name}"))


def altered_cell(chosen, folder, name, devices, gate, what):
    # Move the gates of some devices of the design's cell onto another net
    lines, moved = [], 0
    for line in netlist.dice_cell(chosen):
        words = line.split()
        if words[0] in devices:
            words[2] = gate
            moved += 1
        lines.append(" ".join(words))
    assert moved == len(devices), f"found {moved} of the devices {', '.join(devices)} in dice_cell"
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join([f"* dice_cell on {chosen.name} {what}",
                               f".subckt dice_cell {' '.join(netlist.PORTS['dice_cell'])}", *lines,
                               ".ends dice_cell", ""]))
    return path


def closed_word_line(chosen, folder):
    return altered_cell(chosen, folder, "dice_cell_wl_low", ("XAX0", "XAX0B", "XAX1", "XAX1B"), "VSS",
                        "with every access gate on VSS")


def test_bench_agrees_with_dc_sweep(chosen, netlists, tmp_path):
    jobs = [sim.bench_job(chosen, deck, netlists, "tt", tmp_path / name, figures=FIGURES)
            for name, deck in (("ramp", BENCH), ("sweep", CASES / "write_margin_dc.sp"))]
    ramp, sweep = sim.run_all(jobs, workers=2)
    for name in FIGURES:
        print(f"{chosen.name} {name}: ramp {ramp[name]:.4f} V, DC sweep {sweep[name]:.4f} V, "
              f"difference {1000 * (ramp[name] - sweep[name]):+.1f} mV")
    assert abs(ramp["write_one"] - sweep["write_one"]) <= AGREEMENT
    assert abs(ramp["write_zero"] - sweep["write_zero"]) <= AGREEMENT


def test_margin_is_the_lesser_write(chosen, netlists, tmp_path):
    seeds = SEEDS[chosen.name]
    jobs = [sim.bench_job(chosen, BENCH, netlists, "tt", tmp_path / f"seed{seed}", seed=seed, mismatch=True,
                          figures=FIGURES) for seed in seeds]
    results = sim.run_all(jobs, workers=2)
    for seed, figures in zip(seeds, results):
        print(f"{chosen.name} seed {seed}: " + ", ".join(f"{name} = {figures[name]:.4f}" for name in FIGURES))
    first, second = results
    assert first["write_zero"] < first["write_one"] and second["write_one"] < second["write_zero"]
    for figures in results:
        assert figures["margin_v"] == pytest.approx(min(figures["write_one"], figures["write_zero"]), abs=1e-6)


def test_closed_word_line_fails(chosen, tmp_path):
    case = closed_word_line(chosen, tmp_path)
    print(f"running the bench on {chosen.name} with every access gate on VSS ({case.name})")
    with pytest.raises(sim.SimError, match=r"measure\s+write_one"):
        sim.run_bench(chosen, BENCH, [case], "tt", tmp_path / "run", figures=FIGURES)



def test_cell_that_flips_while_held_fails(chosen, tmp_path):
    # A pull-down of X0_ that is always on flips the cell during the hold before
    # the first ramp. Without the hold, the bench would read that flip as a write
    # at the full supply and report a large margin.
    case = altered_cell(chosen, tmp_path, "dice_cell_stuck", ("XNX0B",), "VDD", "with the X0_ pull-down always on")
    print(f"running the bench on {chosen.name} with a cell that flips while every bitline is high")
    with pytest.raises(sim.SimError, match=r"measure\s+write_one"):
        sim.run_bench(chosen, BENCH, [case], "tt", tmp_path / "run", figures=FIGURES)
