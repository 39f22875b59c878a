# ---------------------------------------------------------------------------
# ota.py  Folded-cascode OTA and its loop evaluated at one corner
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from ..gmid import lookup
from . import residue
from .mim import mim

# ---------------------------------------------------------------------------
# Topology and fixed choices
# ---------------------------------------------------------------------------

# device groups of one half, pfet input pair
GROUPS = ("in", "tail", "nsrc", "ncas", "pcas", "psrc")
DEVICE = {"in": "pfet_g5v0d10v5", "tail": "pfet_g5v0d10v5", "nsrc": "nfet_g5v0d10v5",
          "ncas": "nfet_g5v0d10v5", "pcas": "pfet_g5v0d10v5", "psrc": "pfet_g5v0d10v5"}
# Each bottom plate has five gates (vin, out, vrefp, vrefn, vcm) of one width, and the
# top plates one gate to vcmi for both capacitors.
SWITCHES = ("plate", "top")

HEADROOM   = 0.1        # V above vdsat that every device keeps, the plan's swing rule
UNIT_SIDE  = 6.0        # um, drawn side of one square MiM unit
CMFB_CAP   = 100e-15    # F per side, the CMFB sense capacitors seen at the output
WIRE_TOP   = 20e-15     # F per side, summing-node wiring
WIRE_OUT   = 30e-15     # F per side, output wiring to Cf and the next stage
BIAS_MA    = 0.1        # mA, ibias (10 uA) and four bias branches of about 20 uA
FLICKER_LOW = 12.5e3    # Hz, 1/(800 periods): the span that the static noise check sees


class BudgetError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    """The sizing variables: gm/ID (1/V, at tt) and L (um) a group, currents (A), MiM units and vcmi (V)."""

    gm_id:  dict
    length: dict
    tail:   float
    branch: float       # current of the output branch, each side
    units:  float       # MiM units in each of Cs and Cf
    vcmi:   float

    def current(self, group):
        return {"in": self.tail / 2, "tail": self.tail, "nsrc": self.tail / 2 + self.branch}.get(group, self.branch)


# ---------------------------------------------------------------------------
# One device at one corner
# ---------------------------------------------------------------------------

NEEDED = ("id", "gm", "gds", "gmb", "vdsat", "cgg", "cdd", "sth", "sfl")


@dataclasses.dataclass
class Point:
    vgs:   float
    vds:   float
    vsb:   float
    width: float
    values: dict        # per um, except vdsat

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name] * (1.0 if name == "vdsat" else self.width)
        raise AttributeError(name)


class Tables:
    """The gm/ID tables that the corners read, with the quantities of each table stacked for one interpolation.

    override maps a process to the process whose tables stand in for it (a planted sizing change).
    """

    def __init__(self, root=None, override=None):
        self.root, self.override = root, dict(override or {})
        self.tables, self.switches, self.stacks = {}, {}, {}

    def table(self, process, device):
        key = (process, device)
        if key not in self.tables:
            self.tables[key] = lookup.load(self.override.get(process, process), device, root=self.root)
        return self.tables[key]

    def switch(self, process):
        if process not in self.switches:
            self.switches[process] = lookup.load_switch(self.override.get(process, process), root=self.root)
        return self.switches[process]

    def flicker_exponent(self, process, device, temp, l):
        table = self.table(process, device)
        return float(np.interp(l, table.data["L"], table.data["EF"][table.temperature_index(temp)]))

    def gates(self, process, device):
        return self.table(process, device).data["VGS"]

    def stack(self, process, device, temp):
        key = (process, device, temp)
        if key not in self.stacks:
            table = self.table(process, device)
            names = [name for name in NEEDED if name in table.data]
            if "sth" not in names or "sfl" not in names:
                raise BudgetError(f"{table.path} holds no noise; run `make tables` with noise")
            index = table.temperature_index(temp)
            stacked = np.stack([table.data[name][index] for name in names])          # (Q, L, VGS, VDS, VSB)
            self.stacks[key] = (names, np.ascontiguousarray(stacked.transpose(1, 3, 4, 0, 2)))
        return self.stacks[key]

    def curves(self, process, device, temp, l, vds, vsb):
        """{quantity: values over VGS} at one L, VDS and VSB, linear in each."""
        table = self.table(process, device)
        names, stacked = self.stack(process, device, temp)
        picks = []
        for axis, value in (("L", l), ("VDS", vds), ("VSB", vsb)):
            points = table.data[axis]
            if not points[0] - 1e-9 <= value <= points[-1] + 1e-9:
                raise BudgetError(f"{axis} = {value:.4g} is outside the {table.corner} {device} table "
                                  f"({points[0]:g} to {points[-1]:g})")
            if points.size == 1:
                picks.append((slice(0, 1), np.array([1.0])))
                continue
            at = min(max(int(np.searchsorted(points, value, side="right")) - 1, 0), points.size - 2)
            fraction = min(max((value - points[at]) / (points[at + 1] - points[at]), 0.0), 1.0)
            picks.append((slice(at, at + 2), np.array([1.0 - fraction, fraction])))
        (lengths, wl), (drains, wd), (bulks, wb) = picks
        block = stacked[lengths, drains, bulks]
        weights = (wl[:, None, None] * wd[None, :, None] * wb[None, None, :]).ravel()
        values = weights @ block.reshape(weights.size, -1)
        return dict(zip(names, values.reshape(len(names), -1)))


def at_current(tables, corner, group, l, width, current, vds, vsb):
    device = DEVICE[group]
    gates = tables.gates(corner.process, device)
    curves = tables.curves(corner.process, device, corner.temp, l, vds, vsb)
    ids = curves["id"]
    target = current / width
    rising = np.nonzero(np.diff(ids) > 0)[0]
    if target >= ids[-1] or target <= 0:
        raise BudgetError(f"{group} at {corner.name}: {target * 1e6:.3g} uA/um is beyond the table at L = {l:.3g} um")
    start = rising[0] if rising.size else 0
    vgs = float(np.interp(target, ids[start:], gates[start:]))
    values = {name: float(np.interp(vgs, gates, curve)) for name, curve in curves.items()}
    return Point(vgs, vds, vsb, width, values)


def at_gm_id(tables, corner, group, l, gm_id, vds, vsb):
    """(VGS, ID/W) where the group runs at gm/ID, on the branch above the last gm/ID peak."""
    device = DEVICE[group]
    gates = tables.gates(corner.process, device)
    curves = tables.curves(corner.process, device, corner.temp, l, vds, vsb)
    gm, current = curves["gm"], curves["id"]
    valid = (current > 0) & (gm > 0)
    ratio = np.where(valid, gm / np.where(valid, current, 1.0), -np.inf)
    start = ratio.size - 1
    while start > 0 and valid[start - 1] and ratio[start - 1] > ratio[start]:
        start -= 1
    branch = ratio[start:]
    if not branch[-1] <= gm_id <= branch[0]:
        raise BudgetError(f"{group} at {corner.name}: gm/ID = {gm_id:.3g} 1/V is outside {branch[-1]:.3g} to {branch[0]:.3g}")
    vgs = float(np.interp(gm_id, branch[::-1], gates[start:][::-1]))
    return vgs, float(np.interp(vgs, gates, current))


# ---------------------------------------------------------------------------
# Bias of every group
# ---------------------------------------------------------------------------

def bias_voltages(stage, design, points):
    """(VDS, VSB) of each group from the others' operating points, at the output common mode."""
    fold = points["nsrc"].values["vdsat"] + HEADROOM
    top = points["psrc"].values["vdsat"] + HEADROOM
    source = design.vcmi + points["in"].vgs
    return {
        "in":   (source - fold, 0.0),
        "tail": (stage.vdd - source, 0.0),
        "nsrc": (fold, 0.0),
        "ncas": (stage.vcm - fold, fold),
        "pcas": (stage.vdd - top - stage.vcm, top),
        "psrc": (top, 0.0),
    }


FIRST_GUESS = {"in": (0.6, 0.0), "tail": (0.6, 0.0), "nsrc": (0.35, 0.0), "ncas": (1.3, 0.35), "pcas": (1.3, 0.35),
               "psrc": (0.35, 0.0)}


def clamp(vds):
    return min(max(vds, 0.05), 3.25)


def widths(stage, design, tables, corner):
    """W of every group, from gm/ID and L at the sizing corner."""
    bias, found = dict(FIRST_GUESS), {}
    for _ in range(3):
        points = {}
        for group in GROUPS:
            vds, vsb = bias[group]
            vgs, density = at_gm_id(tables, corner, group, design.length[group], design.gm_id[group], clamp(vds), vsb)
            found[group] = design.current(group) / density
            points[group] = at_current(tables, corner, group, design.length[group], found[group],
                                       design.current(group), clamp(vds), vsb)
        bias = bias_voltages(stage, design, points)
    return found


def operate(stage, design, sizes, tables, corner):
    bias, points = dict(FIRST_GUESS), {}
    for _ in range(3):
        points = {group: at_current(tables, corner, group, design.length[group], sizes[group], design.current(group),
                                    clamp(bias[group][0]), bias[group][1]) for group in GROUPS}
        bias = bias_voltages(stage, design, points)
    return points, bias


# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

def switch_widths(stage, design, tables, corners):
    """W of each transmission gate (nfet and pfet alike) for its Ron·C at the switch corner and level, MiM high."""
    matches = [one for one in corners if one.name == stage.switch_corner]
    if not matches:
        raise BudgetError(f"the specification has no corner {stage.switch_corner} for the switch share")
    corner = matches[0]
    conductance = tables.switch(corner.process).conductance(corner.temp, stage.switch_at)
    plate = design.units * mim("high").capacitance(UNIT_SIDE)
    return {"plate": plate / (stage.switch_tau * conductance), "top": 2 * plate / (stage.switch_tau * conductance)}


# ---------------------------------------------------------------------------
# The stage at one corner
# ---------------------------------------------------------------------------

def evaluate(stage, design, sizes, switches, tables, corner, accuracy):
    """Every budget figure of the sized stage at one corner; settling time is taken to the relative accuracy."""
    points, bias = operate(stage, design, sizes, tables, corner)
    inp, nsrc, ncas, pcas, psrc = (points[group] for group in ("in", "nsrc", "ncas", "pcas", "psrc"))
    unit = mim(corner.passive).capacitance(UNIT_SIDE)
    cs = cf = design.units * unit
    gate = tables.switch(corner.process)
    conductance, _ = gate.worst_conductance(corner.temp, stage.out_low, stage.switch_at)
    ron = {name: 1.0 / (conductance * switches[name]) for name in SWITCHES}
    closed = gate.capacitance(corner.temp, stage.vcm, "on")
    opened = gate.capacitance(corner.temp, stage.vcm, "off")

    # gain
    r_fold = 1.0 / (inp.gds + nsrc.gds)
    r_down = 1.0 / ncas.gds + (1.0 + (ncas.gm + ncas.gmb) / ncas.gds) * r_fold
    r_up = 1.0 / pcas.gds + (1.0 + (pcas.gm + pcas.gmb) / pcas.gds) / psrc.gds
    r_out = r_down * r_up / (r_down + r_up)
    gain = inp.gm * r_out

    # feedback factor and load
    # In hold the output carries the feedback plate with its closed out gate and four open ones, the
    # other plate's open out gate, and the next stage's two closed input gates.
    cp = inp.cgg + switches["top"] * opened + WIRE_TOP
    beta = residue.feedback_factor(cs, cf, cp)
    gates = switches["plate"] * (3 * closed + 5 * opened)
    load = 2 * cs + gates + stage.comparator + cf * (1 - beta) + CMFB_CAP + ncas.cdd + pcas.cdd + WIRE_OUT
    unity = beta * inp.gm / load

    # poles
    fold_node = inp.cdd + nsrc.cdd + ncas.cgg
    top_node = psrc.cdd + pcas.cgg
    poles = [(ncas.gm + ncas.gmb) / fold_node, (pcas.gm + pcas.gmb) / top_node,
             1.0 / (ron["plate"] * cf), 1.0 / (ron["plate"] * cs), 1.0 / (ron["plate"] * cs)]
    _, phase = residue.crossover(unity, poles)
    slew = min(design.tail / 2, design.branch) / load
    pole = residue.equivalent_pole(unity, phase) if phase > 0 else unity * 1e-3
    dynamic, slewing = residue.settling_error(stage.step, slew, unity, pole, stage.window)
    settling = residue.settling_time(stage.step, slew, unity, pole, accuracy)

    # noise, differential at the input
    sampled = residue.sampled_noise(cs, cf, cp, corner.temp)
    thermal = 2.0 * (inp.sth + nsrc.sth + psrc.sth) / inp.gm ** 2
    hold = residue.hold_noise(thermal, unity, beta)
    band = unity / 4.0
    for group in ("in", "nsrc", "psrc"):
        exponent = tables.flicker_exponent(corner.process, DEVICE[group], corner.temp, design.length[group])
        hold += 2.0 * residue.flicker_power(points[group].sfl, exponent, FLICKER_LOW, band) / inp.gm ** 2 / beta ** 2
    switching = residue.switch_noise([ron["plate"], ron["plate"]], [1.0, cs / cf], unity, corner.temp)
    noise = residue.input_noise(sampled, hold + switching)

    # swing
    low = bias["nsrc"][0] + ncas.values["vdsat"] + HEADROOM
    high = stage.vdd - bias["psrc"][0] - pcas.values["vdsat"] - HEADROOM
    return {
        "gain_db": 20 * math.log10(gain),
        "phase_deg": phase,
        "settle_pct": 100 * dynamic,
        "settle_ns": settling * 1e9,
        "static_pct": 100 * residue.static_error(gain, beta),
        "slewing_ns": slewing * 1e9,
        "unity_mhz": unity / (2 * math.pi) / 1e6,
        "beta": beta,
        "cp_ff": cp * 1e15,
        "load_ff": load * 1e15,
        "noise_uv": noise * 1e6,
        "sampled_uv": math.sqrt(sampled) * 1e6,
        "swing_low": low,
        "swing_high": high,
        "headroom_in": bias["in"][0] - inp.values["vdsat"] - HEADROOM,
        "headroom_tail": bias["tail"][0] - points["tail"].values["vdsat"] - HEADROOM,
        "gm_in_ms": inp.gm * 1e3,
        "current_ma": (design.tail + 2 * design.branch) * 1e3 + BIAS_MA,
        "vgs": {group: points[group].vgs for group in GROUPS},
        "bias": bias,
    }
