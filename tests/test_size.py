"""Cell sizer"""

import math
import shutil
import statistics
import time
from pathlib import Path

import pytest

from isobit import design, kits, sim, size

CASES = Path(__file__).resolve().parent / "cases"
LIMIT = 0.27
DEVIATION = 0.010

# Criteria and points of the fake runs
CRITERIA = (size.Criterion("write", "write_margin", "margin_v", LIMIT, False),
            size.Criterion("read", "read_margin", "read_margin_v", 0.0, True))
POINTS = {"tt": sim.Corner("tt", "tt", 1.8, 27.0), "ss_low_hot": sim.Corner("ss_low_hot", "ss", 1.62, 125.0)}
WORST = "ss_low_hot"

# Worst nominal margins well clear of six deviations
GOOD = {"write": LIMIT + 0.15, "read": 0.20}


# Fake runs

def cell(p, n, a, area, lengths=(150, 150, 150)):
    return size.Candidate(((p, lengths[0]), (n, lengths[1]), (a, lengths[2])), area)


def alternate(seed, deviation=DEVIATION):
    return deviation if seed % 2 else -deviation


def spread(seeds, deviation=DEVIATION):
    return statistics.stdev([alternate(seed, deviation) for seed in seeds])


def nominal_at(distance, floor, seeds=size.SEARCH_SEEDS, deviation=DEVIATION):
    """Worst nominal that sits the given deviations above the floor on the alternating samples"""
    return floor + distance * spread(seeds, deviation) * size.upper_factor(len(seeds))


class Fake:
    """Runner over a figure function, which logs every request"""

    def __init__(self, figure):
        self.figure = figure
        self.requests = []

    def __call__(self, requests):
        self.requests += requests
        results = []
        for candidate, criterion, point, seed in requests:
            value = self.figure(candidate, criterion.name, point.name, seed)
            results.append(value if isinstance(value, str) else {criterion.figure: value})
        return results

    def asked(self, candidate):
        return [request for request in self.requests if request[0] == candidate]


def table(margins, sample=None):
    """Fake runner from {candidate: {criterion: worst nominal}}, with the other point 0.1 V higher"""
    def figure(candidate, criterion, point, seed):
        worst = margins[candidate].get(criterion, GOOD[criterion])
        if seed is None:
            return worst if point == WORST else worst + 0.1
        assert point == WORST, f"seed {seed} of {criterion} was run at {point}, not the worst point"
        if sample is not None:
            return sample(candidate, criterion, seed, worst)
        return worst + alternate(seed)
    return Fake(figure)


def search(run, bound=2000):
    lines = []
    found = size.Search(CRITERIA, POINTS, run, bound, lines.append)
    found.lines = lines
    return found


def walk(candidates, run, bound=2000):
    found = search(run, bound)
    chosen = found.walk(candidates)
    for line in found.lines:
        print(line)
    return found, chosen


# Statistics

def test_upper_factor_matches_the_table():
    print(f"upper_factor(40) = {size.upper_factor(40):.4f}, table {math.sqrt(39 / 25.695):.4f}")
    print(f"upper_factor(300) = {size.upper_factor(300):.4f}, table {math.sqrt(299 / 259.96):.4f}")
    assert size.upper_factor(40) == pytest.approx(1.2320, abs=0.001)
    assert size.upper_factor(40) == pytest.approx(math.sqrt(39 / 25.695), abs=0.001)
    assert size.upper_factor(300) == pytest.approx(math.sqrt(299 / 259.96), abs=0.002)


def test_deviations_above_by_hand():
    # Take 40 samples of 0.42 +- 0.01 V against a floor of 0.27 V
    values = [0.42 + alternate(seed) for seed in range(1, 41)]

    # Sum of squares 40 x 1e-4, over 39, root 0.0101274 V; bound 0.0101274 x 1.2320 = 0.0124770 V
    deviation = math.sqrt(40 * 0.01 ** 2 / 39)
    distance = (0.42 - 0.27) / (deviation * 1.2320)
    found = size.deviations_above(0.42, 0.27, values)
    print(f"deviation {found[0]:.7f} V (hand {deviation:.7f}), distance {found[1]:.4f} (hand {distance:.4f})")
    assert found[0] == pytest.approx(0.0101274, abs=1e-7)
    assert found[1] == pytest.approx(12.022, rel=1e-3)
    assert found[1] == pytest.approx(distance, rel=1e-3)


@pytest.mark.parametrize("values", [[0.4, math.nan, 0.41], [0.4, "0.41", 0.42], [0.4, math.inf, 0.41], [0.4], [],
                                    [0.4, 0.4, 0.4]], ids=["nan", "text", "inf", "one", "none", "no_spread"])
def test_deviations_above_refuses_garbled_samples(values):
    print(f"checking that samples {values!r} are refused")
    with pytest.raises(size.SizeError) as error:
        size.deviations_above(0.42, 0.27, values)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("count", [1, 0, 40.0, "40", None])
def test_upper_factor_refuses_garbled_counts(count):
    print(f"checking that a count of {count!r} is refused")
    with pytest.raises(size.SizeError, match="two samples or more"):
        size.upper_factor(count)


@pytest.mark.parametrize("nominal, floor", [(math.nan, 0.27), (0.42, math.nan)], ids=["nominal", "floor"])
def test_deviations_above_refuses_a_nan_nominal(nominal, floor):
    print(f"checking that a nominal of {nominal} over a floor of {floor} is refused")
    with pytest.raises(size.SizeError):
        size.deviations_above(nominal, floor, [0.41, 0.42, 0.43])


# Choice of the least area

@pytest.mark.parametrize("areas", [(20.0, 22.0, 24.0), (24.7422, 24.7422, 24.7422)], ids=["unequal", "equal"])
def test_least_area_choice_ignores_input_order(areas):
    # Take a failing candidate first, then two that pass
    failing = cell(420, 840, 420, areas[0])
    narrower = cell(420, 840, 500, areas[1])
    wider = cell(420, 840, 550, areas[2])
    margins = {failing: {"write": LIMIT - 0.05}, narrower: {}, wider: {}}

    # Walk the candidates in both orders
    chosen = []
    for order in ([failing, narrower, wider], [wider, narrower, failing]):
        print(f"walking {', '.join(candidate.text() for candidate in order)}")
        run = table(margins)
        found, record = walk(order, run)
        assert record is not None and record.chosen
        assert not run.asked(wider), "the walk went past the chosen candidate"
        assert found.records[0].candidate == failing and found.records[0].failed == "write"
        chosen.append(record)

    # Compare the two choices
    first, second = chosen
    assert first.candidate == second.candidate == narrower
    assert (first.number, first.nominal, first.worst, first.deviation, first.distance, first.confirmed) == \
        (second.number, second.nominal, second.worst, second.deviation, second.distance, second.confirmed)
    assert first.worst == {"write": (WORST, GOOD["write"]), "read": (WORST, GOOD["read"])}


# Limits of each criterion

def upward(candidate, criterion, seed, worst):
    return worst + DEVIATION * (seed % 2)


def write_low(candidate, criterion, seed, worst):
    return LIMIT - 1e-6 if criterion == "write" and seed == 17 else worst + alternate(seed)


def read_zero(candidate, criterion, seed, worst):
    return 0.0 if criterion == "read" and seed == 17 else worst + alternate(seed)


def sampled_case(name):
    """(margins of the candidate, sample function or None, whether it must be chosen, verdict word)"""
    cases = {
        "write_5.99": ({"write": nominal_at(5.99, LIMIT)}, None, False, "5.99 deviations"),
        "write_6.01": ({"write": nominal_at(6.01, LIMIT)}, None, True, "chosen"),
        "read_5.99": ({"read": nominal_at(5.99, 0.0)}, None, False, "5.99 deviations"),
        "read_6.01": ({"read": nominal_at(6.01, 0.0)}, None, True, "chosen"),
        "read_below_zero": ({"read": -1e-6}, None, False, "misses 0 V"),
        "read_zero": ({"read": 0.0}, None, False, "misses 0 V"),
        "write_under_limit": ({"write": LIMIT - 1e-6}, None, False, f"misses {LIMIT:g} V"),
        "write_at_limit": ({"write": LIMIT}, upward, False, "0.00 deviations"),
        "write_sample_under_limit": ({}, write_low, False, f"sample 17 at {WORST} misses {LIMIT:g} V"),
        "read_sample_zero": ({}, read_zero, False, f"sample 17 at {WORST} misses 0 V"),
    }
    return cases[name]


@pytest.mark.parametrize("name", ["write_5.99", "write_6.01", "read_5.99", "read_6.01", "read_below_zero",
                                  "read_zero", "write_under_limit", "write_at_limit", "write_sample_under_limit",
                                  "read_sample_zero"])
def test_candidate_just_past_a_criterion(name):
    margins, sample, passes, word = sampled_case(name)
    candidate = cell(420, 840, 550, 24.0)
    run = table({candidate: margins}, sample)
    print(f"case {name}: worst nominal margins {margins or 'good'}")
    found, chosen = walk([candidate], run)
    record = found.records[0]
    print(f"verdict: {record.verdict}")
    assert (chosen is record) == passes
    assert record.chosen == passes and record.feasible == passes
    assert word in record.verdict

    # Check that a nominal at the floor of a non-strict criterion went on to its samples
    if name == "write_at_limit":
        assert record.failed == "write"
        assert any(seed is not None for _, _, _, seed in run.requests)


# Confirmation

def test_confirmation_failure_moves_on():
    first = cell(420, 840, 500, 20.0)
    second = cell(420, 840, 550, 22.0)
    third = cell(420, 840, 600, 24.0)

    # Widen the write spread of the first candidate on the fresh seeds only
    def sample(candidate, criterion, seed, worst):
        wide = candidate == first and criterion == "write" and seed > max(size.SEARCH_SEEDS)
        return worst + alternate(seed, 3 * DEVIATION if wide else DEVIATION)

    run = table({first: {}, second: {}, third: {}}, sample)
    found, chosen = walk([third, second, first], run)
    dropped = found.records[0]
    print(f"first: {dropped.verdict}")
    print(f"second: {chosen.verdict if chosen else None}")
    assert dropped.candidate == first and dropped.feasible and not dropped.chosen
    assert dropped.verdict.startswith("failed its confirmation") and dropped.failed == "write"
    assert dropped.distance["write"] >= size.SIGMAS > dropped.confirmed["write"][1]

    # Check the second candidate's own confirmation on every fresh seed
    assert chosen is found.records[1] and chosen.candidate == second and chosen.chosen
    assert found.best is chosen
    for criterion in CRITERIA:
        seeds = [seed for _, asked, _, seed in run.asked(second) if asked == criterion and seed is not None]
        assert seeds == list(size.SEARCH_SEEDS) + list(size.CONFIRMATION_SEEDS)
        assert chosen.confirmed[criterion.name][1] >= size.SIGMAS
    assert not run.asked(third)


# Runs without a figure

@pytest.mark.parametrize("stage", ["nominal", "sample", "confirmation"])
def test_unmeasured_run(stage):
    broken = cell(420, 840, 500, 20.0)
    narrower = cell(420, 840, 450, 22.0)
    reason = "ngspice error (Timestep too small); see run.log"

    # Give no figure for one write run of the broken candidate
    seed = {"nominal": None, "sample": 7, "confirmation": size.CONFIRMATION_SEEDS[5]}[stage]

    def figure(candidate, criterion, point, asked):
        if candidate == broken and criterion == "write" and asked == seed and point == WORST:
            return reason
        worst = GOOD[criterion]
        if asked is None:
            return worst if point == WORST else worst + 0.1
        return worst + alternate(asked)

    run = Fake(figure)
    print(f"walking with a run of no figure at the {stage} stage")
    found, chosen = walk([broken, narrower], run)
    record = found.records[0]
    print(f"verdict: {record.verdict}")
    assert record.candidate == broken and record.failed == "write"
    assert "unmeasured" in record.verdict and reason in record.verdict
    assert not record.chosen and record.feasible == (stage == "confirmation")
    assert record.verdict.startswith("failed its confirmation") == (stage == "confirmation")
    if stage == "nominal":
        assert WORST not in record.nominal.get("write", {}) and "write" not in record.worst

    # Check that no dominance follows and that the narrower access candidate is judged and chosen
    assert found.failures["write"] == [] and found.skipped == []
    assert chosen is not None and chosen.candidate == narrower


def test_nan_figure_is_unmeasured():
    broken = cell(420, 840, 500, 20.0)
    narrower = cell(420, 840, 450, 22.0)
    run = table({broken: {"write": math.nan}, narrower: {}})
    found, chosen = walk([broken, narrower], run)
    print(f"verdict: {found.records[0].verdict}")
    assert "unmeasured" in found.records[0].verdict
    assert found.skipped == [] and chosen is not None and chosen.candidate == narrower


# Dominance

def test_dominated_candidates_are_skipped():
    failing = cell(420, 840, 500, 20.0)
    narrower_access = cell(420, 840, 450, 21.0)
    wider_pull_up = cell(470, 840, 500, 21.5)
    wider_access = cell(420, 840, 550, 21.8)
    wider_still = cell(420, 840, 600, 21.9)
    longer_access = cell(420, 840, 450, 22.0, (150, 150, 200))

    # Fail the write of the first and the read of the wider access candidate
    margins = {failing: {"write": LIMIT - 0.01}, narrower_access: {}, wider_pull_up: {},
               wider_access: {"read": -0.01}, wider_still: {}, longer_access: {}}
    run = table(margins)
    found, chosen = walk(list(margins), run)
    for candidate, criterion, known in found.skipped:
        print(f"skipped {candidate.text()} on {criterion}, as no better than {known.text()}")
    assert found.skipped == [(narrower_access, "write", failing), (wider_pull_up, "write", failing),
                             (wider_still, "read", wider_access)]
    for candidate in (narrower_access, wider_pull_up, wider_still):
        assert not run.asked(candidate)

    # Check that a candidate with another access length is judged
    assert [record.candidate for record in found.records] == [failing, wider_access, longer_access]
    assert chosen is not None and chosen.candidate == longer_access


# Bound on runs

@pytest.mark.parametrize("bound", [0, -5, 2.5, "100", None])
def test_garbled_bound_is_refused(bound):
    print(f"checking that a bound of {bound!r} is refused")
    with pytest.raises(size.SizeError, match="whole number from 1"):
        size.Search(CRITERIA, POINTS, table({}), bound, print)


def test_boolean_bound_is_refused():
    with pytest.raises(size.SizeError, match="whole number from 1"):
        size.Search(CRITERIA, POINTS, table({}), True, print)


def full_runs():
    samples = len(size.SEARCH_SEEDS) + len(size.CONFIRMATION_SEEDS)
    return len(CRITERIA) * (len(POINTS) + samples)


@pytest.mark.parametrize("short, stop", [(1, 384), (301, 84), (601, 54)],
                         ids=["read_confirmation", "write_confirmation", "read_samples"])
def test_bound_stops_the_search(short, stop):
    candidate = cell(420, 840, 550, 24.0)
    bound = full_runs() - short
    run = table({candidate: {}})
    print(f"walking one passing candidate of {full_runs()} runs with a bound of {bound}")
    found, chosen = walk([candidate], run, bound)
    assert chosen is None and not any(record.chosen for record in found.records)
    assert found.stopped == f"the bound of {bound} runs was reached after {stop}"
    assert found.lines[-1] == f"stopped: {found.stopped}"

    # Check that no batch was cut short or run past the bound
    assert len(run.requests) == found.runs == stop


def test_bound_of_every_run_suffices():
    candidate = cell(420, 840, 550, 24.0)
    run = table({candidate: {}})
    found, chosen = walk([candidate], run, full_runs())
    assert chosen is not None and found.runs == full_runs() and found.stopped == ""


def test_bound_in_the_nominal_runs():
    candidate = cell(420, 840, 550, 24.0)
    run = table({candidate: {}})
    # The first candidate runs every nominal of both criteria in one batch, which passes the bound
    bound = len(CRITERIA) * len(POINTS) - 1
    found, chosen = walk([candidate], run, bound)
    assert chosen is None and found.runs == 0
    assert [record.verdict for record in found.records] == ["cut short by the bound (not judged)"]
    assert found.stopped == f"the bound of {bound} runs was reached after 0"


def test_runner_stop_iteration_is_not_a_bound():
    candidate = cell(420, 840, 550, 24.0)
    seeds = iter(())

    def run(requests):
        return [next(seeds) for _ in requests]

    found = search(run)
    with pytest.raises(StopIteration):
        found.walk([candidate])
    print(f"stopped: {found.stopped!r}")


# Progress

def test_progress_lines():
    failing = cell(420, 840, 420, 20.0)
    passing = cell(420, 840, 550, 22.0)
    run = table({failing: {"write": LIMIT - 0.05}, passing: {}})
    found, chosen = walk([failing, passing], run, 2000)
    lines = found.lines
    assert len(lines) == 3
    assert lines[0] == (f"runs {len(CRITERIA) * len(POINTS)} of 2000: candidate 1 (P 0.42/0.15, N 0.84/0.15, A 0.42/0.15, "
                        f"20.000 um2) write margin {LIMIT - 0.05:.4g} V at {WORST} misses {LIMIT:g} V; "
                        "best so far none")
    sampled = 2 * len(CRITERIA) * len(POINTS) + len(CRITERIA) * len(size.SEARCH_SEEDS)
    assert lines[1].startswith(f"runs {sampled} of 2000: candidate 2 (P 0.42/0.15, N 0.84/0.15, A 0.55/0.15, "
                               "22.000 um2) meets every criterion")
    assert lines[1].endswith("best so far candidate 2 (22.000 um2)")
    assert lines[2].startswith(f"runs {found.runs} of 2000: candidate 2 ")
    assert "chosen" in lines[2] and lines[2].endswith("best so far candidate 2 (22.000 um2)")


def test_last_worst_points_run_first():
    first = cell(420, 840, 420, 20.0)
    second = cell(420, 840, 470, 21.0)
    passing = cell(420, 840, 550, 22.0)
    run = table({first: {"write": LIMIT - 0.05}, second: {"write": LIMIT - 0.01}, passing: {}})
    found, chosen = walk([first, second, passing], run)

    # Check that the second candidate fails on the worst points of the first alone
    asked = [(candidate, criterion.name, point.name) for candidate, criterion, point, seed in run.requests
             if candidate == second]
    print(f"runs of the second candidate: {asked}")
    assert sorted(asked) == sorted((second, criterion.name, WORST) for criterion in CRITERIA)
    assert found.records[1].verdict.endswith(f"(1 of {len(POINTS)} points run)")
    assert chosen.candidate == passing and set(chosen.nominal["write"]) == set(POINTS)


@pytest.mark.parametrize("spread, runs", [(0.040, 10), (0.010, 40)], ids=["wide", "narrow"])
def test_screen_of_ten_samples(spread, runs):
    # With a write margin 0.15 V above the limit, a spread of 40 mV is under six deviations even at
    # the lower bound of ten samples' deviation, and one of 10 mV passes
    candidate = cell(420, 840, 550, 24.0)
    run = table({candidate: {}}, lambda candidate, criterion, seed, worst: worst + alternate(seed, spread))
    found, chosen = walk([candidate], run)
    write = [seed for _, criterion, _, seed in run.requests if criterion.name == "write" and seed in size.SEARCH_SEEDS]
    print(f"spread {spread * 1000:g} mV: {len(write)} write samples, verdict {found.records[0].verdict}")
    assert len(write) == runs
    assert (chosen is None) == (runs == size.SCREEN)
    if chosen is None:
        assert f"lower bound of the deviation of {size.SCREEN} samples" in found.records[0].verdict


# Least deviation seen

@pytest.mark.parametrize("share, sampled", [(0.98, False), (1.02, True)], ids=["under", "over"])
def test_estimate_rules_out_without_samples(share, sampled):
    first = cell(420, 840, 500, 20.0)
    second = cell(420, 840, 550, 22.0)

    # Sample the first write, then fail the first read on its samples
    least = spread(size.SEARCH_SEEDS)
    nominal = LIMIT + share * size.ESTIMATE_SHARE * size.SIGMAS * least * size.upper_factor(size.SAMPLES)
    run = table({first: {"read": nominal_at(5.99, 0.0)}, second: {"write": nominal}})
    print(f"second write margin {nominal:.4f} V, {share:g} of the estimate's share above {LIMIT:g} V")
    found, chosen = walk([first, second], run)
    record = found.records[1]
    assert found.records[0].failed == "read" and found.least_deviation["write"] == pytest.approx(least)

    # Check whether the second was sampled
    assert record.candidate == second and record.failed == "write" and chosen is None
    assert any(seed is not None for _, _, _, seed in run.asked(second)) == sampled
    assert ("so it was not sampled" in record.verdict) != sampled


# Input files

@pytest.mark.parametrize("name, error, word", [
    ("size_limits_no_write.toml", size.SizeError, "0 rows judge write_margin.margin_v"),
    ("size_limits_two_write.toml", size.SizeError, "2 rows judge write_margin.margin_v"),
    ("size_limits_text_min.toml", size.SizeError, "no numeric min"),
    ("size_limits_garbled.toml", sim.SimError, "size_limits_garbled.toml"),
    ("size_limits_missing.toml", sim.SimError, "missing"),
])
def test_write_limit_refused(name, error, word):
    print(f"checking that {name} is refused")
    assert (CASES / name).is_file() != (name == "size_limits_missing.toml"), f"case file {name}"
    with pytest.raises(error) as refused:
        size.write_limit("sky130", CASES / name)
    print(f"refused: {refused.value}")
    assert word in str(refused.value)


def test_write_limit_of_the_nominal_row():
    print("checking that the nominal row gives the limit, not the sampled row")
    assert size.write_limit("sky130", CASES / "size_limits_good.toml") == 0.27
    write, read = size.criteria("sky130", CASES / "size_limits_good.toml")
    assert (write.figure, write.floor, write.strict) == ("margin_v", 0.27, False)
    assert (read.figure, read.floor, read.strict) == ("read_margin_v", 0.0, True)


def test_write_limit_of_an_unknown_kit():
    print("checking that kit nokit is refused")
    with pytest.raises(sim.SimError, match="nokit"):
        size.write_limit("nokit", CASES / "size_limits_good.toml")


def chosen_record(p=420, n=840, a=550):
    return size.Record(1, cell(p, n, a, 24.7422))


def test_write_design_refuses_another_table(tmp_path):
    file = tmp_path / "sky130.toml"
    shutil.copy(CASES / "size_design_other_table.toml", file)
    before = file.read_text()
    print(f"checking that {file.name} with a [notes] table is refused")
    with pytest.raises(size.SizeError, match="notes besides the sizes of the block"):
        size.write_design("sky130", chosen_record(), "isobit size --kit sky130 --runs 1600", file)
    assert file.read_text() == before


@pytest.mark.parametrize("existing", [None, "design_limits.toml"], ids=["new", "rewritten"])
def test_write_design_reads_back(tmp_path, existing):
    file = tmp_path / "sky130.toml"
    if existing:
        shutil.copy(CASES / existing, file)
    record = chosen_record(420, 790, 500)
    written = size.write_design("sky130", record, "isobit size --kit sky130 --runs 1600", file)
    print(file.read_text())
    assert written == file
    assert file.read_text().splitlines()[0].startswith("# Written by `isobit size")
    loaded = design.load("sky130", file)
    assert loaded.cell == {kind: record.candidate.size(kind) for kind in size.DEVICES}


def test_write_design_keeps_the_periphery_tables(tmp_path):
    file = tmp_path / "sky130.toml"
    shutil.copy(CASES / "design_periphery.toml", file)
    before = design.load("sky130", file)
    print(f"checking that rewriting {file.name} keeps its stack and precharge tables")
    size.write_design("sky130", chosen_record(420, 790, 500), "isobit size --kit sky130 --runs 1600", file)
    after = design.load("sky130", file)
    assert after.periphery == before.periphery
    assert "# Stack sizes for the rewrite test\n[stack]" in file.read_text()
    assert after.cell["N"] == design.Size(0.79, 0.15)


def test_write_design_keeps_the_old_file_on_refusal(tmp_path):
    file = tmp_path / "sky130.toml"
    shutil.copy(CASES / "design_limits.toml", file)
    before = file.read_text()
    with pytest.raises(size.SizeError, match="grid"):
        size.write_design("sky130", chosen_record(a=552), "isobit size --kit sky130 --runs 1600", file)
    assert file.read_text() == before


# One real search

def test_real_search_at_tt(tmp_path, monkeypatch):
    # Lower the sample counts to 8 search and 12 confirmation seeds, so that this test runs in CI time
    monkeypatch.setattr(size, "SEARCH_SEEDS", tuple(range(1, 9)))
    monkeypatch.setattr(size, "CONFIRMATION_SEEDS", tuple(range(41, 53)))
    print(f"sample counts lowered for this test: {len(size.SEARCH_SEEDS)} search seeds, "
          f"{len(size.CONFIRMATION_SEEDS)} confirmation seeds")
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # Take two sky130 candidates that differ in the access width alone
    kit = kits.load("sky130")
    sizes = ((420, 150), (470, 150), (520, 150))
    narrower = (sizes[0], sizes[1], (470, 150))
    candidates = [size.Candidate(each, size.plan_area(kit, each)) for each in (sizes, narrower)]
    for candidate in candidates:
        print(f"candidate {candidate.text()}, {candidate.area:.4f} um2")
    assert candidates[1].area < candidates[0].area

    # Search at tt on two workers
    points = {"tt": sim.corners("sky130")["tt"]}
    runner = size.Runner("sky130", tmp_path, workers=2)
    start = time.monotonic()
    try:
        found = size.Search(size.criteria("sky130"), points, runner, 200, print)
        chosen = found.walk(candidates)
    finally:
        runner.close()
    print(f"{found.runs} runs in {time.monotonic() - start:.1f} s")

    # Check the choice and its figures
    assert chosen is not None, f"no candidate chosen: {[record.verdict for record in found.records]}"
    assert [record.candidate for record in found.records][:1] == [candidates[1]]
    passed = [record for record in found.records if record.feasible]
    assert chosen is passed[0] and chosen.chosen
    if chosen.candidate != candidates[1]:
        print(f"the narrower access device failed: {found.records[0].verdict}")
        assert not found.records[0].feasible and found.records[0].failed
    for criterion in found.criteria:
        figures = [*chosen.nominal[criterion.name].values(), chosen.deviation[criterion.name],
                   chosen.distance[criterion.name], *chosen.confirmed[criterion.name]]
        print(f"{criterion.name}: nominal {chosen.worst[criterion.name][1]:.4f} V, deviation "
              f"{chosen.deviation[criterion.name] * 1000:.2f} mV, distance {chosen.distance[criterion.name]:.2f}, "
              f"confirmed {chosen.confirmed[criterion.name][1]:.2f}")
        assert all(math.isfinite(figure) for figure in figures)
        assert chosen.distance[criterion.name] >= size.SIGMAS and chosen.confirmed[criterion.name][1] >= size.SIGMAS
    # The chosen candidate ran its nominals, samples and confirmation, and a candidate before it no more
    own = len(found.criteria) * (1 + len(size.SEARCH_SEEDS) + len(size.CONFIRMATION_SEEDS))
    assert own <= found.runs <= own * len(found.records)


def test_kits_give_a_default_bound():
    for name in kits.NAMES:
        runs = kits.load(name).SIZER_RUNS
        print(f"{name}: default bound of {runs} runs")
        assert isinstance(runs, int) and runs > 2 * (size.SAMPLES + size.CONFIRMATION)
