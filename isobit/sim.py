"""Batch ngspice runs"""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from isobit import kits

ROOT = Path(__file__).resolve().parent.parent
BLOCK = "dice8x8"

# Log text that voids a run
ERRORS = ("Error", "error:", "Timestep too small", "simulation(s) aborted", "failed!",
          "is not available or has zero length")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^(\S+)((\s+(targ|trig|from|to|at)=\s*\S+)*)$")

# Deck lines that the run header owns
OWNED = {
    "vdd": re.compile(r"^\s*\.param\b.*\bvdd\s*=", re.IGNORECASE),
    "seed": re.compile(r"^\s*(\.options?\b.*\bseed\s*=|set\s+rndseed\b)", re.IGNORECASE),
    "temperature": re.compile(r"^\s*\.temp\b", re.IGNORECASE),
}
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(lude)?\s+(\S+)\s*$", re.IGNORECASE)
NESTING = 8
RUN_FILES = ("run.sp", "run.log", ".spiceinit")

# Log text of a collapsed time step, and the option of the one rerun that it earns
COLLAPSE = "Timestep too small"
RETRY = ".option method=trap"


class SimError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""


@dataclasses.dataclass(frozen=True)
class Job:
    kit: str
    deck: str
    netlists: tuple
    corner: Corner
    folder: str
    figures: tuple
    seed: int = 1
    mismatch: bool = False


def limits_path(kit_name):
    return ROOT / "signoff" / f"{BLOCK}_{kit_name}.limits.toml"


def config_path(kit_name):
    return ROOT / "signoff" / f"{BLOCK}_{kit_name}.toml"


def load_kit(kit_name):
    try:
        return kits.load(kit_name)
    except kits.KitError as error:
        raise SimError(str(error)) from None


def read_toml(file, what):
    if not file.is_file():
        raise SimError(f"no {what}: {file} is missing")
    try:
        return tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{file}: {error}") from None


def read_limits(kit_name, file=None):
    load_kit(kit_name)
    file = Path(file) if file else limits_path(kit_name)
    return read_toml(file, f"locked limits for kit {kit_name}"), file


def corners(kit_name, file=None):
    table, file = read_limits(kit_name, file)
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            str(entry.get("res", "")), str(entry.get("cap", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise SimError(f"{file}: a [[corner]] entry lacks or garbles {error}") from None
        found[corner.name] = corner
    if not found:
        raise SimError(f"{file}: no [[corner]] entries")
    return found


def corner_named(kit_name, name, file=None):
    table = corners(kit_name, file)
    if name not in table:
        raise SimError(f"no corner {name!r} in the locked table of {kit_name}: it has {', '.join(table)}")
    return table[name]


def spec_figures(kit_name, bench, file=None, config=None):
    table, file = read_limits(kit_name, file)
    config = Path(config) if config else config_path(kit_name)
    rows = table.get("spec", []) + read_toml(config, f"configuration for kit {kit_name}").get("spec", [])
    names = []
    for row in rows:
        owner, _, figure = str(row.get("figure", "")).partition(".")
        if owner == bench and figure and figure not in names:
            names.append(figure)
    if not names:
        raise SimError(f"neither {file} nor {config} has a [[spec]] row that judges a figure of bench {bench}, "
                       "so name the figures to read")
    return tuple(names)


def bench_job(design, bench, netlists, corner="tt", folder=None, seed=1, mismatch=False, figures=None):
    kit_name = design.kit.NAME
    bench = Path(bench)
    if isinstance(corner, str):
        corner = corner_named(kit_name, corner)
    if folder is None:
        tag = corner.name + (f"_sample_{seed}" if mismatch else "")
        folder = ROOT / "build" / kit_name / "sim" / bench.stem / tag
    if figures is None:
        figures = spec_figures(kit_name, bench.stem)
    return Job(kit_name, str(bench), tuple(str(path) for path in netlists), corner, str(folder),
               tuple(figures), seed, mismatch)


def run_bench(design, bench, netlists, corner="tt", folder=None, seed=1, mismatch=False, figures=None):
    return run(bench_job(design, bench, netlists, corner, folder, seed, mismatch, figures))


def body(deck):
    path = Path(deck)
    if not path.is_file():
        raise SimError(f"deck {path} is missing")
    lines = path.read_text().splitlines()[1:]
    kept = []
    for line in lines:
        if END.match(line):
            break

        # Name the project's root as signoff does, for the scripts that a deck runs, and the kits' root for
        # the kit cells that a deck includes
        if "$PDK_ROOT" in line:
            try:
                line = line.replace("$PDK_ROOT", str(kits.pdk_root()))
            except kits.KitError as error:
                raise SimError(f"{path}: {error}") from None
        line = line.replace("$ROOT", str(ROOT))
        for what, pattern in OWNED.items():
            if pattern.match(line):
                raise SimError(f"{path}: the deck sets its own {what} ({line.strip()}), which the run header gives")
        kept.append(line)
    return kept


def resolve(name, folder):
    path = Path(name.strip("'\""))
    return path if path.is_absolute() else Path(folder) / path


def section(path, name, depth=0):
    if depth > NESTING:
        raise SimError(f"{path}: library sections nest deeper than {NESTING}")
    if not path.is_file():
        raise SimError(f"model library {path} is missing")
    lines, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        if not inside:
            match = SECTION.match(line)
            inside = bool(match) and match.group(1).lower() == name.lower()
        elif SECTION_END.match(line):
            return lines
        else:
            lines += expand(line, path.parent, depth + 1)
    raise SimError(f"model library {path} has no complete section {name}")


def expand(line, folder, depth=0):
    library = LIBRARY.match(line)
    if library:
        return section(resolve(library.group(1), folder), library.group(2), depth)
    include = INCLUDE.match(line)
    if include:
        return [f".include {resolve(include.group(2), folder)}"]
    return [line]


def header(job, kit):
    title = f"* {Path(job.deck).stem} at {job.corner.name}, seed {job.seed}" + (", mismatch" if job.mismatch else "")
    lines = [title]

    # Expand each .lib line into its section. ngspice then loads a sky130 run in 0.6 s rather than 3.5 s.
    for line in kit.model_lines(job.corner.process, mismatch=job.mismatch):
        lines += expand(line, ROOT)

    lines += [f".temp {job.corner.temp:g}", f".option seed={job.seed}", f".param vdd={job.corner.vdd:g}"]
    for netlist in job.netlists:
        path = Path(netlist).resolve()
        if not path.is_file():
            raise SimError(f"netlist {path} is missing")
        lines.append(f".include {path}")
    return lines


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        # Remove only an earlier run's folder, never a folder that holds other files
        if any(folder.iterdir()) and not any((folder / name).exists() for name in RUN_FILES):
            raise SimError(f"{folder} exists and is no run folder, so it is left alone")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def spiceinit(kit):
    lines = [line for line in kit.spiceinit() if not line.strip().startswith("set num_threads")]
    return lines + ["set num_threads=1"]


def number(value):
    match = NUMBER.match(value)
    try:
        return float(match.group(1)) if match else math.nan
    except ValueError:
        return math.nan


def read_figures(text, asked, log):
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))

    # Keep every figure printed once as a number
    figures = {name: number(values[0]) for name, values in printed.items() if len(values) == 1}
    figures = {name: value for name, value in figures.items() if math.isfinite(value)}

    # Hold the asked figures to one finite number each
    for name in asked:
        values = printed.get(name.lower())
        if not values:
            raise SimError(f"figure {name} was not printed; see {log}")
        numbers = set()
        for value in values:
            if not math.isfinite(number(value)):
                raise SimError(f"figure {name} = {value!r} is not one finite number; see {log}")
            numbers.add(number(value))
        if len(numbers) > 1:
            raise SimError(f"figure {name} was printed with {len(numbers)} different values; see {log}")
        figures[name] = numbers.pop()
    return figures


def check_log(text, returncode, log):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if any(token in line for token in ERRORS):
            detail = " ".join(lines[index:index + 2])
            raise SimError(f"ngspice error ({detail}); see {log}")
    if returncode != 0:
        raise SimError(f"ngspice exited with {returncode}; see {log}")


def run(job):
    kit = load_kit(job.kit)
    if not isinstance(job.seed, int) or isinstance(job.seed, bool) or job.seed < 1:
        raise SimError(f"seed {job.seed!r} is not a whole number from 1")
    if not job.figures:
        raise SimError(f"the run of {job.deck} asks for no figure")
    lines = header(job, kit) + body(job.deck) + [".end"]
    return run_deck(kit, lines, fresh_folder(job.folder), job.figures)


def run_deck(kit, lines, folder, figures):
    """Run a whole deck in a folder of its own and read the figures that it prints"""
    try:
        return run_once(kit, lines, folder, figures)
    except SimError as error:
        if COLLAPSE not in str(error):
            raise

    # Run once more with the trapezoidal method, keeping the log of the collapsed run.
    # A few mismatch samples of the PSP models collapse gear's time step on one
    # bisection step, and the other method steps differently there.
    folder = Path(folder)
    (folder / "run.log").replace(folder / "collapsed.log")
    body = lines[:-1] if lines and END.match(lines[-1]) else list(lines)
    return run_once(kit, body + [RETRY, ".end"], folder, figures)


def run_once(kit, lines, folder, figures):
    program = shutil.which("ngspice")
    if program is None:
        raise SimError("ngspice is not on PATH")

    # Write the deck and its own .spiceinit
    folder = Path(folder)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spiceinit(kit)) + "\n")

    # Run in the folder, with HOME there too so that no other .spiceinit is read
    log = folder / "run.log"
    environment = dict(os.environ, HOME=str(folder))
    with open(log, "w") as output:
        result = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)

    # Judge the log
    text = log.read_text(errors="replace")
    check_log(text, result.returncode, log)
    return read_figures(text, figures, log)


def run_all(jobs, workers=None, executor=None):
    jobs = list(jobs)
    if executor is not None:
        return list(executor.map(run, jobs))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        return list(pool.map(run, jobs))


def least(samples):
    """{figure: (least value, its seed)} over (seed, figures) pairs"""
    found = {}
    for seed, figures in samples:
        for name, value in figures.items():
            if not math.isfinite(value):
                raise SimError(f"figure {name} of seed {seed} is {value}, not a finite number")
            if name not in found or value < found[name][0]:
                found[name] = (value, seed)
    return found


def bisect(function, low, high, steps):
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 0:
        raise ValueError(f"steps must be a whole number from 0, not {steps!r}")

    # Take the function as false at low and true at high
    for _ in range(steps):
        middle = (low + high) / 2
        outcome = function(middle)
        if outcome not in (True, False):
            raise ValueError(f"the function gave {outcome!r} at {middle!r}, not True or False")
        if outcome:
            high = middle
        else:
            low = middle
    return low, high
