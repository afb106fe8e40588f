"""Write margin bench"""

from pathlib import Path

import pytest

from isobit import design, netlist, sim

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "write_margin.sp"
FIGURES = ("write_one", "write_zero", "margin_v")
AGREEMENT = 0.010


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return netlist.write(chosen, tmp_path_factory.mktemp("spice"))


def test_bench_agrees_with_dc_sweep(chosen, netlists, tmp_path):
    jobs = [sim.bench_job(chosen, deck, netlists, "tt", tmp_path / name, figures=FIGURES)
            for name, deck in (("ramp", BENCH), ("sweep", CASES / "write_margin_dc.sp"))]
    ramp, sweep = sim.run_all(jobs, workers=2)
    for name in FIGURES:
        print(f"{name}: ramp {ramp[name]:.4f} V, DC sweep {sweep[name]:.4f} V, "
              f"difference {1000 * (ramp[name] - sweep[name]):+.1f} mV")
    assert abs(ramp["write_one"] - sweep["write_one"]) <= AGREEMENT
    assert abs(ramp["write_zero"] - sweep["write_zero"]) <= AGREEMENT


def test_margin_is_the_lesser_write(chosen, netlists, tmp_path):
    # Seed 1 writes zero harder at tt and seed 2 writes one harder
    jobs = [sim.bench_job(chosen, BENCH, netlists, "tt", tmp_path / f"seed{seed}", seed=seed, mismatch=True,
                          figures=FIGURES) for seed in (1, 2)]
    results = sim.run_all(jobs, workers=2)
    for seed, figures in zip((1, 2), results):
        print(f"seed {seed}: " + ", ".join(f"{name} = {figures[name]:.4f}" for name in FIGURES))
    first, second = results
    assert first["write_zero"] < first["write_one"] and second["write_one"] < second["write_zero"]
    for figures in results:
        assert figures["margin_v"] == pytest.approx(min(figures["write_one"], figures["write_zero"]), abs=1e-6)


def test_closed_word_line_fails(chosen, tmp_path):
    print("running the bench with every access gate on VSS")
    with pytest.raises(sim.SimError, match=r"measure\s+write_one"):
        sim.run_bench(chosen, BENCH, [CASES / "dice_cell_wl_low.spice"], "tt", tmp_path / "run", figures=FIGURES)
