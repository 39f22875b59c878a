# ---------------------------------------------------------------------------
# residue.py  Residue fit and output swing from a transient run
# ---------------------------------------------------------------------------

import dataclasses
import math
import sys

from anistage.measure import waveform
from anistage.measure.waveform import MeasureError

DIGITS      = (-1, 0, 1)
SWAPS       = (1, -1)       # N, +1 with swap low
PIVOT_FLOOR = 1e-12         # relative to the largest entry of the normal matrix


@dataclasses.dataclass(frozen=True)
class Sample:
    x: float            # V, differential input
    digit: int          # d
    swap: int           # N
    vref: float         # V
    residue: float      # V, measured r

    @property
    def ideal(self):
        """u = 2x − d·vref."""
        return 2 * self.x - self.digit * self.vref

    @property
    def swapped(self):
        """N·(x − d·vref), the term that carries the capacitor mismatch."""
        return self.swap * (self.x - self.digit * self.vref)


@dataclasses.dataclass(frozen=True)
class Fit:
    """r = a·u + b·N·(x − d·vref) + c, with a = 1 + dg, b = dC·(1 + dg) and c the offset."""

    a: float
    b: float
    c: float

    def model(self, sample):
        return self.a * sample.ideal + self.b * sample.swapped + self.c

    def error(self, sample):
        return sample.residue - self.model(sample)


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------

def choice(entry, key, allowed, where):
    value = waveform.number(entry, key, where)
    if value not in allowed:
        raise MeasureError(f"{where} \"{key}\" is {value:g}, not one of {', '.join(map(str, allowed))}")
    return int(value)


def read_inputs(schedule):
    """(t, x, d, N) of every sample in the schedule."""
    inputs = []
    for index, entry in enumerate(waveform.samples(schedule)):
        where = f"sample {index}"
        inputs.append((waveform.number(entry, "t", where), waveform.number(entry, "x", where),
                       choice(entry, "d", DIGITS, where), choice(entry, "n", SWAPS, where)))
    return inputs


def inner_half(samples):
    largest = max(abs(sample.ideal) for sample in samples)
    return [sample for sample in samples if abs(sample.ideal) <= largest / 2]


# ---------------------------------------------------------------------------
# Least-squares fit
# ---------------------------------------------------------------------------

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, refusing a matrix that is singular or nearly so."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    floor = PIVOT_FLOOR * max(abs(value) for row in matrix for value in row)

    # elimination
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0 or abs(rows[pivot][column]) < floor:
            raise MeasureError("the normal equations of the residue fit are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]

    # back substitution
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def fit(samples):
    """Least-squares a, b and c over the inner half of the samples."""
    inner = inner_half(samples)
    if {sample.swap for sample in inner} != set(SWAPS):
        raise MeasureError("the inner half of the samples holds one swap state only")
    if len({sample.digit * sample.vref - sample.x for sample in inner}) < 2:
        raise MeasureError("the inner half of the samples holds one value of d·vref − x only")

    terms = [(sample.ideal, sample.swapped, 1.0) for sample in inner]
    matrix = [[sum(term[i] * term[j] for term in terms) for j in range(3)] for i in range(3)]
    vector = [sum(term[i] * sample.residue for term, sample in zip(terms, inner)) for i in range(3)]
    return Fit(*solve(matrix, vector))


def rms_error(samples, result):
    return math.sqrt(sum(result.error(sample) ** 2 for sample in samples) / len(samples))


# ---------------------------------------------------------------------------
# Swing
# ---------------------------------------------------------------------------

def swing(samples, result, limit):
    """Peak-to-peak differential output up to the smallest |r| whose error from the fit exceeds the limit."""
    outside = [abs(sample.residue) for sample in samples if abs(result.error(sample)) > limit]
    first_outside = min(outside, default=math.inf)
    within = [abs(sample.residue) for sample in samples if abs(sample.residue) < first_outside]
    return 2 * max(within, default=0.0)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def measure(schedule, folder):
    common_mode = waveform.CommonMode.from_schedule(schedule)
    vref = waveform.positive(schedule, "vref")
    limit = waveform.positive(schedule, "line_limit_v")
    inputs = read_inputs(schedule)
    wave = waveform.read_waveform(waveform.path_of(schedule, folder))

    points = [wave.point(time) for time, *_ in inputs]
    common_mode.check(points)
    samples = [Sample(x, digit, swap, vref, point.differential)
               for (_, x, digit, swap), point in zip(inputs, points)]

    result = fit(samples)
    return [("swing_vpp", swing(samples, result, limit)),
            ("dc_pct", 100 * result.b / result.a),
            ("dg_pct", 100 * (result.a - 1)),
            ("offset_mv", 1000 * result.c),
            ("fit_rms_mv", 1000 * rms_error(inner_half(samples), result)),
            ("samples", len(samples))]


if __name__ == "__main__":
    sys.exit(waveform.run("residue", measure, "swing_vpp"))
