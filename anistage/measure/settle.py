# ---------------------------------------------------------------------------
# settle.py  Settling error of the residue from a transient run
# ---------------------------------------------------------------------------

import dataclasses
import re
import sys

from anistage.measure import waveform
from anistage.measure.waveform import MeasureError

FINAL_FLOOR = 1e-3      # V, smallest |r(t_final)| to take a relative error against
SLEW_SPAN   = 2e-9      # s, over which the steepest slope of a case is taken
SLEW_AFTER  = 4e-9      # s after phi2 rises, past the charge sharing with the next stage


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    settle: waveform.Point
    final: waveform.Point

    @property
    def error_pct(self):
        return 100 * abs(self.settle.differential - self.final.differential) / abs(self.final.differential)


def read_times(schedule):
    """(name, t_settle, t_final) of every case in the schedule."""
    times = []
    for index, entry in enumerate(waveform.samples(schedule)):
        where = f"sample {index}"
        name = waveform.field(entry, "name", where)
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name, re.ASCII):
            raise MeasureError(f"{where} \"name\" is not a word of letters, digits and underscores")
        if any(name == other for other, _, _ in times):
            raise MeasureError(f"{where} repeats the name {name}")
        times.append((name, waveform.number(entry, "t_settle", where), waveform.number(entry, "t_final", where)))
    return times


def read_windows(schedule, count):
    """(rise, end) of every case's fine-step window, and the accuracy (relative) of its settling time, where
    the schedule asks for them; None otherwise."""
    if "accuracy_pct" not in schedule:
        return None
    accuracy = waveform.positive(schedule, "accuracy_pct") / 100
    windows = []
    for index, entry in enumerate(waveform.samples(schedule)[:count]):
        where = f"sample {index}"
        rise, end = waveform.number(entry, "t_rise", where), waveform.number(entry, "t_window", where)
        if not rise < end:
            raise MeasureError(f"{where} \"t_window\" is not after \"t_rise\"")
        windows.append((rise, end))
    return accuracy, windows


def settling_time(wave, final, rise, end, accuracy):
    """Time from rise to the last instant before end at which the relative error still reaches accuracy,
    linear between rows, or None where it reaches it at end."""
    rows = wave.rows(rise, end)
    errors = [abs(point.differential - final) / abs(final) for point in rows]
    if errors[-1] >= accuracy:
        return None
    last = max((index for index, error in enumerate(errors) if error >= accuracy), default=None)
    if last is None:
        return 0.0
    before, after = rows[last], rows[last + 1]
    fraction = (errors[last] - accuracy) / (errors[last] - errors[last + 1])
    return before.time + fraction * (after.time - before.time) - rise


def steepest_slew(wave, rise, end):
    """The steepest change per side of the differential output over SLEW_SPAN, from SLEW_AFTER after rise to
    end, in V/s."""
    start, stop = rise + SLEW_AFTER, end - SLEW_SPAN
    if stop <= start:
        raise MeasureError(f"the window of {1e9 * (end - rise):.4g} ns is too short for the slew rate")
    times = [row.time for row in wave.rows(start, stop)]
    return max(abs(wave.point(time + SLEW_SPAN).differential - wave.point(time).differential)
               for time in times) / SLEW_SPAN / 2


def measure(schedule, folder):
    common_mode = waveform.CommonMode.from_schedule(schedule)
    times = read_times(schedule)
    windows = read_windows(schedule, len(times))
    wave = waveform.read_waveform(waveform.path_of(schedule, folder))

    cases = [Case(name, wave.point(t_settle), wave.point(t_final)) for name, t_settle, t_final in times]
    common_mode.check([point for case in cases for point in (case.settle, case.final)])
    for case in cases:
        if abs(case.final.differential) < FINAL_FLOOR:
            raise MeasureError(f"{case.name}: the final residue is {1000 * case.final.differential:.4g} mV, "
                               f"below {1000 * FINAL_FLOOR:g} mV")

    figures = [(f"{case.name}_pct", case.error_pct) for case in cases]
    figures.append(("error_pct", max(case.error_pct for case in cases)))
    if windows is not None:
        accuracy, spans = windows
        found = [settling_time(wave, case.final.differential, rise, end, accuracy)
                 for case, (rise, end) in zip(cases, spans)]
        late = [case.name for case, time in zip(cases, found) if time is None]
        if late:
            figures.append(("time_ns", f"failed, the error of {', '.join(late)} still reaches {100 * accuracy:g} % "
                                       "at the end of its window"))
        else:
            figures.append(("time_ns", 1e9 * max(found)))
        figures.append(("slew_vus", 1e-6 * min(steepest_slew(wave, rise, end) for rise, end in spans)))
    return figures


if __name__ == "__main__":
    sys.exit(waveform.run("settle", measure, "error_pct"))
