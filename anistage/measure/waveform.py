# ---------------------------------------------------------------------------
# waveform.py  Transient output reader shared by the measurements
# ---------------------------------------------------------------------------

import bisect
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

PASS, FAIL, ERROR = 0, 1, 2

COLUMNS = 3     # time, v(voutp), v(voutn)


class MeasureError(RuntimeError):
    pass


class CommonModeOff(Exception):
    def __init__(self, offset, time):
        super().__init__(offset, time)
        self.offset = offset
        self.time = time

    def __str__(self):
        return f"the output common mode is off by {1000 * self.offset:.4g} mV at {1e9 * self.time:.6g} ns"


@dataclasses.dataclass(frozen=True)
class Point:
    time: float
    differential: float     # V, voutp - voutn
    common: float           # V, (voutp + voutn)/2


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

def read_text(path, what):
    """The text of a file, or a MeasureError that names it as what."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable {what} ({error})") from None


def read_schedule(path):
    path = Path(path)
    try:
        schedule = json.loads(read_text(path, "schedule"))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: unreadable schedule ({error})") from None
    if not isinstance(schedule, dict):
        raise MeasureError(f"{path}: the schedule is not a JSON object")
    return schedule


def field(entry, key, where="schedule"):
    if not isinstance(entry, dict):
        raise MeasureError(f"{where} is not a JSON object")
    if key not in entry:
        raise MeasureError(f"{where} has no \"{key}\"")
    return entry[key]


def number(entry, key, where="schedule"):
    value = field(entry, key, where)
    # JSON true and false load as bool, which Python would take as 1 and 0.
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where} \"{key}\" is not a number")
    return float(value)


def positive(entry, key, where="schedule"):
    value = number(entry, key, where)
    if value <= 0:
        raise MeasureError(f"{where} \"{key}\" is not positive")
    return value


def samples(schedule):
    entries = field(schedule, "samples")
    if not isinstance(entries, list):
        raise MeasureError("schedule \"samples\" is not a list")
    if not entries:
        raise MeasureError("schedule \"samples\" is empty")
    return entries


# ---------------------------------------------------------------------------
# Waveform
# ---------------------------------------------------------------------------

def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


class Waveform:
    """Rows of wrdata output, interpolated linearly between them."""

    def __init__(self, times, voutp, voutn, name="waveform"):
        self.times = times
        self.voutp = voutp
        self.voutn = voutn
        self.name = name

    def at(self, time):
        """(voutp, voutn) at a time, from the last row at that time if one falls on it."""
        if not self.times[0] <= time <= self.times[-1]:
            raise MeasureError(f"{self.name}: {1e9 * time:.6g} ns is outside the run "
                               f"({1e9 * self.times[0]:.6g} to {1e9 * self.times[-1]:.6g} ns)")
        after = bisect.bisect_right(self.times, time)
        before = after - 1
        if self.times[before] == time:
            return self.voutp[before], self.voutn[before]
        weight = (time - self.times[before]) / (self.times[after] - self.times[before])
        return (self.voutp[before] + weight * (self.voutp[after] - self.voutp[before]),
                self.voutn[before] + weight * (self.voutn[after] - self.voutn[before]))

    def point(self, time):
        voutp, voutn = self.at(time)
        return Point(time, voutp - voutn, (voutp + voutn) / 2)

    def rows(self, start, stop):
        """Points at start and stop and at every row between them."""
        self.at(start)
        self.at(stop)
        first, last = bisect.bisect_right(self.times, start), bisect.bisect_left(self.times, stop)
        return [self.point(start), *(self.point(time) for time in self.times[first:last]), self.point(stop)]


def read_table(path, count=None):
    """(header, columns) of wrdata output, a time column first and then one column a vector, count of them all
    where given."""
    path = Path(path)
    lines = read_text(path, "waveform").splitlines()

    # header
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0].split()
    if len(header) != (count or len(header)) or len(header) < 2 or any(is_number(word) for word in header):
        raise MeasureError(f"{path.name} line 1 is not a header of {f'{count} ' if count else ''}vector names")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path.name} line 1 repeats a vector name")

    # rows
    columns = [[] for _ in header]
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path.name} line {line_number} holds {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path.name} line {line_number} can't be read as numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {line_number} holds a value that is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise MeasureError(f"{path.name} line {line_number} goes back in time")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path.name} needs at least 2 data rows but holds {len(columns[0])}")
    return header, columns


def read_waveform(path):
    _, (times, voutp, voutn) = read_table(path, COLUMNS)
    return Waveform(times, voutp, voutn, Path(path).name)


def path_of(schedule, folder):
    name = field(schedule, "waveform")
    if not isinstance(name, str) or not name:
        raise MeasureError("schedule \"waveform\" is not a file name")
    return Path(folder) / f"{name}.txt"


# ---------------------------------------------------------------------------
# Common mode
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CommonMode:
    vcmo: float     # V
    limit: float    # V, largest |cm - vcmo|

    @classmethod
    def from_schedule(cls, schedule):
        return cls(number(schedule, "vcmo"), positive(schedule, "cm_limit_v"))

    def check(self, points):
        """Raise CommonModeOff for the point furthest from vcmo, when it is beyond the limit."""
        worst = max(points, key=lambda point: abs(point.common - self.vcmo))
        if abs(worst.common - self.vcmo) > self.limit:
            raise CommonModeOff(abs(worst.common - self.vcmo), worst.time)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run(program, measure, figure, argv=None):
    """Exit status of one measurement, with its figures on stdout or the reason it gave none on stderr."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: {program} SCHEDULE", file=sys.stderr)
        return ERROR
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return ERROR

    try:
        figures = measure(read_schedule(argv[0]), folder)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return ERROR
    except CommonModeOff as error:
        print(f"{figure} = failed, {error}")
        return FAIL

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return PASS
