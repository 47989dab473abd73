import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

DIRECTIONS = ("rising", "falling", "both")
WORD_BITS = 16


class MeasError(Exception):
    pass


def net_name(column):
    match = re.fullmatch(r"v\((.+)\)", column, flags=re.IGNORECASE)
    return (match.group(1) if match else column).lower()


class Waves:
    def __init__(self, path, time, nets):
        self.path = path
        self.time = time
        self.nets = nets

    @property
    def start(self):
        return float(self.time[0])

    @property
    def end(self):
        return float(self.time[-1])

    def net(self, name):
        try:
            return self.nets[name.lower()]
        except KeyError:
            raise MeasError(f"{self.path}: no column for net {name}") from None

    def vdd(self):
        level = float(np.median(self.net("vdd")))
        if level <= 0:
            raise MeasError(f"{self.path}: median of vdd is {level:g} V, not a supply")
        return level

    def threshold(self):
        return self.vdd() / 2

    def check_time(self, time, what):
        # times given in ns can miss the last sample by a rounding step, so allow a sliver
        slack = 1e-9 * (self.end - self.start)
        if not self.start - slack <= time <= self.end + slack:
            raise MeasError(
                f"{what} at {time * 1e9:g} ns lies outside the waveform "
                f"({self.start * 1e9:g} to {self.end * 1e9:g} ns)"
            )
        return min(max(time, self.start), self.end)

    def value(self, name, time):
        return value_at(self.time, self.net(name), self.check_time(time, f"sample of {name}"))

    def crossings(self, name, level, direction, after=None, until=None):
        times = crossings(self.time, self.net(name), level, direction)
        if after is not None:
            times = times[times > after]
        if until is not None:
            times = times[times <= until]
        return times


def numbers(path, lines, width):
    """The rows of (line number, text) pairs as floats, each of exactly width finite values."""
    rows = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise MeasError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    return rows


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such waveform file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasError(f"{path}: empty waveform file")

    columns = lines[0][1].split()
    if columns[0].lower() != "time":
        raise MeasError(f"{path}:{lines[0][0]}: header must start with time, found {columns[0]!r}")
    names = [net_name(column) for column in columns[1:]]
    for name in names:
        if names.count(name) > 1:
            raise MeasError(f"{path}: net {name} appears in more than one column")

    rows = numbers(path, lines[1:], len(columns))
    for (number, _), row, before in zip(lines[2:], rows[1:], rows):
        if row[0] < before[0]:
            raise MeasError(f"{path}:{number}: time goes backwards")
    if len(rows) < 2:
        raise MeasError(f"{path}: fewer than two time points")

    data = np.array(rows)
    return Waves(path, data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)})


def crossings(t, v, level, direction="both"):
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {', '.join(DIRECTIONS)}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    # samples sitting exactly on the level carry no side, so a touch is not a crossing
    side = np.sign(v - level)
    decided = np.flatnonzero(side)
    if decided.size < 2:
        return np.empty(0)
    before = decided[:-1]
    after = decided[1:]
    change = side[before] != side[after]
    if direction == "rising":
        change &= side[after] > 0
    elif direction == "falling":
        change &= side[after] < 0
    first = before[change]

    # interpolate on the segment that leaves the last decided sample
    step = t[first + 1] - t[first]
    return t[first] + (level - v[first]) * step / (v[first + 1] - v[first])


def value_at(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise MeasError(f"time {time * 1e9:g} ns lies outside the waveform")
    return float(np.interp(time, t, v))


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such table")
    with path.open(newline="") as handle:
        lines = [(number, line) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise MeasError(f"{path}: empty table")

    header = [field.strip().lower() for field in next(csv.reader([lines[0][1]]))]
    if header != list(columns):
        raise MeasError(f"{path}: header must be {','.join(columns)}, found {','.join(header)}")

    rows = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(columns) or not all(fields):
            raise MeasError(f"{path}:{number}: expected {len(columns)} non-empty fields in {line.strip()!r}")
        rows.append((number, dict(zip(columns, fields))))
    if not rows:
        raise MeasError(f"{path}: no rows")
    return rows


def parse_time_ns(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{path}:{number}: {text!r} is not a time in ns") from None
    if not math.isfinite(value):
        raise MeasError(f"{path}:{number}: {text!r} is not a time in ns")
    return value / 1e9


def parse_word(path, number, text):
    try:
        value = int(text, 16)
    except ValueError:
        raise MeasError(f"{path}:{number}: {text!r} is not a hex word") from None
    if not 0 <= value < 1 << WORD_BITS:
        raise MeasError(f"{path}:{number}: {text} does not fit in {WORD_BITS} bits")
    return value


def bit(word, index):
    return (word >> index) & 1


def dout(index):
    return f"dout{index}"


def report(figures):
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def run(program, main, argv=None):
    try:
        report(main(argv))
    except MeasError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
