"""Write-and-read pattern of dice8x8"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
BENCHES = TESTS.parent / "benches"
SCRIPT = BENCHES / "pattern.py"
DECK = BENCHES / "pattern.sp"
STIMULUS = BENCHES / "pattern_stimulus.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
ANY_ERRORS = re.compile(r"^errors\w* =", re.M)

spec = importlib.util.spec_from_file_location("pattern", SCRIPT)
pattern = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pattern)

ROWS = 8
COLUMNS = 8
PASSES = ("checkerboard", "inverse", "distinct")
CYCLES = 48
PERIOD = 5.0
SUPPLY = 1.8
NETS = {*(f"RS{row}" for row in range(ROWS)), *(f"D{column}" for column in range(COLUMNS)),
        "PRE_N", "GCLK", "WE", "SAE", "SP"}

# PRE_N must already be low this far into every cycle
EARLY = 0.1

# RS rises from 3.3 to 3.35 ns and falls from 4.0 to 4.05 ns of its cycle, so it passes half the supply at
# 3.325 ns. Q is sampled at 4.95 ns.
SELECT = (3.3, 3.35, 4.0, 4.05)
SELECTED = 3.325
SAMPLE = 4.95

# Q passes half the supply this long after RS, on a ramp of 20 ps between the rails
DELAY = 0.9
SLOW = (1.1, 1.3)
RAMP = 0.02
END = CYCLES * PERIOD


def level(points, when):
    """Value of a piecewise-linear waveform of (time, value) points"""
    if when <= points[0][0]:
        return points[0][1]
    for (before, first), (after, second) in zip(points, points[1:]):
        if before <= when <= after:
            return first + (when - before) / (after - before) * (second - first)
    return points[-1][1]


def reads():
    return [cycle for cycle in pattern.cycles() if cycle.kind == "read"]


def ones(word):
    return bin(word).count("1")


# Words and schedule

def test_checkerboard_and_inverse_words():
    board, inverse = pattern.words("checkerboard"), pattern.words("inverse")
    print("checkerboard: " + " ".join(f"{word:08b}" for word in board))
    print("inverse:      " + " ".join(f"{word:08b}" for word in inverse))
    assert len(board) == len(inverse) == ROWS

    # Check that rows alternate and that neighbouring bits of a row differ
    for row, word in enumerate(board):
        assert 0 <= word < 1 << COLUMNS
        assert all(pattern.bit(word, column) != pattern.bit(word, column + 1) for column in range(COLUMNS - 1))
        if row:
            assert word == board[row - 1] ^ 0xFF

    # Check that the inverse is the complement of the checkerboard, row by row
    assert [word ^ 0xFF for word in board] == inverse


def test_distinct_words():
    rows = pattern.words("distinct")
    columns = [sum(pattern.bit(word, column) << row for row, word in enumerate(rows)) for column in range(COLUMNS)]
    print("distinct rows:    " + " ".join(f"{word:08b}" for word in rows))
    print("distinct columns: " + " ".join(f"{word:08b}" for word in columns))
    assert len(rows) == ROWS
    assert all(0 <= word < 1 << COLUMNS for word in rows)
    assert len(set(rows)) == ROWS
    assert len(set(columns)) == COLUMNS
    assert [ones(word) for word in rows] == [row + 1 for row in range(ROWS)]


def test_unknown_pass_fails():
    with pytest.raises(pattern.PatternError, match="no pass named 'march'"):
        pattern.words("march")


def test_schedule():
    schedule = pattern.cycles()
    expected = [(name, kind, row) for name in PASSES for kind in ("write", "read") for row in range(ROWS)]
    print(f"{len(schedule)} cycles, the first {schedule[0]}, the last {schedule[-1]}")
    assert len(schedule) == CYCLES
    assert [(cycle.name, cycle.kind, cycle.row) for cycle in schedule] == expected
    for index, cycle in enumerate(schedule):
        assert cycle.index == index
        assert cycle.start == pytest.approx(index * PERIOD)
        assert cycle.word == pattern.words(cycle.name)[cycle.row]


# Stimulus

def decoded(path):
    """{net: [(time in ns, level)]} of the PWL sources of a stimulus file, with {vdd} as 1"""
    nets = {}
    points = None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        source = re.fullmatch(r"V(\w+) (\w+) 0 PWL\(", line)
        if source:
            assert points is None and source[1] == source[2] and source[2] not in nets, f"line {number}: {line}"
            points, words = nets.setdefault(source[2], []), []
            continue
        assert points is not None and line.startswith("+ "), f"line {number}: {line}"
        words += line[2:].split()
        if words[-1] != ")":
            continue

        # Pair the words of a finished source
        words.pop()
        assert len(words) % 2 == 0, f"{len(words)} words in the PWL ending on line {number}"
        for time, value in zip(words[::2], words[1::2]):
            assert re.fullmatch(r"\d+(\.\d+)?n", time) and value in ("0", "{vdd}"), f"line {number}: {time} {value}"
            points.append((float(time[:-1]), 1 if value == "{vdd}" else 0))
        points = None
    assert points is None, f"{Path(path).name} ends inside a PWL"
    return nets


def edges(points, start, stop):
    """(begin, end, sense) of every edge of a 0-1 waveform that lies in [start, stop]"""
    return [(before, after, second - first) for (before, first), (after, second) in zip(points, points[1:])
            if first != second and start <= before and after <= stop]


def steady(points, start, stop):
    """Levels that a waveform takes in [start, stop]: one level if it holds there"""
    return {level(points, start), level(points, stop), *(value for time, value in points if start <= time <= stop)}


def pulse(points, start, stop):
    """(leaves 0, reaches 1, leaves 1, reaches 0) of the one pulse of a waveform in a cycle, or None"""
    found = edges(points, start, stop)
    if not found:
        assert steady(points, start, stop) == {0}
        return None
    assert [sense for _, _, sense in found] == [1, -1], f"edges {found} in [{start:g}, {stop:g}] ns"
    (on, high, _), (low, off, _) = found
    return on, high, low, off


def test_stimulus_file_is_current():
    print(f"comparing {STIMULUS.name} with the stimulus that pattern.py writes")
    assert STIMULUS.read_text() == pattern.stimulus_text()


def test_stimulus_drives_the_deck():
    nets = decoded(STIMULUS)
    deck = DECK.read_text()
    instance = re.search(r"^Xdut ([^\n]*(?:\n\+[^\n]*)*)", deck, re.M)[1].replace("\n+", " ").split()
    stop = re.search(r"^tran \S+ (\d+)n$", deck, re.M)[1]
    print(f"{len(nets)} sources, Xdut ports {' '.join(instance[:-1])}, run to {stop} ns")

    # Check that every source drives a port, the data sources through a buffer each, and every point
    # lies in the run
    buffers = {words[1]: words[6] for words in (line.split() for line in deck.splitlines())
               if len(words) == 8 and words[0].startswith("X") and words[7] == "sky130_fd_sc_hd__buf_1"
               and words[2:6] == ["VSS", "VSS", "VDD", "VDD"]}
    print(f"data buffers: {buffers}")
    assert set(nets) == NETS
    assert set(buffers) == {f"D{column}" for column in range(COLUMNS)}
    assert len(set(buffers.values())) == COLUMNS
    assert {buffers.get(net, net) for net in NETS} <= set(instance)
    assert not set(buffers) & set(instance)
    assert float(stop) == END
    for net, points in nets.items():
        times = [time for time, _ in points]
        assert times[0] == 0, net
        assert all(later > earlier for earlier, later in zip(times, times[1:])), f"{net} times do not increase"
        assert times[-1] < END, net


def test_stimulus_follows_the_schedule():
    nets = decoded(STIMULUS)
    for cycle in pattern.cycles():
        start, stop = cycle.start, cycle.start + PERIOD

        # Check that only the row of the cycle is selected, inside the cycle
        selects = {row: pulse(nets[f"RS{row}"], start, stop) for row in range(ROWS)}
        assert [row for row, found in selects.items() if found] == [cycle.row], f"cycle {cycle.index}"
        on, _, _, off = selects[cycle.row]
        assert start < on < off < stop
        assert level(nets["PRE_N"], start + EARLY) == 0, f"cycle {cycle.index}"
        assert steady(nets["PRE_N"], on, off) == {1}, f"cycle {cycle.index}"

        # Check the write controls and the data, or the read controls
        write = pulse(nets["WE"], start, stop)
        amplifier = pulse(nets["SAE"], start, stop)
        latch = pulse(nets["SP"], start, stop)
        if cycle.kind == "write":
            assert write and not amplifier and not latch, f"cycle {cycle.index}"
            assert steady(nets["WE"], on, off) == {1}, f"cycle {cycle.index}"
            falls = [begin for begin, _, sense in edges(nets["GCLK"], start, stop) if sense < 0]
            assert len(falls) == 1, f"GCLK falls {len(falls)} times in cycle {cycle.index}"
            assert falls[0] < write[0] and falls[0] < on, f"GCLK still open at WE or RS in cycle {cycle.index}"
            data = [steady(nets[f"D{column}"], falls[0], write[3]) for column in range(COLUMNS)]
            assert data == [{pattern.bit(cycle.word, column)} for column in range(COLUMNS)], f"cycle {cycle.index}"
        else:
            assert not write and amplifier and latch, f"cycle {cycle.index}"
            assert amplifier[1] < latch[0] and latch[3] < amplifier[2], f"cycle {cycle.index}"
    print(f"checked the controls, selects and data of {CYCLES} cycles")


# Judgement

def waves(delays=None, levels=None, bounces=None, dropped=None, added=None):
    """{vector: [(time in ns, V)]} of a run that reads back every word, with some reads slowed, misread or
    bounced back and forth, a select dropped from a cycle or an extra select added to one"""
    delays, levels, bounces = delays or {}, levels or {}, bounces or {}
    found = {"v(vdd)": [(0.0, SUPPLY)]}
    found.update({f"v(rs{row})": [(0.0, 0.0)] for row in range(ROWS)})
    found.update({f"v(q{column})": [(0.0, 0.0)] for column in range(COLUMNS)})
    for cycle in pattern.cycles():
        start = cycle.start

        # Select the row of the cycle, and any added one
        rows = set() if dropped == cycle.index else {cycle.row}
        if added and added[0] == cycle.index:
            rows.add(added[1])
        for row in rows:
            found[f"v(rs{row})"] += [(start + time, SUPPLY * value) for time, value in zip(SELECT, (0, 1, 1, 0))]
        if cycle.kind != "read":
            continue

        # Move each Q to its bit, or to the level given
        for column in range(COLUMNS):
            points = found[f"v(q{column})"]
            held = points[-1][1]
            target = levels.get((cycle.index, column), SUPPLY * pattern.bit(cycle.word, column))
            if target == held:
                continue
            for number, delay in enumerate([delays.get((cycle.index, column), DELAY),
                                            *bounces.get((cycle.index, column), ())]):
                middle = start + SELECTED + delay
                first, second = (held, target) if number % 2 == 0 else (target, held)
                points += [(middle - RAMP / 2, first), (middle + RAMP / 2, second)]
    for points in found.values():
        points.append((END, points[-1][1]))
    return found


def write_data(path, found):
    """Write waveforms as wrdata does with one time scale and the vector names"""
    times = sorted({time for points in found.values() for time, _ in points})
    lines = [" " + " ".join(f"{name:<15}" for name in ["time", *found])]
    for time in times:
        values = [time * 1e-9, *(level(points, time) for points in found.values())]
        lines.append(" " + " ".join(f"{value:.8e} " for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def judged(path):
    figures = pattern.figures(pattern.judge(pattern.read_data(path)))
    print(", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return figures


def command(path):
    print(f"running pattern.py judge {Path(path).name}")
    done = subprocess.run([sys.executable, str(SCRIPT), "judge", str(path)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, {name: float(value) for name, value in FIGURE.findall(done.stdout)}, done


def changes():
    """Reads whose Q must cross half the supply, with every Q low before the first read"""
    held, count = 0, 0
    for cycle in reads():
        count += ones(held ^ cycle.word)
        held = cycle.word
    return count


def test_right_reads_give_no_errors(tmp_path):
    path = write_data(tmp_path / "pattern.dat", waves())
    figures = judged(path)
    expected = {"errors": 0, **{f"errors_{name}": 0 for name in PASSES}, "reads_changed": changes(),
                "reads_untimed": 0}
    assert {name: figures[name] for name in expected} == expected
    assert figures["read_ns"] == pytest.approx(DELAY, abs=1e-3)

    # Check the printed figures of the same data
    code, printed, _ = command(path)
    assert code == 0
    assert printed == pytest.approx({**expected, "read_ns": DELAY}, abs=1e-3)


@pytest.mark.parametrize("index, column", [(8, 3), (47, 3)], ids=["first read", "last read"])
def test_one_wrong_bit_is_an_error(tmp_path, index, column):
    cycle = pattern.cycles()[index]
    wanted = pattern.bit(cycle.word, column)
    print(f"cycle {index} reads row {cycle.row} column {column} as {1 - wanted}, wanting {wanted}")
    figures = judged(write_data(tmp_path / "pattern.dat", waves(levels={(index, column): SUPPLY * (1 - wanted)})))
    assert figures["errors"] == 1
    assert {name: figures[f"errors_{name}"] for name in PASSES} == {name: int(name == cycle.name) for name in PASSES}


@pytest.mark.parametrize("wanted", [0, 1])
@pytest.mark.parametrize("past", [False, True], ids=["inside", "past"])
def test_settling_limit(tmp_path, wanted, past):
    # Leave Q 1 mV inside or past the tenth of the supply next to the wanted rail
    cycle = pattern.cycles()[9]
    column = next(column for column in range(COLUMNS) if pattern.bit(cycle.word, column) == wanted)
    line, away = (0.9 * SUPPLY, -1) if wanted else (0.1 * SUPPLY, 1)
    value = line + (away if past else -away) * 1e-3
    print(f"cycle 9 reads column {column} at {value:.4f} V, wanting {wanted} with the line at {line:.2f} V")
    figures = judged(write_data(tmp_path / "pattern.dat", waves(levels={(9, column): value})))
    assert figures["errors"] == int(past)
    assert figures["errors_checkerboard"] == int(past)


@pytest.mark.parametrize("order", [SLOW[::-1], SLOW], ids=["slower first", "slower second"])
def test_slowest_read_is_given(tmp_path, order):
    # Slow two reads of the checkerboard pass, whose every read after the first changes each Q
    delays = {(10, 2): order[0], (13, 5): order[1]}
    print(f"reads slowed to {delays} ns, the others at {DELAY} ns")
    path = write_data(tmp_path / "pattern.dat", waves(delays=delays))
    figures = judged(path)
    assert figures["errors"] == 0 and figures["reads_untimed"] == 0
    assert figures["read_ns"] == pytest.approx(max(SLOW), abs=1e-3)
    code, printed, _ = command(path)
    assert code == 0
    assert printed["read_ns"] == pytest.approx(max(SLOW), abs=1e-3)


def test_aliased_rows_pass_the_checkerboard_and_fail_the_distinct_words(tmp_path):
    # Read back what an array returns whose row selects 0 and 2 reach the same cells
    stored = {}
    levels = {}
    for cycle in pattern.cycles():
        cells = 0 if cycle.row == 2 else cycle.row
        if cycle.kind == "write":
            stored[cells] = cycle.word
            continue
        for column in range(COLUMNS):
            levels[(cycle.index, column)] = SUPPLY * pattern.bit(stored.get(cells, 0), column)
    path = write_data(tmp_path / "pattern.dat", waves(levels=levels))
    print("judging an array whose rows 0 and 2 share their cells")
    figures = judged(path)
    assert figures["errors_checkerboard"] == 0 and figures["errors_inverse"] == 0
    assert figures["errors_distinct"] > 0


def test_blank_lines_at_the_end_are_ignored(tmp_path):
    path = tmp_path / "pattern.dat"
    write_data(path, waves())
    path.write_text(path.read_text() + "\n  \n")
    print("judging data that ends in blank lines")
    assert judged(path)["errors"] == 0


def test_last_crossing_times_the_read(tmp_path):
    # Take Q of one read back across half the supply and over again before the sample
    bounce = (1.0, max(SLOW))
    print(f"cycle 10 column 2 crosses half the supply at {DELAY} ns, back at {bounce[0]} ns and again at "
          f"{bounce[1]} ns")
    figures = judged(write_data(tmp_path / "pattern.dat", waves(bounces={(10, 2): bounce})))
    assert figures["errors"] == 0 and figures["reads_untimed"] == 0
    assert figures["read_ns"] == pytest.approx(max(SLOW), abs=1e-3)


def test_read_that_never_crosses_is_untimed(tmp_path):
    # Move Q of one read that must change only two fifths of the way to its rail
    cycle, before = pattern.cycles()[9], pattern.cycles()[8]
    held, wanted = pattern.bit(before.word, 0), pattern.bit(cycle.word, 0)
    assert held != wanted
    value = SUPPLY * (held + 0.4 * (wanted - held))
    print(f"cycle 9 moves Q0 from {SUPPLY * held:.2f} V to {value:.2f} V, wanting {wanted}")
    path = write_data(tmp_path / "pattern.dat", waves(levels={(9, 0): value}))
    figures = judged(path)
    assert figures["errors"] == 1 and figures["errors_checkerboard"] == 1
    assert figures["reads_untimed"] == 1
    assert "read_ns" not in figures
    code, printed, _ = command(path)
    assert code == 0
    assert printed["errors"] == 1 and printed["reads_untimed"] == 1
    assert "read_ns" not in printed


# Missing and garbled data

def edit_line(path, number, edit):
    lines = path.read_text().splitlines()
    lines[number] = edit(lines[number])
    path.write_text("\n".join(lines) + "\n")


def without_q3(path):
    found = waves()
    del found["v(q3)"]
    write_data(path, found)


def garbled_number(path):
    write_data(path, waves())
    edit_line(path, 100, lambda line: line.replace("e", "x", 3))


def short_row(path):
    write_data(path, waves())
    edit_line(path, 100, lambda line: " ".join(line.split()[:-1]))


def time_backwards(path):
    write_data(path, waves())
    lines = path.read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")


def underscored_number(path):
    write_data(path, waves())
    edit_line(path, 100, lambda line: " ".join(["1_8"] + line.split()[1:]))


def foreign_bytes(path):
    write_data(path, waves())
    path.write_bytes(path.read_bytes().replace(b"e-", "\u00e9-".encode("latin-1"), 1))


def repeated_name(path):
    write_data(path, waves())
    edit_line(path, 0, lambda line: line.replace("v(q5)", "v(q4)"))


def without_names(path):
    write_data(path, waves())
    path.write_text(path.read_text().split("\n", 1)[1])


def cut_short(path):
    found = {name: [(time, value) for time, value in points if time < 200] for name, points in waves().items()}
    write_data(path, found)


BAD_DATA = [
    ("missing file", lambda path: None, r"is missing"),
    ("empty file", lambda path: path.write_text(""), r"is empty"),
    ("no v(q3)", without_q3, r"no trace v\(q3\)"),
    ("garbled number", garbled_number, r"line 101 holds '.*x.*', not a number"),
    ("underscored number", underscored_number, r"line 101 holds '1_8', not a number"),
    ("bytes that are no text", foreign_bytes, r"is not plain text"),
    ("repeated name", repeated_name, r"names v\(q4\) more than once"),
    ("short row", short_row, r"line 101 holds 17 values for 18 names"),
    ("time backwards", time_backwards, r"time does not run forward"),
    ("no vector names", without_names, r"names \['0\.00000000e\+00'\], not time"),
    ("run cut short", cut_short, r"RS0 rises 0 times in cycle 40"),
    ("two rows in a read", lambda path: write_data(path, waves(added=(10, 5))), r"RS5 is high in cycle 10"),
    ("two rows in a write", lambda path: write_data(path, waves(added=(3, 0))), r"RS0 is high in cycle 3"),
    ("no select in a read", lambda path: write_data(path, waves(dropped=12)), r"RS4 rises 0 times in cycle 12"),
    ("no select in a write", lambda path: write_data(path, waves(dropped=1)), r"RS1 rises 0 times in cycle 1"),
]


@pytest.mark.parametrize("case, make, message", BAD_DATA, ids=[case for case, _, _ in BAD_DATA])
def test_bad_data_fails(tmp_path, case, make, message):
    path = tmp_path / "pattern.dat"
    make(path)
    print(f"judging data with {case}")
    with pytest.raises(pattern.PatternError, match=message):
        judged(path)
    code, _, done = command(path)
    assert code != 0
    assert not ANY_ERRORS.search(done.stdout + done.stderr)
    assert re.search(message, done.stderr)
