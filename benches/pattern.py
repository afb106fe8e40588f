"""Pattern of dice8x8"""

import argparse
import bisect
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROWS = 8
COLUMNS = 8
PASSES = ("checkerboard", "inverse", "distinct")

# Cycle timing in ns, as in the column benches
PERIOD = 5.0
EDGE = 0.05
PRECHARGE_END = 3.2
SELECT = (3.3, 4.0)
WRITE_EDGES = {"GCLK": (0.0, 2.8), "WE": (3.2, 4.2)}
READ_EDGES = {"SAE": (3.8, 4.75), "SP": (4.15, 4.65)}

# Q is judged just before the next cycle starts, within a tenth of the supply of its rail
SAMPLE = 4.95
SETTLED = 0.1

STIMULUS = Path(__file__).resolve().parent / "pattern_stimulus.sp"
NUMBER = re.compile(r"^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$")


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    index: int
    kind: str    # "write" or "read"
    row: int
    word: int    # bit c is the data of column c
    name: str    # the pass

    @property
    def start(self):
        return self.index * PERIOD


def words(name):
    """The word of each row in a pass"""
    if name == "checkerboard":
        return [sum(1 << column for column in range(COLUMNS) if (row + column) % 2 == 0) for row in range(ROWS)]
    if name == "inverse":
        return [~word & ((1 << COLUMNS) - 1) for word in words("checkerboard")]
    if name == "distinct":
        return [(1 << (row + 1)) - 1 for row in range(ROWS)]
    raise PatternError(f"no pass named {name!r}")


def cycles():
    """Each pass writes every row in order, then reads every row in order"""
    found = []
    for name in PASSES:
        table = words(name)
        for kind in ("write", "read"):
            for row in range(ROWS):
                found.append(Cycle(len(found), kind, row, table[row], name))
    return found


def bit(word, column):
    return (word >> column) & 1


# Stimulus

def pulse(points, start, rise, fall):
    """Add a pulse from rise to fall ns of a cycle to (time, level) points"""
    points += [(start + rise, 0), (start + rise + EDGE, 1), (start + fall, 1), (start + fall + EDGE, 0)]


def waveforms():
    """{source net: [(time in ns, level 0 or 1)]} of every stimulus of the pattern"""
    schedule = cycles()
    nets = {f"RS{row}": [(0.0, 0)] for row in range(ROWS)}
    nets.update({"PRE_N": [(0.0, 0)], "GCLK": [(0.0, 1)], "WE": [(0.0, 0)], "SAE": [(0.0, 0)], "SP": [(0.0, 0)]})
    first = schedule[0].word
    nets.update({f"D{column}": [(0.0, bit(first, column))] for column in range(COLUMNS)})
    for cycle in schedule:
        start = cycle.start

        # Precharge from the start of the cycle, the first cycle's from the operating point
        if cycle.index:
            nets["PRE_N"] += [(start, 1), (start + EDGE, 0)]
        nets["PRE_N"] += [(start + PRECHARGE_END, 0), (start + PRECHARGE_END + EDGE, 1)]
        pulse(nets[f"RS{cycle.row}"], start, *SELECT)
        if cycle.kind == "write":
            # Open the write latches and change D together at the start of the cycle
            if cycle.index:
                nets["GCLK"] += [(start, 0), (start + EDGE, 1)]
                for column in range(COLUMNS):
                    points = nets[f"D{column}"]
                    if points[-1][1] != bit(cycle.word, column):
                        points += [(start, points[-1][1]), (start + EDGE, bit(cycle.word, column))]
            _, fall = WRITE_EDGES["GCLK"]
            nets["GCLK"] += [(start + fall, 1), (start + fall + EDGE, 0)]
            pulse(nets["WE"], start, *WRITE_EDGES["WE"])
        else:
            for net, (rise, fall) in READ_EDGES.items():
                pulse(nets[net], start, rise, fall)
    return nets


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "n"


def stimulus_text():
    lines = ["* Stimulus of the dice8x8 pattern, written by `python3 benches/pattern.py stimulus`",
             f"* {len(cycles())} cycles of {PERIOD:g} ns: " + ", ".join(
                 f"the {name} pass" for name in PASSES) + ", each writing every row and then reading it"]
    for net, points in waveforms().items():
        words_ = [f"{number(time)} {'{vdd}' if level else '0'}" for time, level in points]
        lines.append(f"V{net} {net} 0 PWL(")
        for start in range(0, len(words_), 6):
            lines.append("+ " + " ".join(words_[start:start + 6]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


# Judgement

@dataclass(frozen=True)
class Read:
    cycle: Cycle
    column: int
    level: float      # Q at the sample
    right: bool
    changed: bool     # Q began the read on the other side of half the supply
    delay: float      # ns from RS to Q at half the supply, or nan


def read_data(path):
    """{vector name: values} of a wrdata file written with one time scale and the vector names"""
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"{path} is missing")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError as error:
        raise PatternError(f"{path} is not plain text ({error.reason} at byte {error.start})") from None
    if not lines:
        raise PatternError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise PatternError(f"{path}: the first line names {lines[0].split()[:1]}, not time")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PatternError(f"{path}: the first line names {', '.join(twice)} more than once")
    columns = [[] for _ in names]
    for number_, line in enumerate(lines[1:], start=2):
        values = line.split()
        if not values and not any(rest.strip() for rest in lines[number_ - 1:]):
            break
        if len(values) != len(names):
            raise PatternError(f"{path}: line {number_} holds {len(values)} values for {len(names)} names")
        for column, value in zip(columns, values):
            if not NUMBER.match(value):
                raise PatternError(f"{path}: line {number_} holds {value!r}, not a number")
            column.append(float(value))
    data = dict(zip(names, columns))
    time = data["time"]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise PatternError(f"{path}: time does not run forward")
    return data


class Trace:
    """One voltage against time, in ns"""

    def __init__(self, name, time, values):
        self.name = name
        self.time = [value * 1e9 for value in time]
        self.values = values

    def at(self, when):
        if not self.time[0] <= when <= self.time[-1]:
            raise PatternError(f"{self.name} has no value at {when:g} ns")
        index = bisect.bisect_right(self.time, when)
        if index >= len(self.time):
            return self.values[-1]
        before, after = self.time[index - 1], self.time[index]
        if after == before:
            return self.values[index]
        share = (when - before) / (after - before)
        return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])

    def crossings(self, level, start, stop):
        """Times in [start, stop] at which the trace passes level, each with its sense (+1 rising)"""
        found = []
        low = bisect.bisect_left(self.time, start)
        high = bisect.bisect_right(self.time, stop)
        for index in range(max(low, 1), min(high + 1, len(self.time))):
            before, after = self.values[index - 1] - level, self.values[index] - level
            if (before < 0) != (after < 0):
                share = before / (before - after)
                when = self.time[index - 1] + share * (self.time[index] - self.time[index - 1])
                if start <= when <= stop:
                    found.append((when, 1 if after >= 0 else -1))
        return found


def trace(data, name):
    key = f"v({name.lower()})"
    if key not in data:
        raise PatternError(f"the data holds no trace {key}")
    return Trace(name, data["time"], data[key])


def judge(data):
    """Every read of the pattern, from the traces of RS, Q and the supply"""
    supply = trace(data, "VDD")
    vdd = supply.at(supply.time[0])
    if vdd <= 0:
        raise PatternError(f"the supply is {vdd:g} V")
    half = vdd / 2
    selects = [trace(data, f"RS{row}") for row in range(ROWS)]
    outputs = [trace(data, f"Q{column}") for column in range(COLUMNS)]
    reads = []
    for cycle in cycles():
        start, stop = cycle.start, cycle.start + PERIOD

        # Only the row of the cycle may be selected in it
        rises = {}
        for row, select in enumerate(selects):
            edges = [when for when, sense in select.crossings(half, start, stop) if sense > 0]
            if row == cycle.row and len(edges) != 1:
                raise PatternError(f"RS{row} rises {len(edges)} times in cycle {cycle.index}, not once")
            if row != cycle.row and (edges or select.at(start + sum(SELECT) / 2) > half):
                raise PatternError(f"RS{row} is high in cycle {cycle.index}, which selects row {cycle.row}")
            rises[row] = edges
        if cycle.kind != "read":
            continue
        rise = rises[cycle.row][0]
        sample = start + SAMPLE
        for column, output in enumerate(outputs):
            wanted = bit(cycle.word, column)
            level = output.at(sample)
            right = level >= (1 - SETTLED) * vdd if wanted else level <= SETTLED * vdd
            changed = (output.at(rise) > half) != bool(wanted)
            delay = math.nan
            if changed:
                passes = output.crossings(half, rise, sample)
                if passes:
                    delay = passes[-1][0] - rise
            reads.append(Read(cycle, column, level, right, changed, delay))
    return reads


def figures(reads):
    """The printed figures: errors in all, in each pass, and the slowest read that had to change"""
    found = {"errors": sum(not read.right for read in reads)}
    for name in PASSES:
        found[f"errors_{name}"] = sum(not read.right for read in reads if read.cycle.name == name)
    changed = [read for read in reads if read.changed]
    timed = [read for read in changed if math.isfinite(read.delay)]
    found["reads_changed"] = len(changed)
    found["reads_untimed"] = len(changed) - len(timed)
    if timed and len(timed) == len(changed):
        found["read_ns"] = max(read.delay for read in timed)
    return found


def report(reads, out=sys.stdout):
    table = figures(reads)
    for read in reads:
        if not read.right:
            print(f"pattern: cycle {read.cycle.index} ({read.cycle.name}) read row {read.cycle.row} column "
                  f"{read.column} as {read.level:.3f} V, wanting {bit(read.cycle.word, read.column)}", file=out)
    timed = [read for read in reads if read.changed and math.isfinite(read.delay)]
    if timed:
        slowest = max(timed, key=lambda read: read.delay)
        print(f"pattern: slowest read in cycle {slowest.cycle.index}, row {slowest.cycle.row}, column "
              f"{slowest.column}", file=out)
    if not table["reads_changed"]:
        print("pattern: no read had to change Q, so read_ns is not given", file=out)
    elif "read_ns" not in table:
        print(f"pattern: {table['reads_untimed']} of {table['reads_changed']} reads that had to change Q never "
              "took it through half the supply, so read_ns is not given", file=out)
    for name, value in table.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=out)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pattern")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("stimulus", help="write the stimulus file of the pattern deck")
    one.add_argument("file", nargs="?", default=str(STIMULUS))
    one = commands.add_parser("judge", help="judge the reads of a run from its wrdata file")
    one.add_argument("data")
    args = parser.parse_args(argv)
    if args.command == "stimulus":
        Path(args.file).write_text(stimulus_text())
        print(f"pattern: wrote {args.file}")
        return 0
    try:
        report(judge(read_data(args.data)))
    except PatternError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
