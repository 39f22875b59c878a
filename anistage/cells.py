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
# Stage switches
# ---------------------------------------------------------------------------

DRIVER_L      = 0.5     # um
DRIVER_N      = 1.0     # um, least driver nfet
DRIVER_PER_UM = 1 / 16  # um of driver nfet for each um of switch device
PLATE_THROWS  = ("vin", "out", "vrefp", "vrefn", "vcm")


def switch(width, length=0.5, kit="sky130A"):
    """The transmission gate of a stage switch: nfet and pfet of one width, fingered as the sizing does, and a
    driver sized to them."""
    # imported here, because the sizing's gm/ID sweep imports this module
    from .budget import sizing

    def device(kind, total, l):
        count, finger = sizing.fingers(total)
        return Mos(kind, round(count * finger, 4), l, count, kit)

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
