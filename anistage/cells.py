# ---------------------------------------------------------------------------
# cells.py  Parameters of the drawn cells, shared by layout and schematic
# ---------------------------------------------------------------------------

import dataclasses
import math

from .layout import tech
from .parameters import DEVICES, SWITCH_L, fingers


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    """A thick-oxide transistor: total width w and length l in um, split into fingers, with one dummy at each end
    unless dummies is off."""

    kind: str
    w: float
    l: float
    fingers: int = 1
    kit: str = "sky130A"
    dummies: bool = True

    def __post_init__(self):
        tech.kit_root(self.kit)
        if self.kind not in DEVICES:
            raise ParameterError(f"kind must be 'n' or 'p', not {self.kind!r}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ParameterError(f"fingers must be a whole number of at least 1, not {self.fingers!r}")
        limits = tech.device_range(self.device, self.kit)
        low, high = limits["l"]
        if not low <= self.l <= high:
            raise ParameterError(f"L = {self.l} um is outside the kit's range for {self.device} ({low} to {high} um)")
        low, high = limits["w"]
        if not low <= self.finger_w <= high:
            raise ParameterError(f"W = {self.w} um over {self.fingers} fingers gives {self.finger_w:g} um a finger, "
                                 f"outside the kit's range for {self.device} ({low} to {high} um)")
        for name, value in (("W", self.finger_w), ("L", self.l)):
            if abs(value * 1000 / tech.GRID - round(value * 1000 / tech.GRID)) > 1e-6:
                raise ParameterError(f"{name} of a finger ({value:g} um) is off the {tech.GRID} nm grid")

    @property
    def device(self):
        return DEVICES[self.kind]

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"

    @property
    def finger_w(self):
        return self.w / self.fingers

    @property
    def dummy_net(self):
        """The net that the right-hand dummy shares: source for an even finger count, else drain."""
        return "s" if self.fingers % 2 == 0 else "d"


@dataclasses.dataclass(frozen=True)
class Inverter:
    """A thick-oxide inverter on vddd, the driver of a transmission gate."""

    n: Mos
    p: Mos


@dataclasses.dataclass(frozen=True)
class TGate:
    """A transmission gate: nfet and pfet in parallel between a and b, en high closes it."""

    n: Mos
    p: Mos
    driver: Inverter


@dataclasses.dataclass(frozen=True)
class SwapSwitch:
    """The switches of one capacitor bottom plate in phase 2: to the output, vrefp, vrefn and vcm."""

    gate: TGate
    throws: tuple = ("out", "vrefp", "vrefn", "vcm")


# ---------------------------------------------------------------------------
# Logic gates
# ---------------------------------------------------------------------------

LOGIC_L = 0.5   # um, every logic device
LOGIC_N = 1.0   # um, nfet of a minimum inverter
LOGIC_P = 2.0   # um, pfet of a minimum inverter
GATE_KINDS = {"inv": (1, 1), "nand": (2, 3), "nor": (2, 2)}   # kind: least and most inputs


@dataclasses.dataclass(frozen=True)
class Gate:
    """Static CMOS on vddd: inv, nand (series nfets) or nor (series pfets), one nfet and one pfet an input."""

    kind: str
    inputs: tuple
    n: Mos
    p: Mos

    def __post_init__(self):
        if self.kind not in GATE_KINDS:
            raise ParameterError(f"kind must be one of {', '.join(GATE_KINDS)}, not {self.kind!r}")
        low, high = GATE_KINDS[self.kind]
        if not low <= len(self.inputs) <= high:
            raise ParameterError(f"a {self.kind} gate takes {low} to {high} inputs, not {len(self.inputs)}")
        if len(set(self.inputs)) != len(self.inputs):
            raise ParameterError(f"the inputs {', '.join(self.inputs)} repeat a name")
        if (self.n.kind, self.p.kind) != ("n", "p"):
            raise ParameterError("a gate takes an nfet and then a pfet")


def gate(kind, inputs, kit="sky130A"):
    """The series devices are widened by the input count, so that the gate drives as a minimum inverter does."""
    count = len(inputs)
    n_series = count if kind == "nand" else 1
    p_series = count if kind == "nor" else 1
    return Gate(kind, tuple(inputs), Mos("n", LOGIC_N * n_series, LOGIC_L, 1, kit, dummies=False),
                Mos("p", LOGIC_P * p_series, LOGIC_L, 1, kit, dummies=False))


def gates(kit="sky130A"):
    """The logic gates of the control logic, by name."""
    return {
        "inv":   gate("inv", ("a",), kit),
        "nand2": gate("nand", ("a", "b"), kit),
        "nand3": gate("nand", ("a", "b", "c"), kit),
        "nor2":  gate("nor", ("a", "b"), kit),
    }


# ---------------------------------------------------------------------------
# Catalogue
# ---------------------------------------------------------------------------

def tgate(w=10.0, l=SWITCH_L, fingers=2, kit="sky130A"):
    driver = Inverter(Mos("n", 1.0, 0.5, 1, kit), Mos("p", 2.0, 0.5, 1, kit))
    return TGate(Mos("n", w, l, fingers, kit), Mos("p", w, l, fingers, kit), driver)


def catalogue(kit="sky130A"):
    """Every primitive cell that is signed off, by name."""
    return {
        "hvnfet_gr": Mos("n", 40.0, 1.0, 4, kit),
        "hvpfet_gr": Mos("p", 40.0, 1.0, 4, kit),
        "tgate": tgate(kit=kit),
        "swapsw": SwapSwitch(tgate(kit=kit)),
    }


# ---------------------------------------------------------------------------
# Stage switches
# ---------------------------------------------------------------------------

DRIVER_L      = LOGIC_L
DRIVER_N      = LOGIC_N  # um, least driver nfet
DRIVER_PER_UM = 1 / 16  # um of driver nfet for each um of switch device
PLATE_THROWS  = ("vin", "out", "vrefp", "vrefn", "vcm")


def switch(width, length=SWITCH_L, kit="sky130A"):
    """The transmission gate of a stage switch: nfet and pfet of one width, fingered as the sizing does, and a
    driver sized to them."""
    def device(kind, total, l):
        count, finger = fingers(total)
        return Mos(kind, round(count * finger, 4), l, count, kit, dummies=False)

    driver = max(DRIVER_N, round(width * DRIVER_PER_UM, 2))
    return TGate(device("n", width, length), device("p", width, length),
                 Inverter(device("n", driver, DRIVER_L), device("p", 2 * driver, DRIVER_L)))


def switches(design, kit="sky130A"):
    """The switch cells of the stage from a sizing result, by name."""
    sized = design["switches_um"]
    plate = switch(float(sized["plate"]), kit=kit)
    cmfb = design["cmfb"]
    return {
        "tgplate": plate,
        "tgtop": switch(float(sized["top"]), kit=kit),
        "tgcm": switch(float(cmfb["switch_w_um"]), float(cmfb["switch_l_um"]), kit),
        "platesw": SwapSwitch(plate, PLATE_THROWS),
    }


def sized(design, kit="sky130A"):
    """The switch cells and the capacitor array of a sizing result, by name."""
    capacitors = design["capacitors"]
    units = int(capacitors["units"])
    if units != capacitors["units"]:
        raise ParameterError(f"{capacitors['units']} MiM units a capacitor is not a whole number")
    return {**switches(design, kit), "caparray": mim_array(units, float(capacitors["unit_side_um"]))}


# ---------------------------------------------------------------------------
# MiM array
# ---------------------------------------------------------------------------

CAPACITORS = ("sp", "fp", "sn", "fn")   # Cs and Cf of half p, then of half n
DUMMY = "dummy"
MIM_UNITS = (1, 50)


@dataclasses.dataclass(frozen=True)
class MimArray:
    """The common-centroid array of Cs and Cf of both halves: grid[row][column] names the capacitor of each
    unit, row 0 at the bottom, with a ring of dummies around the core."""

    units: int
    side: float
    grid: tuple

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])

    @property
    def dummies(self):
        return sum(row.count(DUMMY) for row in self.grid)

    def half(self, column):
        """'p' or 'n' for a core column, None for a ring column."""
        found = {name[1] for row in self.grid for name in (row[column],) if name != DUMMY}
        return found.pop() if found else None


def mim_core(units):
    """(rows, columns) of the core: columns a multiple of four, so that each half takes mirrored column pairs."""
    if isinstance(units, bool) or not isinstance(units, int) or not MIM_UNITS[0] <= units <= MIM_UNITS[1]:
        raise ParameterError(f"the MiM array takes {MIM_UNITS[0]} to {MIM_UNITS[1]} units a capacitor, "
                             f"not {units!r}")
    active = 4 * units
    columns = 4 * max(1, math.ceil(math.sqrt(active) / 4))
    return math.ceil(active / columns), columns


def mim_array(units, side=6.0):
    """Cs and Cf of both halves placed as point-mirrored pairs of units about the core's centre.

    Column pairs (c, C - 1 - c) go to the halves, so each half's columns mirror onto themselves and the
    top-plate straps of one half run over its own units only. Inside a half, each mirrored pair of units goes
    to one capacitor, so every capacitor's centroid is the core's centre. Pairs left over are dummies in the
    core. With an odd count the pair nearest the centre is split between Cs and Cf of its half, which moves
    their centroids apart by about one pitch over the count.
    """
    rows, columns = mim_core(units)
    core = [[DUMMY] * columns for _ in range(rows)]

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    # column pairs go p, n, n, p from the outside in, which brings the halves' second moments closer than
    # alternating does
    def half_of(column):
        return "p" if min(column, columns - 1 - column) % 4 in (0, 3) else "n"

    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for half in ("p", "n"):
        own = [column for column in range(columns) if half_of(column) == half]
        rank = {column: index for index, column in enumerate(own)}
        pairs = [(row, column) for row in range(rows) for column in own if (row, column) < mirror(row, column)]
        pairs.sort(key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
        if units % 2:
            split = pairs.pop(0)
            core[split[0]][split[1]] = f"s{half}"
            row, column = mirror(*split)
            core[row][column] = f"f{half}"
        # The nearest pairs are used, outermost first, each to the capacitor with the smaller second moment so
        # far, which leaves a quadratic gradient little to tell Cs from Cf.
        whole = units // 2
        chosen = {"s": [], "f": []}
        moment = {"s": 0.0, "f": 0.0}
        for cell in reversed(pairs[:2 * whole]):
            distance = (cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2
            open_ = [name for name in ("s", "f") if len(chosen[name]) < whole]
            name = min(open_, key=lambda one: (moment[one], (cell[0] + rank[cell[1]] + (one == "f")) % 2))
            chosen[name].append(cell)
            moment[name] += distance
        for name, cells in chosen.items():
            for cell in cells:
                for row, column in (cell, mirror(*cell)):
                    core[row][column] = f"{name}{half}"

    ring = [DUMMY] * (columns + 2)
    grid = [ring] + [[DUMMY, *row, DUMMY] for row in core] + [ring]
    return MimArray(units, side, tuple(tuple(row) for row in grid))
