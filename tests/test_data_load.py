"""Load of the column's data input"""

from pathlib import Path

import pytest

from isobit import design, netlist, sim

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "data_load.sp"
FIGURES = ("data_load_rise_ff", "data_load_fall_ff", "data_static_ua", "latches_followed")
PORTS = " ".join(netlist.PORTS["dice_col"])
SUPPLY = 1.8

# A capacitor on D must read back within 1 %, and a resistor's current within 1 %
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


# Latch nodes that copy D through sources, which draw no current from it
FOLLOWERS = [f"EW{copy} W{copy} VSS D VSS 1" for copy in range(8)]


def stand_in(folder, *lines, followers=FOLLOWERS):
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "dice_col_stub.spice"
    path.write_text("\n".join(["* dice_col stand-in", f".subckt dice_col {PORTS}", *followers, *lines,
                               ".ends dice_col", ""]))
    return path


def measured(chosen, folder, *lines, followers=FOLLOWERS):
    return sim.run_bench(chosen, BENCH, [stand_in(folder, *lines, followers=followers)], "tt", Path(folder) / "run",
                         figures=FIGURES)


def test_a_capacitor_reads_as_its_value(chosen, tmp_path):
    print("measuring a stand-in column whose D is 40 fF to VSS")
    found = measured(chosen, tmp_path, "CD D VSS 40f")
    print(found)
    for name in FIGURES[:2]:
        assert found[name] == pytest.approx(40, rel=TOLERANCE), name
    assert abs(found["data_static_ua"]) < 1e-3
    assert found["latches_followed"] == 8


def test_a_larger_capacitor_reads_larger(chosen, tmp_path):
    print("measuring 20 fF and 80 fF on D, so that a scale or sign error shows")
    small = measured(chosen, tmp_path / "small", "CD D VSS 20f")
    large = measured(chosen, tmp_path / "large", "CD D VSS 80f")
    print(small, large)
    assert small["data_load_rise_ff"] == pytest.approx(20, rel=TOLERANCE)
    assert large["data_load_fall_ff"] == pytest.approx(80, rel=TOLERANCE)


def test_a_resistor_shows_static_current(chosen, tmp_path):
    # The supply in V on 1 Mohm draws that many uA once D is high
    print("measuring a stand-in column whose D is 40 fF and 1 Mohm to VSS")
    found = measured(chosen, tmp_path, "CD D VSS 40f", "RD D VSS 1meg")
    print(found)
    assert found["data_static_ua"] == pytest.approx(SUPPLY, rel=TOLERANCE)


def test_a_missing_column_voids_the_run(chosen, tmp_path):
    print("running the bench with no dice_col netlist")
    with pytest.raises(sim.SimError):
        sim.run_bench(chosen, BENCH, [], "tt", tmp_path / "run", figures=FIGURES)


def test_a_column_with_its_data_input_open_is_refused(chosen, tmp_path):
    print("running the bench on a stand-in column whose D joins nothing")
    with pytest.raises(sim.SimError, match="data_load_rise_ff was not printed"):
        measured(chosen, tmp_path, "CQ Q VSS 1f")


def test_a_load_just_over_the_floor_is_read(chosen, tmp_path):
    print("measuring 1.1 fF on D, just over the 1 fF below which the bench prints no load")
    found = measured(chosen, tmp_path, "CD D VSS 1.1f")
    assert found["data_load_rise_ff"] == pytest.approx(1.1, rel=0.05)


def test_a_load_just_under_the_floor_is_refused(chosen, tmp_path):
    print("measuring 0.9 fF on D, just under the floor")
    with pytest.raises(sim.SimError, match="data_load_rise_ff was not printed"):
        measured(chosen, tmp_path, "CD D VSS 0.9f")


@pytest.mark.parametrize("followers, count", [
    ([*FOLLOWERS[:7], "EW7 W7 VSS VDD VSS 1"], 7),
    (["EW0 W0 VSS VSS VSS 1", *FOLLOWERS[1:]], 7),
    ([f"EW{copy} W{copy} VSS D VSS 0.85" for copy in range(8)], 0),
    ([f"EW{copy} W{copy} VSS D VSS 0.95" for copy in range(8)], 8),
])
def test_latches_that_do_not_follow_d_are_counted(chosen, tmp_path, followers, count):
    print(f"checking a stand-in whose latch nodes are {followers[0]} ... {followers[-1]}")
    found = sim.run_bench(chosen, BENCH, [stand_in(tmp_path, "CD D VSS 40f", followers=followers)], "tt",
                          tmp_path / "run", figures=("latches_followed",))
    assert found["latches_followed"] == count
    assert ("data_load_rise_ff" in found) == (count == 8)


def test_a_column_without_latch_nodes_voids_the_run(chosen, tmp_path):
    print("running the bench on a stand-in column with no latch nodes")
    with pytest.raises(sim.SimError):
        measured(chosen, tmp_path, "CD D VSS 40f", followers=[])
