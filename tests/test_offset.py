"""Sense amplifier offset bench"""

import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from isobit import design, netlist, sim

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"
BENCH = ROOT / "benches" / "offset.sp"
SCRIPT = ROOT / "scripts" / "offset_estimate"
COMPARATOR = CASES / "offset_comparator.spice"
GARBLED = CASES / "offset_garbled.spice"
FIGURES = ("offset_mv", "resolution_mv")
STEP = re.compile(r"^step (\d+) split_mv (\S+) out (\S+) out_ (\S+)$", re.M)


def deck_setting(name):
    found = re.findall(rf"^set {name} = (\S+)$", BENCH.read_text(), re.M)
    assert len(found) == 1, f"{BENCH.name} sets {name} {len(found)} times"
    return float(found[0])


BOUND = deck_setting("bound")
STEPS = int(deck_setting("steps"))
RESOLUTION = 2 * BOUND / 2 ** STEPS

# The log prints a split with six digits, which adds at most this much to a figure
PRINTED = 1e-3

# Allow 0.5 mV against a hand calculation on the real amplifier, some 3 % of the least sigma of any corner
REAL = 0.5

# Compare the spreads of 40 samples in the leaf and in the column. The ratio of two such sigmas has a
# standard error of about 16 %, so a ratio beyond 1.4 is more than a draw.
SAMPLES = 40
SPREAD = 1.4


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def netlists(chosen, tmp_path_factory):
    return {path.stem: path for path in netlist.write(chosen, tmp_path_factory.mktemp("spice"))}


def comparator(folder, offset, rest=0):
    # Write the ideal comparator with its offset in mV and its resting outputs
    text = COMPARATOR.read_text()
    assert text.count("offset=0 rest=0") == 1, f"{COMPARATOR.name} does not hold its defaults once"
    path = Path(folder) / "sense_comparator.spice"
    path.write_text(text.replace("offset=0 rest=0", f"offset={offset:g} rest={rest:g}"))
    return path


def renamed_sense(chosen):
    return netlist.subcircuit(chosen, "sense").replace(" sense", " real_sense").splitlines()


def shifted_sense(chosen, folder, millivolts):
    # Write the amplifier with a source in series with the gate of NIA, which raises its threshold
    lines = [f"* sense on {chosen.name} with the gate of NIA {millivolts:g} mV below BL"]
    for line in netlist.subcircuit(chosen, "sense").splitlines():
        words = line.split()
        if words[:1] == ["XNIA"]:
            words[2] = "GATE"
            line = " ".join(words)
            lines.append(f"VSHIFT BL GATE {millivolts / 1000:g}")
        lines.append(line)
    path = Path(folder) / "sense_shifted.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def mirrored_sense(chosen, folder):
    # Write the amplifier with its inputs and outputs swapped, so that the same draws act on the other side
    lines = [f"* sense on {chosen.name}, mirrored", *renamed_sense(chosen), ".subckt sense BL BL_ SAE OUT OUT_ VDD VSS",
             "Xmirror BL_ BL SAE OUT_ OUT VDD VSS real_sense", ".ends sense"]
    path = Path(folder) / "sense_mirrored.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def column_sense(chosen, folder):
    # Write a sense whose outputs are A0 and A0_ of amplifier SA0 inside a whole schematic column
    lines = [f"* sense standing for SA0 of a schematic dice_col on {chosen.name}", *renamed_sense(chosen)]
    column = netlist.subcircuit(chosen, "dice_col").replace(" dice_col", " real_column")
    lines += column.replace(" sense", " real_sense").splitlines()
    for cell in ("dice_cell", "wlatch", "olatch"):
        lines += netlist.subcircuit(chosen, cell).splitlines()
    lines += [".subckt sense BL BL_ SAE OUT OUT_ VDD VSS",
              "* Word lines, write enable, write clock and SP low, precharge off, BL1 and BL1_ at the supply",
              "Xcolumn VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VSS VSS SAE VSS READ BL BL_ VDD VDD VDD VSS real_column",
              "VOUT OUT xcolumn.a0 0", "VOUTB OUT_ xcolumn.a0_ 0", ".ends sense"]
    path = Path(folder) / "sense_column.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(chosen, cells, folder, **options):
    print(f"running {BENCH.name} on {', '.join(Path(cell).name for cell in cells)}")
    return sim.run_bench(chosen, BENCH, cells, "tt", folder, figures=FIGURES, **options)


def log_of(folder):
    path = Path(folder) / "run.log"
    assert path.is_file(), f"{path} was not written"
    return path.read_text(errors="replace")


# Bisection against an ideal comparator

@pytest.mark.parametrize("offset", [37.3, -261.7, BOUND - 1, -(BOUND - 1)])
def test_comparator_offset_is_found(chosen, tmp_path, offset):
    figures = run(chosen, [comparator(tmp_path, offset)], tmp_path / "run")
    print(f"comparator offset {offset:g} mV: bench {figures['offset_mv']:.4f} mV, "
          f"resolution {figures['resolution_mv']:.5f} mV, expected {RESOLUTION:.5f} mV")
    assert figures["resolution_mv"] == pytest.approx(RESOLUTION, abs=PRINTED)
    assert abs(figures["offset_mv"] - offset) <= RESOLUTION / 2 + PRINTED

    # Check the bounds and then every step of the search
    steps = [(int(match[1]), float(match[2])) for match in STEP.finditer(log_of(tmp_path / "run"))]
    assert [index for index, _ in steps] == list(range(STEPS + 2))
    assert steps[0][1] == -BOUND and steps[1][1] == BOUND


@pytest.mark.parametrize("offset, side", [(BOUND + 1, "upper"), (-(BOUND + 1), "lower")])
def test_offset_past_the_bound_fails(chosen, tmp_path, offset, side):
    print(f"comparator offset {offset:g} mV, past the {side} bound of the search")
    with pytest.raises(sim.SimError, match="figure offset_mv was not printed"):
        run(chosen, [comparator(tmp_path, offset)], tmp_path / "run")
    text = log_of(tmp_path / "run")
    assert f"the search has no {side} bound" in text
    assert len(STEP.findall(text)) == 2, "the search went on past a failed bound"


def test_outputs_that_do_not_rest_low_fail(chosen, tmp_path):
    print("comparator with both outputs high while SAE is low")
    with pytest.raises(sim.SimError, match="figure offset_mv was not printed"):
        run(chosen, [comparator(tmp_path, 20, rest=1)], tmp_path / "run")
    assert "the search has no lower bound" in log_of(tmp_path / "run")


def test_garbled_netlist_fails(chosen, tmp_path):
    print(f"running on {GARBLED.name}")
    with pytest.raises(sim.SimError, match="ngspice"):
        run(chosen, [GARBLED], tmp_path / "run")


def test_missing_netlist_fails(chosen, tmp_path):
    print("running on a netlist that is missing")
    with pytest.raises(sim.SimError, match="is missing"):
        run(chosen, [tmp_path / "sense_missing.spice"], tmp_path / "run")


# Real amplifier

@pytest.fixture(scope="module")
def nominal(chosen, netlists, tmp_path_factory):
    figures = run(chosen, [netlists["sense"]], tmp_path_factory.mktemp("nominal") / "run")
    print(f"nominal amplifier: offset {figures['offset_mv']:.4f} mV")
    return figures["offset_mv"]


def test_nominal_amplifier_is_balanced(nominal):
    assert abs(nominal) <= RESOLUTION / 2 + PRINTED


@pytest.mark.parametrize("millivolts", [20, -35])
def test_gate_shift_moves_the_offset(chosen, nominal, tmp_path, millivolts):
    # Lowering the gate of NIA by X needs BL X higher, so the offset moves by exactly X
    figures = run(chosen, [shifted_sense(chosen, tmp_path, millivolts)], tmp_path / "run")
    print(f"gate of NIA {millivolts:+g} mV below BL: offset {figures['offset_mv']:.4f} mV, "
          f"expected {nominal + millivolts:.4f} mV")
    assert abs(figures["offset_mv"] - (nominal + millivolts)) <= REAL


def test_mirrored_amplifier_negates_the_offset(chosen, netlists, tmp_path):
    # A run keeps the draw order of the devices, so the mirror holds the same mismatch on the other side
    mirror = mirrored_sense(chosen, tmp_path)
    for seed in (1, 5):
        plain = run(chosen, [netlists["sense"]], tmp_path / f"plain{seed}", seed=seed, mismatch=True)
        swapped = run(chosen, [mirror], tmp_path / f"mirror{seed}", seed=seed, mismatch=True)
        print(f"seed {seed}: offset {plain['offset_mv']:.4f} mV, mirrored {swapped['offset_mv']:.4f} mV")
        assert abs(plain["offset_mv"]) > 10 * RESOLUTION
        assert abs(plain["offset_mv"] + swapped["offset_mv"]) <= RESOLUTION + PRINTED


# Leaf against the amplifier in the column

def test_column_spread_matches_the_leaf(chosen, netlists, tmp_path):
    cells = {"leaf": [netlists["sense"]], "column": [column_sense(chosen, tmp_path)]}
    spreads = {}
    for name, netlist_files in cells.items():
        print(f"running {SAMPLES} mismatch samples of {BENCH.name} on the {name} at tt")
        jobs = [sim.bench_job(chosen, BENCH, netlist_files, "tt", tmp_path / f"{name}{seed}", seed=seed,
                              mismatch=True, figures=FIGURES) for seed in range(1, SAMPLES + 1)]
        offsets = [figures["offset_mv"] for figures in sim.run_all(jobs, workers=2)]
        spreads[name] = statistics.stdev(offsets)
        print(f"{name}: sigma {spreads[name]:.1f} mV, mean {statistics.fmean(offsets):+.1f} mV, "
              f"from {min(offsets):.1f} to {max(offsets):.1f} mV")
    ratio = spreads["column"] / spreads["leaf"]
    print(f"column sigma over leaf sigma: {ratio:.3f}, allowed {1 / SPREAD:.3f} to {SPREAD:.3f}")
    assert 1 / SPREAD <= ratio <= SPREAD


# Pelgrom estimate

def hand_estimate(constant):
    # The kit scales the nfet_01v8 threshold draw by its own geometry factor, then by 1 / sqrt(W L)
    size = design.load("sky130").block("sense")["input"]
    w, l = size.w, size.l
    factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return math.sqrt(2) * constant * factor / math.sqrt(w * l)


def estimate(*arguments):
    print(f"running {SCRIPT.name} {' '.join(map(str, arguments))}")
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    found = re.findall(r"^offset_sigma_mv = (\S+)$", done.stdout, re.M)
    return done.returncode, float(found[0]) if len(found) == 1 else None, done.stderr


def kit_copy(folder, global_edit=None, fet_edit=None, library_edit=None):
    # Lay out a copy of the kit's model files, with one file's text edited
    library = design.load("sky130").kit.model_library()
    copy = Path(folder) / "combined"
    (copy / "continuous").mkdir(parents=True)
    for relative, edit in (("sky130.lib.spice", library_edit), ("continuous/models_global.spice", global_edit),
                           ("continuous/models_fet.spice", fet_edit)):
        source, target = library.parent / relative, copy / relative
        if edit is None:
            shutil.copyfile(source, target)
        elif edit != "missing":
            old, new = edit
            text = source.read_text(errors="replace")
            assert old in text, f"{relative} does not hold {old!r}"
            target.write_text(text.replace(old, new))
    return copy / "sky130.lib.spice"


NFET_CONSTANT = "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03"
NFET_DRAW = ("+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*"
             "MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}")


def test_estimate_matches_the_hand_calculation():
    code, value, _ = estimate()
    expected = hand_estimate(3.356)
    print(f"script {value} mV, hand calculation {expected:.4f} mV")
    assert code == 0 and value == pytest.approx(expected, abs=1e-3)


def test_estimate_follows_the_matching_constant(tmp_path):
    library = kit_copy(tmp_path, global_edit=(NFET_CONSTANT, NFET_CONSTANT.replace("3.356e-03", "6.712e-03")))
    code, value, _ = estimate("--library", library)
    print(f"doubled constant: script {value} mV, hand calculation {hand_estimate(6.712):.4f} mV")
    assert code == 0 and value == pytest.approx(hand_estimate(6.712), abs=1e-3)


@pytest.mark.parametrize("edits, message", [
    ({"global_edit": "missing"}, "models_global.spice is missing"),
    ({"fet_edit": (NFET_DRAW, NFET_DRAW.replace("*AGAUSS(0,1.0,1)", ""))}, "draws no mismatch"),
    ({"fet_edit": (NFET_DRAW, NFET_DRAW.replace("/sqrt(l*w*mult)", "/sqrt(l*w*mult)]@"))}, "cannot read"),
    ({"global_edit": (NFET_CONSTANT, "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {zz}")}, "parameter zz is not defined"),
    ({"library_edit": (".lib tt_mm\n", ".lib tt_other\n")}, "no section tt_mm"),
])
def test_estimate_from_broken_files_fails(tmp_path, edits, message):
    code, value, error = estimate("--library", kit_copy(tmp_path, **edits))
    assert code != 0 and value is None and message in error
