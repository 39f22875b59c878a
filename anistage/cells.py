# ---------------------------------------------------------------------------
# cells.py  Parameters of the drawn cells, shared by layout and schematic
# ---------------------------------------------------------------------------

import dataclasses
import math

from .layout import tech

DEVICES = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    """A thick-oxide transistor: total width w and length l in um, split into fingers, with one dummy at each end."""

    kind: str
    w: float
    l: float
    fingers: int = 1
    kit: str = "sky130A"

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
    return Gate(kind, tuple(inputs), Mos("n", LOGIC_N * n_series, LOGIC_L, 1, kit),
                Mos("p", LOGIC_P * p_series, LOGIC_L, 1, kit))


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

def tgate(w=10.0, l=0.5, fingers=2, kit="sky130A"):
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
# MiM array
# ---------------------------------------------------------------------------

def mim_array(units):
    """(rows, columns, dummies) of the common-centroid array of Cs and Cf of both halves, units a capacitor.

    The 4·units active cells fill a near-square core, and a ring of dummies and any gap in the core's last row
    are dummies.
    """
    if not isinstance(units, int) or units < 1:
        raise ParameterError(f"units must be a whole number of at least 1, not {units!r}")
    active = 4 * units
    columns = 2 * math.ceil(math.sqrt(active) / 2)
    rows = math.ceil(active / columns)
    return rows + 2, columns + 2, (rows + 2) * (columns + 2) - active
