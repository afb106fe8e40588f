"""Batch ngspice runs"""

import math
import re
from pathlib import Path

import pytest

from isobit import design, kits, netlist, sim

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "write_margin.sp"
WRITE = ("write_one", "write_zero", "margin_v")
OSDI = re.compile(r"^\s*osdi\s", re.IGNORECASE)


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return netlist.write(chosen, tmp_path_factory.mktemp("spice"))


@pytest.fixture(scope="module")
def sg13g2_design():
    return design.load("sg13g2")


@pytest.fixture(scope="module")
def sg13g2_netlists(sg13g2_design, tmp_path_factory):
    return netlist.write(sg13g2_design, tmp_path_factory.mktemp("spice_sg13g2"))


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


# Runs on sg13g2

def spiceinit_lines(folder):
    return (Path(folder) / ".spiceinit").read_text().splitlines()


def kit_osdi_lines():
    lines = [line for line in kits.load("sg13g2").spiceinit() if OSDI.match(line)]
    assert lines, "the sg13g2 kit module gives no OSDI line"
    return lines


def test_sg13g2_run_loads_its_models(sg13g2_design, sg13g2_netlists, tmp_path):
    folder = tmp_path / "run"
    figures = sim.run(job(sg13g2_design, sg13g2_netlists, folder, BENCH, figures=WRITE))
    print("sg13g2 at tt: " + ", ".join(f"{name} = {figures[name]:.4f}" for name in WRITE))
    assert 0 < figures["margin_v"] < sg13g2_design.kit.VDD
    lines = spiceinit_lines(folder)
    print(f".spiceinit: {lines}")
    assert [line for line in lines if OSDI.match(line)] == kit_osdi_lines()
    assert [line for line in lines if "num_threads" in line] == ["set num_threads=1"]


def test_kits_keep_their_own_spiceinit_in_one_pool(chosen, netlists, sg13g2_design, sg13g2_netlists, tmp_path):
    # Alternate the kits so that each worker of the pool is likely to run both
    plan = [("sky130", chosen, netlists), ("sg13g2", sg13g2_design, sg13g2_netlists)] * 2
    jobs = [job(kit_design, kit_netlists, tmp_path / f"{index}_{name}", BENCH)
            for index, (name, kit_design, kit_netlists) in enumerate(plan)]
    results = sim.run_all(jobs, workers=2)
    margins = {}
    for (name, _, _), run_job, figures in zip(plan, jobs, results):
        lines = spiceinit_lines(run_job.folder)
        found = [line for line in lines if OSDI.match(line)]
        print(f"{Path(run_job.folder).name}: margin_v = {figures['margin_v']:.4f}, {len(found)} OSDI lines")
        margins.setdefault(name, set()).add(figures["margin_v"])
        if name == "sky130":
            assert not found and not any("ihp-sg13g2" in line for line in lines), lines
        else:
            assert found == kit_osdi_lines()
    assert all(len(values) == 1 for values in margins.values()), margins


@pytest.mark.parametrize("mismatch", [False, True], ids=["nominal", "mismatch"])
def test_sg13g2_sections_expand_like_the_library(sg13g2_design, sg13g2_netlists, tmp_path, monkeypatch, mismatch):
    options = {"figures": WRITE, "seed": 3, "mismatch": mismatch}
    expanded = sim.run(job(sg13g2_design, sg13g2_netlists, tmp_path / "expanded", BENCH, **options))

    # Keep the plain .lib line, so that ngspice reads IHP's library itself
    monkeypatch.setattr(sim, "expand", lambda line, folder, depth=0: [line])
    plain = sim.run(job(sg13g2_design, sg13g2_netlists, tmp_path / "plain", BENCH, **options))

    # Check that the two decks differ only in how they load the models
    library = sg13g2_design.kit.model_lines("tt", mismatch=mismatch)[0]
    expanded_deck = (tmp_path / "expanded" / "run.sp").read_text().splitlines()
    plain_deck = (tmp_path / "plain" / "run.sp").read_text().splitlines()
    assert library in plain_deck and not any(line.lower().startswith(".lib") for line in expanded_deck)
    assert any(line.startswith(".include /") and "sg13g2_moslv_mod" in line for line in expanded_deck)

    for name in WRITE:
        print(f"{name}: expanded {expanded[name]:.6f} V, plain .lib {plain[name]:.6f} V")
    assert expanded == pytest.approx(plain, abs=1e-6)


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


def test_least_takes_the_lower_value_in_either_order():
    print("checking that the least of two samples is found whichever comes first")
    first, second = (1, {"margin_v": 0.41, "write_one": 0.50}), (2, {"margin_v": 0.39, "write_one": 0.52})
    for samples in ([first, second], [second, first]):
        found = sim.least(samples)
        assert found["margin_v"] == (0.39, 2)
        assert found["write_one"] == (0.50, 1)


def test_least_refuses_a_figure_that_is_not_finite():
    print("checking that a sample with a nan figure is refused")
    with pytest.raises(sim.SimError, match="not a finite number"):
        sim.least([(1, {"margin_v": 0.4}), (2, {"margin_v": float("nan")})])


def test_deck_names_the_root_as_signoff_does(tmp_path):
    deck = tmp_path / "root.sp"
    deck.write_text("* root\n.control\nshell python3 $ROOT/benches/sense_inputs.py run.sp xdut inputs.cir\n"
                    ".endc\n.end\n")
    print(f"checking that $ROOT becomes {sim.ROOT} in the body of a deck")
    assert sim.body(deck) == [".control", f"shell python3 {sim.ROOT}/benches/sense_inputs.py run.sp xdut inputs.cir",
                              ".endc"]


def test_deck_names_the_kits_root(tmp_path, monkeypatch):
    deck = tmp_path / "kit_cell.sp"
    deck.write_text("* kit cell\n.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
                    ".end\n")
    root = tmp_path / "kits"
    root.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    print(f"checking that $PDK_ROOT becomes {root} in the body of a deck")
    assert sim.body(deck) == [f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

    print("checking that a deck that names $PDK_ROOT is refused while PDK_ROOT is unset")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sim.SimError, match="PDK_ROOT is not set"):
        sim.body(deck)


def test_missing_vector_voids_the_run(chosen, netlists, tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("* missing vector\nXcell BL BL_ BL1 BL1_ WL VDD VSS dice_cell\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n"
                    "VWL WL 0 0\nVBL BL 0 {vdd}\nVBLB BL_ 0 {vdd}\nVBL1 BL1 0 {vdd}\nVBL1B BL1_ 0 {vdd}\n"
                    ".control\nop\nlet level = v(nowhere)\nif level gt 0\n  echo margin_v = 1\nend\n"
                    "echo margin_v = 0.5\n.endc\n.end\n")
    print("checking that a vector that ngspice cannot find voids the run rather than reading as false")
    with pytest.raises(sim.SimError, match="is not available"):
        sim.run_bench(chosen, deck, netlists, "tt", tmp_path / "run", figures=("margin_v",))
