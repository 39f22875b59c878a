# ---------------------------------------------------------------------------
# settle.py  Settling error of the residue from a transient run
# ---------------------------------------------------------------------------

import dataclasses
import re
import sys

from anistage.measure import waveform
from anistage.measure.waveform import MeasureError

FINAL_FLOOR = 1e-3      # V, smallest |r(t_final)| to take a relative error against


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


def measure(schedule, folder):
    common_mode = waveform.CommonMode.from_schedule(schedule)
    times = read_times(schedule)
    wave = waveform.read_waveform(waveform.path_of(schedule, folder))

    cases = [Case(name, wave.point(t_settle), wave.point(t_final)) for name, t_settle, t_final in times]
    common_mode.check([point for case in cases for point in (case.settle, case.final)])
    for case in cases:
        if abs(case.final.differential) < FINAL_FLOOR:
            raise MeasureError(f"{case.name}: the final residue is {1000 * case.final.differential:.4g} mV, "
                               f"below {1000 * FINAL_FLOOR:g} mV")

    figures = [(f"{case.name}_pct", case.error_pct) for case in cases]
    return figures + [("error_pct", max(case.error_pct for case in cases))]


if __name__ == "__main__":
    sys.exit(waveform.run("settle", measure, "error_pct"))
