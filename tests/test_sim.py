"""Batch ngspice runs"""

import math
from pathlib import Path

import pytest

from isobit import design, netlist, sim

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "write_margin.sp"


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return netlist.write(chosen, tmp_path_factory.mktemp("spice"))


def job(chosen, netlists, folder, deck, **options):
    options.setdefault("figures", ("margin_v",))
    return sim.bench_job(chosen, deck, netlists, "tt", folder, **options)


# Runs of ngspice

def test_good_figure_is_read(chosen, netlists, tmp_path):
    figures = sim.run(job(chosen, netlists, tmp_path / "run", CASES / "sim_good_figure.sp"))
    print(f"margin_v = {figures['margin_v']}")
    assert figures["margin_v"] == pytest.approx(1.8)


@pytest.mark.parametrize("deck, message", [
    ("sim_missing_figure.sp", "figure margin_v was not printed"),
    ("sim_garbled_figure.sp", "figure margin_v = 'abc' is not one finite number"),
    ("sim_unknown_model.sp", "ngspice error"),
])
def test_bad_run_fails(chosen, netlists, tmp_path, deck, message):
    print(f"running {deck}")
    with pytest.raises(sim.SimError, match=message) as caught:
        sim.run(job(chosen, netlists, tmp_path / "run", CASES / deck))
    assert str(tmp_path / "run" / "run.log") in str(caught.value)


def test_run_folder_holds_one_thread(chosen, netlists, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "empty"))
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("an earlier run\n")
    sim.run(job(chosen, netlists, folder, CASES / "sim_good_figure.sp"))
    lines = (folder / ".spiceinit").read_text().splitlines()
    threads = [line for line in lines if "num_threads" in line]
    print(f".spiceinit: {lines}")
    assert threads == ["set num_threads=1"]
    assert "an earlier run" not in (folder / "run.log").read_text()
    deck = (folder / "run.sp").read_text()
    assert ".option seed=1" in deck and ".param vdd=1.8" in deck and ".temp 27" in deck


def test_same_seed_agrees(chosen, netlists, tmp_path):
    seeds = (1, 1, 2)
    jobs = [job(chosen, netlists, tmp_path / f"run{index}", BENCH, seed=seed, mismatch=True)
            for index, seed in enumerate(seeds)]
    results = sim.run_all(jobs, workers=2)
    for seed, figures in zip(seeds, results):
        print(f"seed {seed}: margin_v = {figures['margin_v']}")
    assert results[0] == results[1]
    assert results[0]["margin_v"] != results[2]["margin_v"]


# Checks made before ngspice starts

def test_unknown_kit_fails(chosen, netlists, tmp_path):
    broken = sim.Job("nokit", str(BENCH), tuple(map(str, netlists)), sim.corner_named("sky130", "tt"),
                     str(tmp_path / "run"), ("margin_v",))
    with pytest.raises(sim.SimError, match="unknown kit 'nokit'"):
        sim.run(broken)
    with pytest.raises(sim.SimError, match="unknown kit 'nokit'"):
        sim.corners("nokit")


@pytest.mark.parametrize("deck, options, message", [
    ("sim_own_vdd.sp", {}, "sets its own vdd"),
    ("sim_own_seed.sp", {}, "sets its own seed"),
    ("no_such_deck.sp", {}, "is missing"),
    ("sim_good_figure.sp", {"figures": ()}, "asks for no figure"),
    ("sim_good_figure.sp", {"seed": 0}, "seed 0"),
])
def test_bad_job_fails(chosen, netlists, tmp_path, deck, options, message):
    with pytest.raises(sim.SimError, match=message):
        sim.run(job(chosen, netlists, tmp_path / "run", CASES / deck, **options))


def test_missing_netlist_fails(chosen, tmp_path):
    with pytest.raises(sim.SimError, match="netlist .* is missing"):
        sim.run(job(chosen, [tmp_path / "none.spice"], tmp_path / "run", CASES / "sim_good_figure.sp"))


def test_missing_ngspice_fails(chosen, netlists, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimError, match="ngspice is not on PATH"):
        sim.run(job(chosen, netlists, tmp_path / "run", CASES / "sim_good_figure.sp"))


def test_foreign_folder_is_left_alone(chosen, netlists, tmp_path):
    (tmp_path / "notes.txt").write_text("keep\n")
    with pytest.raises(sim.SimError, match="no run folder"):
        sim.run(job(chosen, netlists, tmp_path, CASES / "sim_good_figure.sp"))
    assert (tmp_path / "notes.txt").exists()


def test_unknown_corner_fails():
    with pytest.raises(sim.SimError, match="no corner 'tt_hot'"):
        sim.corner_named("sky130", "tt_hot")


def test_corners_come_from_the_locked_table():
    table = sim.corners("sky130")
    print(f"corners: {', '.join(table)}")
    assert table["tt"].vdd == 1.8 and table["ss_low_hot"].temp == 125


# Reading figures

@pytest.mark.parametrize("text", [
    "margin_v = nan", "margin_v = inf", "margin_v = 0.3 0.4", "margin_v =", "margin_v = failed",
    "margin_v = 0.3\nmargin_v = 0.4",
])
def test_garbled_figure_fails(text):
    with pytest.raises(sim.SimError, match="margin_v"):
        sim.read_figures(text, ("margin_v",), "run.log")


def test_figure_with_measure_notes_is_read():
    text = "write_one           =  6.281510e-01\ndelay = 1.5e-10 targ= 3.4e-09 trig= 3.25e-09\n"
    figures = sim.read_figures(text, ("write_one", "delay"), "run.log")
    assert figures == {"write_one": 0.628151, "delay": 1.5e-10}


# Bisection

def test_bisection_stops_after_its_steps():
    calls = []

    def above_root(value):
        calls.append(value)
        return value * value >= 2

    low, high = sim.bisect(above_root, 0.0, 2.0, 14)
    print(f"bracket [{low}, {high}] after {len(calls)} steps")
    assert len(calls) == 14
    assert low < math.sqrt(2) <= high
    assert high - low == pytest.approx(2.0 / 2 ** 14)


def test_bisection_refuses_a_missing_outcome():
    with pytest.raises(ValueError, match="not True or False"):
        sim.bisect(lambda value: None, 0.0, 1.0, 3)
    with pytest.raises(ValueError, match="steps"):
        sim.bisect(lambda value: True, 0.0, 1.0, 2.5)
