"""Cell sizer"""

import concurrent.futures
import dataclasses
import itertools
import math
import os
import statistics
import subprocess
import tomllib
from pathlib import Path

from isobit import design, kits, layout, netlist, sim

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("P", "N", "A")
SIGMAS = 6.0
CONFIDENCE = 0.95
SAMPLES = 40
CONFIRMATION = 300
STEP = 0.05
WIDTH_STEPS = 12
LENGTH_STEPS = 3

# Mismatch seeds: the search uses those of the sign-off rows, the confirmation fresh ones
SEARCH_SEEDS = tuple(range(1, SAMPLES + 1))
CONFIRMATION_SEEDS = tuple(range(SAMPLES + 1, SAMPLES + CONFIRMATION + 1))

# The search stops sampling a candidate after this many samples when even the
# lower confidence bound of their deviation leaves it under six deviations
SCREEN = 10

# A candidate is not sampled while its nominal margin lies below this share of
# six deviations, taking the least deviation sampled so far for the criterion.
# The chosen candidate is always sampled and confirmed in full.
ESTIMATE_SHARE = 0.75

# Width of each device that helps a criterion: 1 wider, -1 narrower. Lengths
# get no direction, because the short-channel and halo effects of both kits
# make a longer access or pull-down device stronger at some lengths.
HELPS = {
    "write": {"A": 1, "P": -1, "N": -1},
    "read": {"A": -1, "P": 1, "N": 1},
}


class SizeError(RuntimeError):
    pass


class Bound(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Criterion:
    name: str
    bench: str
    figure: str
    floor: float
    strict: bool    # the nominal must exceed the floor, not only reach it

    def meets(self, value):
        return value > self.floor if self.strict else value >= self.floor


@dataclasses.dataclass(frozen=True)
class Candidate:
    sizes: tuple    # ((w, l) of P, N and A), in nm
    area: float     # drawn area of dice_cell in um2

    def size(self, kind):
        w, l = self.sizes[DEVICES.index(kind)]
        return design.Size(w / 1000, l / 1000)

    def text(self):
        return ", ".join(f"{kind} {self.size(kind).w:g}/{self.size(kind).l:g}" for kind in DEVICES)


@dataclasses.dataclass
class Record:
    number: int
    candidate: Candidate
    nominal: dict = dataclasses.field(default_factory=dict)    # criterion: {point: value}
    worst: dict = dataclasses.field(default_factory=dict)      # criterion: (point, value)
    deviation: dict = dataclasses.field(default_factory=dict)  # criterion: sample deviation of 40
    distance: dict = dataclasses.field(default_factory=dict)   # criterion: deviations above the floor
    confirmed: dict = dataclasses.field(default_factory=dict)  # criterion: (deviation, distance) of 300
    verdict: str = "not judged"
    failed: str = ""          # criterion that failed, if any
    feasible: bool = False    # meets every criterion on 40 samples
    chosen: bool = False


def bound_factor(count, share):
    """Ratio to the sample deviation of the deviation that the truth exceeds with this probability"""
    if not isinstance(count, int) or isinstance(count, bool) or count < 2:
        raise SizeError(f"a deviation needs two samples or more, not {count!r}")

    # Take the quantile of chi-square by the Wilson-Hilferty cube
    freedom = count - 1
    z = statistics.NormalDist().inv_cdf(share)
    quantile = freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3
    return math.sqrt(freedom / quantile)


def upper_factor(count, confidence=CONFIDENCE):
    """Ratio of the one-sided upper confidence bound of a deviation to the sample deviation"""
    return bound_factor(count, 1 - confidence)


def lower_factor(count, confidence=CONFIDENCE):
    """Ratio of the one-sided lower confidence bound of a deviation to the sample deviation"""
    return bound_factor(count, confidence)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def deviations_above(nominal, floor, values):
    """(sample deviation, nominal's distance above the floor in upper-bound deviations)"""
    if not finite(nominal) or not finite(floor):
        raise SizeError(f"nominal {nominal!r} or floor {floor!r} is not a finite number")
    values = list(values)
    for value in values:
        if not finite(value):
            raise SizeError(f"sample value {value!r} is not a finite number")
    deviation = statistics.stdev(values) if len(values) > 1 else math.nan
    bound = deviation * upper_factor(len(values))
    if bound <= 0:
        raise SizeError(f"{len(values)} samples have no spread, so they hold no mismatch")
    return deviation, (nominal - floor) / bound


def write_limit(kit_name, file=None):
    """The write margin limit of the locked specification"""
    table, file = sim.read_limits(kit_name, file)
    found = [row for row in table.get("spec", [])
             if row.get("figure") == "write_margin.margin_v" and "samples" not in row]
    if len(found) != 1:
        raise SizeError(f"{file}: {len(found)} rows judge write_margin.margin_v without samples, not one")
    limit = found[0].get("min")
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or not math.isfinite(limit):
        raise SizeError(f"{file}: the write_margin row has no numeric min, but {limit!r}")
    return float(limit)


def criteria(kit_name, limits=None):
    return (Criterion("write", "write_margin", "margin_v", write_limit(kit_name, limits), False),
            Criterion("read", "read_margin", "read_margin_v", 0.0, True))


def points(kit_name, limits=None):
    """The corners of the table and the kit's lowest points of the crossing studies"""
    table = dict(sim.corners(kit_name, limits))
    kit = kits.load(kit_name)
    for entry in getattr(kit, "CROSSINGS", ()):
        corner = sim.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        if corner.name in table:
            raise SizeError(f"kit {kit_name}: crossing point {corner.name} has the name of another point")
        table[corner.name] = corner
    return table


# Candidates

def grid(kit, step=STEP, width_steps=WIDTH_STEPS, length_steps=LENGTH_STEPS):
    """Every (w, l) in nm from the kit's least sizes, in steps on its grid"""
    for name, count in (("width", width_steps), ("length", length_steps)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise SizeError(f"the {name} steps must be a whole number from 0, not {count!r}")
    units = round(step / kit.GRID)
    if units < 1 or abs(units * kit.GRID - step) > 1e-9:
        raise SizeError(f"step {step:g} um is no multiple of the {kit.GRID:g} um grid of {kit.NAME}")
    widths = [round(kit.W_MIN * 1000) + index * round(step * 1000) for index in range(width_steps + 1)]
    lengths = [round(kit.L_MIN * 1000) + index * round(step * 1000) for index in range(length_steps + 1)]
    return list(itertools.product(widths, lengths))


def plan_area(kit, sizes):
    cell = {kind: design.Size(w / 1000, l / 1000) for kind, (w, l) in zip(DEVICES, sizes)}
    plan = layout.Drawing(design.Design(kit, cell), "dice_cell")
    return round(plan.width * plan.rows.height * layout.DBU ** 2, 6)


def candidates(kit, step=STEP, width_steps=WIDTH_STEPS, length_steps=LENGTH_STEPS):
    """(candidates, count that cannot be drawn), each with the area of the generator's outline"""
    sizes = grid(kit, step, width_steps, length_steps)
    found, refused = [], 0
    for combination in itertools.product(sizes, repeat=3):
        try:
            found.append(Candidate(combination, plan_area(kit, combination)))
        except layout.LayoutError:
            refused += 1
    return found, refused


def drawn_area(kit, candidate, cell="dice_cell"):
    cell_sizes = {kind: candidate.size(kind) for kind in DEVICES}
    drawn = layout.draw(design.Design(kit, cell_sizes), cell)
    box = drawn.top_cell().dbbox()
    return round(box.width() * box.height(), 6)


def dominated(candidate, failures, criterion):
    """The failed candidate that is at least as good for the criterion, if any"""
    helps = HELPS[criterion]
    for failed in failures:
        if any(mine[1] != theirs[1] for mine, theirs in zip(candidate.sizes, failed.sizes)):
            continue
        if all((mine[0] - theirs[0]) * helps[kind] <= 0
               for kind, mine, theirs in zip(DEVICES, candidate.sizes, failed.sizes)):
            return failed
    return None


# Runs

def figure_of(result, criterion):
    """The criterion's figure of a run, or the reason that it has none"""
    if isinstance(result, str):
        return None, result
    value = result.get(criterion.figure) if isinstance(result, dict) else None
    if not finite(value):
        return None, f"the run gave {criterion.figure} = {value!r}, not a finite number"
    return value, ""


def attempt(job):
    """Figures of one run, or the reason it gave none"""
    try:
        return sim.run(job)
    except sim.SimError as error:
        return str(error)


class Runner:
    """Runs bench jobs of candidates on the schematic netlists in a process pool"""

    def __init__(self, kit_name, folder, workers=None):
        self.kit = kits.load(kit_name)
        self.folder = Path(folder)
        if workers is not None and (not isinstance(workers, int) or isinstance(workers, bool) or workers < 1):
            raise SizeError(f"the workers must be a whole number from 1, not {workers!r}")
        self.workers = workers or len(os.sched_getaffinity(0))
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=self.workers)
        self.netlists = {}

    def close(self):
        self.pool.shutdown()

    def cell(self, candidate):
        return design.Design(self.kit, {kind: candidate.size(kind) for kind in DEVICES})

    def __call__(self, requests):
        """Figures (or the reason for none) of each (candidate, criterion, point, seed or None)"""
        jobs = []
        for candidate, criterion, point, seed in requests:
            tag = "_".join(f"{w}x{l}" for w, l in candidate.sizes)
            chosen = self.cell(candidate)
            if candidate not in self.netlists:
                self.netlists[candidate] = netlist.write(chosen, self.folder / tag / "spice", netlist.BIT_CELLS)
            name = point.name + (f"_sample_{seed}" if seed else "")
            jobs.append(sim.bench_job(chosen, ROOT / "benches" / f"{criterion.bench}.sp", self.netlists[candidate],
                                      point, self.folder / tag / criterion.bench / name, seed or 1, bool(seed),
                                      (criterion.figure,)))
        return list(self.pool.map(attempt, jobs))


class Search:
    def __init__(self, criteria, points, run, bound, report=print):
        if not isinstance(bound, int) or isinstance(bound, bool) or bound < 1:
            raise SizeError(f"the bound on runs must be a whole number from 1, not {bound!r}")
        self.criteria = criteria
        self.points = points
        self.run_batch = run
        self.bound = bound
        self.report = report
        self.runs = 0
        self.records = []
        self.skipped = []         # (candidate, criterion, the failed candidate that rules it out)
        self.failures = {criterion.name: [] for criterion in criteria}
        self.least_deviation = {}
        self.worst_points = {}    # criterion: point of the least nominal of the last candidate run at every point
        self.best = None
        self.stopped = ""

    def batch(self, requests):
        if self.runs + len(requests) > self.bound:
            self.stopped = f"the bound of {self.bound} runs was reached after {self.runs}"
            raise Bound
        self.runs += len(requests)
        return self.run_batch(requests)

    def sampled(self, record, criterion, seeds, screen=0):
        """Sample deviation and distance at the criterion's worst point, or the reason for none"""
        point, nominal = record.worst[criterion.name]
        values = []
        for part in ((seeds[:screen], seeds[screen:]) if screen else (seeds,)):
            results = self.batch([(record.candidate, criterion, self.points[point], seed) for seed in part])
            for seed, result in zip(part, results):
                value, reason = figure_of(result, criterion)
                if value is None:
                    return None, f"{criterion.name} margin unmeasured at {point} sample {seed}: {reason}"
                if not criterion.meets(value):
                    return None, (f"{criterion.name} margin {value:.4g} V of sample {seed} at {point} misses "
                                  f"{criterion.floor:g} V")
                values.append(value)

            # Stop when even the lower bound of the first samples' deviation fails the rule
            if screen and len(values) == screen < len(seeds):
                least = statistics.stdev(values) * lower_factor(screen)
                best = (nominal - criterion.floor) / (least * upper_factor(len(seeds)))
                if best < SIGMAS:
                    return None, (f"{criterion.name} margin {nominal:.4g} V at {point} is {best:.2f} deviations above "
                                  f"{criterion.floor:g} V at the lower bound of the deviation of {screen} samples, "
                                  f"under {SIGMAS:g}, so the other {len(seeds) - screen} were not run")
        deviation, distance = deviations_above(nominal, criterion.floor, values)
        return (deviation, distance), ""

    def rule_out(self, record):
        """Fail the record on the nominal figures run so far, if they already decide it"""
        for criterion in self.criteria:
            values = record.nominal[criterion.name]
            record.worst[criterion.name] = min(values.items(), key=lambda item: (item[1], item[0]))
            if len(values) == len(self.points):
                self.worst_points[criterion.name] = record.worst[criterion.name][0]
        for criterion in self.criteria:
            values = record.nominal[criterion.name]
            point, value = record.worst[criterion.name]
            share = "" if len(values) == len(self.points) else f" ({len(values)} of {len(self.points)} points run)"
            if not criterion.meets(value):
                record.verdict = f"{criterion.name} margin {value:.4g} V at {point} misses {criterion.floor:g} V{share}"
                record.failed = criterion.name
                self.failures[criterion.name].append(record.candidate)
                return True
            least = self.least_deviation.get(criterion.name)
            if least is not None:
                estimate = (value - criterion.floor) / (least * upper_factor(len(SEARCH_SEEDS)))
                if estimate < ESTIMATE_SHARE * SIGMAS:
                    record.verdict = (f"{criterion.name} margin {value:.4g} V at {point} is {estimate:.2f} deviations "
                                      f"of {least * 1000:.1f} mV above {criterion.floor:g} V, under "
                                      f"{ESTIMATE_SHARE:g} of {SIGMAS:g}, so it was not sampled{share}")
                    record.failed = criterion.name
                    return True
        return False

    def judge(self, record):
        candidate = record.candidate
        for criterion in self.criteria:
            failed = dominated(candidate, self.failures[criterion.name], criterion.name)
            if failed is not None:
                self.skipped.append((candidate, criterion.name, failed))
                return False

        # Run the nominal figures at the points that were worst last time, then at the rest
        known = dict(self.worst_points)
        for stage in ("worst", "rest"):
            requests = []
            for criterion in self.criteria:
                first = known.get(criterion.name)
                if first is None:
                    names = list(self.points) if stage == "worst" else []
                elif stage == "worst":
                    names = [first]
                else:
                    names = [name for name in self.points if name != first]
                requests += [(candidate, criterion, self.points[name], None) for name in names]
            if not requests:
                continue
            for (_, criterion, point, _), result in zip(requests, self.batch(requests)):
                value, reason = figure_of(result, criterion)
                if value is None:
                    record.verdict = f"{criterion.name} margin unmeasured at {point.name}: {reason}"
                    record.failed = criterion.name
                    return True
                record.nominal.setdefault(criterion.name, {})[point.name] = value
            if self.rule_out(record):
                return True

        # Sample each criterion at its worst point
        for criterion in self.criteria:
            point, value = record.worst[criterion.name]
            figures, reason = self.sampled(record, criterion, SEARCH_SEEDS, SCREEN)
            if figures is None:
                record.verdict = reason
                record.failed = criterion.name
                return True
            record.deviation[criterion.name], record.distance[criterion.name] = figures
            least = self.least_deviation.get(criterion.name, math.inf)
            self.least_deviation[criterion.name] = min(figures[0], least)
            if figures[1] < SIGMAS:
                record.verdict = (f"{criterion.name} margin {value:.4g} V at {point} is {figures[1]:.2f} deviations "
                                  f"above {criterion.floor:g} V, under {SIGMAS:g}")
                record.failed = criterion.name
                return True
        record.feasible = True
        record.verdict = f"meets every criterion on {len(SEARCH_SEEDS)} samples"
        return True

    def confirm(self, record):
        for criterion in self.criteria:
            figures, reason = self.sampled(record, criterion, CONFIRMATION_SEEDS)
            if figures is None:
                record.verdict = f"failed its confirmation: {reason}"
                record.failed = criterion.name
                return False
            record.confirmed[criterion.name] = figures
            if figures[1] < SIGMAS:
                point = record.worst[criterion.name][0]
                record.verdict = (f"failed its confirmation: {criterion.name} margin at {point} is {figures[1]:.2f} "
                                  f"deviations of {len(CONFIRMATION_SEEDS)} samples above {criterion.floor:g} V, "
                                  f"under {SIGMAS:g}")
                record.failed = criterion.name
                return False
        record.chosen = True
        record.verdict = (f"chosen: meets every criterion on {len(SEARCH_SEEDS)} samples and on "
                          f"{len(CONFIRMATION_SEEDS)} more")
        return True

    def progress(self, record):
        best = f"candidate {self.best.number} ({self.best.candidate.area:.3f} um2)" if self.best else "none"
        self.report(f"runs {self.runs} of {self.bound}: candidate {record.number} ({record.candidate.text()}, "
                    f"{record.candidate.area:.3f} um2) {record.verdict}; best so far {best}")

    def walk(self, found):
        """The record of the least-area candidate that meets every criterion and its confirmation, or None"""
        order = sorted(found, key=lambda candidate: (candidate.area, candidate.sizes))
        record = None
        try:
            for candidate in order:
                record = Record(len(self.records) + 1, candidate)
                if not self.judge(record):
                    record = None
                    continue
                self.records.append(record)
                if record.feasible:
                    self.best = record
                    self.progress(record)
                    if self.confirm(record):
                        self.progress(record)
                        return record
                    self.best = None
                self.progress(record)
                record = None
        except Bound:
            # Keep the record that the bound cut short, with its runs
            if record is not None:
                if record not in self.records:
                    self.records.append(record)
                record.feasible = False
                record.verdict = f"cut short by the bound ({record.verdict})"
            self.best = None
            self.report(f"stopped: {self.stopped}")
        return None


# Output

def binding(record, criteria):
    return min(criteria, key=lambda criterion: (record.distance[criterion.name], criterion.name)).name


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizeError(f"cannot read the commit of the run: {error}") from None
    return head + (" with uncommitted changes" if changed else "")


def design_text(kit_name, record, command, kept=""):
    lines = [f"# Written by `{command}`, which rewrites its [cell] table and keeps the others",
             f"# Device sizes of dice8x8 on {kit_name}, in um",
             "[cell]"]
    for kind in DEVICES:
        size = record.candidate.size(kind)
        lines.append(f"{kind} = {{ w = {size.w:.3f}, l = {size.l:.3f} }}")
    return "\n".join(lines) + "\n" + (f"\n{kept.strip()}\n" if kept.strip() else "")


def kept_tables(text):
    """The text of every table of a design file but [cell], with the comments just above each"""
    kept, keep, waiting = [], False, []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            keep = stripped != "[cell]"
            kept += waiting if keep else []
            waiting = []
        elif not keep:
            if stripped.startswith("#"):
                waiting.append(line)
            elif stripped:
                waiting = []
            continue
        if keep:
            kept.append(line)
    return "\n".join(kept)


def write_design(kit_name, record, command, file=None):
    file = Path(file) if file else design.path(kit_name)
    kept = ""
    if file.is_file():
        text = file.read_text()
        try:
            tables = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SizeError(f"{file}: {error}") from None
        others = sorted(set(tables) - {"cell", *design.PERIPHERY}) + sorted(
            f"cell.{key}" for key in set(tables.get("cell", {})) - set(DEVICES))
        if others:
            raise SizeError(f"{file} holds {', '.join(others)} besides the sizes of the block, which the sizer would drop")
        kept = kept_tables(text)

    # Read the new file back through the design reader before it replaces the old one
    draft = file.with_name(file.name + ".new")
    draft.write_text(design_text(kit_name, record, command, kept))
    try:
        written = design.load(kit_name, draft)
    except design.DesignError as error:
        draft.unlink()
        raise SizeError(f"the sizes chosen do not read back: {error}") from None
    try:
        before = design.load(kit_name, file).periphery if file.is_file() else {}
    except design.DesignError as error:
        draft.unlink()
        raise SizeError(f"the old sizes do not read: {error}") from None
    if written.periphery != before:
        draft.unlink()
        raise SizeError(f"{file}: the periphery sizes do not survive the rewrite")
    os.replace(draft, file)
    return file


def figure_cells(record, criterion):
    if criterion.name not in record.worst:
        return ["", ""]
    point, value = record.worst[criterion.name]
    distance = record.distance.get(criterion.name)
    return [f"{value:.3f} ({point})", f"{distance:.2f}" if distance is not None else ""]


def report_text(kit_name, search, chosen, command, revision, kit):
    rows = []
    for record in search.records:
        cells = [str(record.number), *(f"{record.candidate.size(kind).w:g}/{record.candidate.size(kind).l:g}"
                                       for kind in DEVICES), f"{record.candidate.area:.3f}"]
        for criterion in search.criteria:
            cells += figure_cells(record, criterion)
        rows.append(cells + [record.verdict])
    header = ["No.", "P (um)", "N (um)", "A (um)", "Area (um2)"]
    for criterion in search.criteria:
        header += [f"Worst {criterion.name} margin (V)", f"{criterion.name.capitalize()} deviations"]
    header.append("Verdict")

    lines = [f".. Written by `{command}` on commit {revision}; rerun it to renew this file.", "",
             f"{kit_name}", "-" * len(kit_name), ""]
    limits = ", ".join(f"{criterion.name} margin {'above' if criterion.strict else 'at least'} {criterion.floor:g} V"
                       for criterion in search.criteria)
    lines += [f"The search ran `{command}` on commit {revision}: {search.runs} runs of a bound of {search.bound}, "
              f"over {len(search.points)} points ({', '.join(search.points)}), with {limits}.", ""]
    if chosen is None:
        lines += [f"No candidate met every criterion. {search.stopped.capitalize() if search.stopped else ''}", ""]
    else:
        areas = {cell: drawn_area(kit, chosen.candidate, cell) for cell in netlist.BIT_CELLS}
        lines += [f"Candidate {chosen.number} was chosen: {chosen.candidate.text()} um. The drawn area of "
                  f"``dice_cell`` is {areas['dice_cell']:.3f} um2 and of ``ref6t`` {areas['ref6t']:.3f} um2. "
                  f"The {binding(chosen, search.criteria)} criterion binds.", ""]
        lines += [".. list-table:: Confirmation at the worst points", "   :header-rows: 1", "",
                  "   * - Criterion", "     - Point", "     - Nominal (V)",
                  f"     - Deviation of {len(SEARCH_SEEDS)} (mV)",
                  f"     - Deviations above, {len(SEARCH_SEEDS)} samples",
                  f"     - Deviation of {len(CONFIRMATION_SEEDS)} (mV)",
                  f"     - Deviations above, {len(CONFIRMATION_SEEDS)} samples"]
        for criterion in search.criteria:
            point, value = chosen.worst[criterion.name]
            deviation, distance = chosen.confirmed[criterion.name]
            lines += [f"   * - {criterion.name}", f"     - {point}", f"     - {value:.4f}",
                      f"     - {chosen.deviation[criterion.name] * 1000:.2f}",
                      f"     - {chosen.distance[criterion.name]:.2f}",
                      f"     - {deviation * 1000:.2f}", f"     - {distance:.2f}"]
        lines.append("")
    counts = {}
    for _, criterion, _ in search.skipped:
        counts[criterion] = counts.get(criterion, 0) + 1
    if counts:
        lines += ["Besides the candidates below, " + " and ".join(
            f"{count} were skipped because an earlier candidate with the same lengths and widths at least "
            f"as good for the {criterion} margin had failed it" for criterion, count in sorted(counts.items()))
            + ".", ""]
    lines += [".. list-table:: Candidates run, in order of area", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def size(kit_name, bound=None, workers=None, step=STEP, width_steps=WIDTH_STEPS, length_steps=LENGTH_STEPS,
         design_file=None, report_file=None, limits=None, report=print, run=None):
    """Search, write the design file and the report, and return the chosen record or None"""
    kit = kits.load(kit_name)
    bound = kit.SIZER_RUNS if bound is None else bound
    command = f"isobit size --kit {kit_name} --runs {bound}"
    judged = criteria(kit_name, limits)
    places = points(kit_name, limits)
    revision = commit()

    # List the candidates in order of the generator's outline
    found, refused = candidates(kit, step, width_steps, length_steps)
    report(f"size {kit_name}: {len(found)} candidates ({refused} cannot be drawn), {len(places)} points, "
           f"bound {bound} runs")

    runner = None
    if run is None:
        runner = run = Runner(kit_name, ROOT / "build" / kit_name / "size", workers)
    try:
        search = Search(judged, places, run, bound, report)
        chosen = search.walk(found)
    finally:
        if runner is not None:
            runner.close()

    # Check each judged candidate's drawn area against its outline
    for record in search.records:
        drawn = drawn_area(kit, record.candidate)
        if abs(drawn - record.candidate.area) > 1e-6:
            raise SizeError(f"candidate {record.number} is drawn at {drawn} um2, not its outline's "
                            f"{record.candidate.area} um2")

    report_file = Path(report_file) if report_file else ROOT / "doc" / "sizing" / f"{kit_name}.rst"
    report_file.parent.mkdir(parents=True, exist_ok=True)
    report_file.write_text(report_text(kit_name, search, chosen, command, revision, kit))
    report(f"wrote {report_file}")
    if chosen is None:
        return None
    report(f"wrote {write_design(kit_name, chosen, command, design_file)}")
    return chosen
