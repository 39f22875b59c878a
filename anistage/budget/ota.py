# ---------------------------------------------------------------------------
# ota.py  Folded-cascode OTA and its loop evaluated at one corner
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from ..gmid import lookup
from . import loop, residue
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
CMFB_SIDE  = 4.0        # um, drawn side of a CMFB MiM unit
# C2 refreshes C1 by C2/(C1 + C2) of its error each period, so that a transient bench's start, which the CMFB
# node's level at tt sets hundreds of mV off at the slow and fast corners, has died away within its 10 warm-up
# periods. C1 of 4 and C2 of 2 units, narrower gates, left 10.6 to 11.8 mV at ss_cold and ff_hot where the benches
# read (signoff run of 2026-12-21 at 14:09).
CMFB_SENSE = 6          # units of the sense capacitor C1, each side
CMFB_REFRESH = 4        # units of the refresh capacitor C2, each side
CMFB_FRACTION = 1.0     # share of the nfet source fingers on the CMFB node, the rest on vbn
CMFB_SWITCH = (1.0, 0.5)  # um, W and L of each device of a CMFB gate, which shares C2's charge within a few ns
WIRE_TOP   = 20e-15     # F per side, summing-node wiring between the array, its switch and the OTA
# Wiring of the drawn capacitor array itself, by unit: each summing node to vss, the substrate and the other half,
# and each bottom plate to all but its own top plate (extraction of the 10-unit array, 2026-12-21)
ARRAY_TOP   = 2.6e-15
ARRAY_PLATE = 6.5e-15
WIRE_OUT   = 30e-15     # F per side, output wiring to Cf and the next stage
# Wiring of the drawn OTA's own signal nodes, by um of the widths that sit on each node: the half circuit of its
# merged extraction, each net's capacitance to every other net with its coupling to the other half counted
# twice (make nodes on the design of 1.064 mA sized on 2026-12-22, the first with the held noise)
OTA_WIRING = {"cp": (0.255e-15, ("in",)), "c_fold": (0.381e-15, ("in", "nsrc", "ncas")),
              "c_ota": (0.369e-15, ("ncas", "pcas")), "c_top": (0.681e-15, ("psrc", "pcas"))}
SENSE_WIRING = 61.0e-15  # F, each CMFB sense net inside the OTA, which the stage joins to its output
BIAS_MA    = 0.35       # mA, ibias and the bias branches, about; the design file holds the drawn network's
FLICKER_LOW = 12.5e3    # Hz, 1/(800 periods): the span that the static noise check sees
NOISE_HIGH = 10e9       # Hz, top of the noise bench's span
NOISE_POINTS = 40       # a decade, of the hold-phase noise integral
STATIC_HZ  = 10.0       # Hz, where the loop gain gives the static residue error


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

NEEDED = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgd", "cdd", "css", "cds", "sth", "sfl")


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
    """The gm/ID tables that the corners read, with the quantities of each table stacked for one interpolation."""

    def __init__(self, root=None):
        self.root = root
        self.tables, self.switches, self.stacks = {}, {}, {}

    def table(self, process, device):
        key = (process, device)
        if key not in self.tables:
            self.tables[key] = lookup.load(process, device, root=self.root)
        return self.tables[key]

    def switch(self, process):
        if process not in self.switches:
            self.switches[process] = lookup.load_switch(process, root=self.root)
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
            missing = [name for name in NEEDED if name not in table.data]
            if missing:
                raise BudgetError(f"{table.path} holds no {', '.join(missing)}; run `make tables` to rebuild it")
            names = list(NEEDED)
            index = table.temperature_index(temp)
            stacked = np.stack([table.data[name][index] for name in names])          # (Q, L, VGS, VDS, VSB)
            self.stacks[key] = (names, np.ascontiguousarray(stacked.transpose(1, 3, 4, 0, 2)))
        return self.stacks[key]

    def curves(self, process, device, temp, l, vds, vsb, names=NEEDED):
        """{quantity: values over VGS} at one L, VDS and VSB, as the look-up takes them: splined in L, linear in
        VDS and at the same overdrive between stored VSB."""
        table = self.table(process, device)
        stored, stacked = self.stack(process, device, temp)
        for axis, value in (("L", l), ("VDS", vds), ("VSB", vsb)):
            points = table.data[axis]
            if not points[0] - 1e-9 <= value <= points[-1] + 1e-9:
                raise BudgetError(f"{axis} = {value:.4g} is outside the {table.corner} {device} table "
                                  f"({points[0]:g} to {points[-1]:g})")
        points = table.data["VDS"]
        if points.size == 1:
            drains, wd = slice(0, 1), np.array([1.0])
        else:
            at = min(max(int(np.searchsorted(points, vds, side="right")) - 1, 0), points.size - 2)
            fraction = min(max((vds - points[at]) / (points[at + 1] - points[at]), 0.0), 1.0)
            drains, wd = slice(at, at + 2), np.array([1.0 - fraction, fraction])
        # a device whose source sits at a stored VSB, as most do, needs that VSB alone
        bulk_axis = table.data["VSB"]
        exact = np.nonzero(np.abs(bulk_axis - vsb) <= lookup.TOLERANCE)[0]
        bulks = slice(exact[0], exact[0] + 1) if exact.size else slice(0, bulk_axis.size)
        wanted = list(names) if exact.size or "vth" in names else [*names, "vth"]
        rows = [stored.index(name) for name in wanted]
        lengths = table.data["L"]
        segment = lookup.length_segment(lengths, l)
        block = stacked[segment, drains, bulks][:, :, :, rows]                 # (L, VDS, VSB, Q, VGS)
        values = np.einsum("ldbqg,d->lbqg", block, wd)
        values = lookup.across_lengths(lengths[segment], values.reshape(values.shape[0], -1), l)
        values = values.reshape(-1, len(rows), block.shape[-1])
        if not exact.size:
            noise = tuple(wanted.index(name) for name in lookup.NOISE if name in wanted)
            values = lookup.across_bulks(bulk_axis, table.data["VGS"], values, values[:, wanted.index("vth")], vsb,
                                         noise)[None]
        return {name: values[0, index] for index, name in enumerate(wanted) if name in names}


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
    curves = tables.curves(corner.process, device, corner.temp, l, vds, vsb, ("gm", "id"))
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

def bias_voltages(stage, design, points, gates=None):
    """(VDS, VSB) of each group from the others' operating points, at the output common mode.

    Without gates the cascodes keep each source HEADROOM above its vdsat, as the sizing corner is
    designed. With gates, the cascode gate levels (vcasn above vss and vcasp below vdd) that the bias
    diodes give at this corner, the sources sit where those levels put them.
    """
    if gates:
        fold = max(gates["vcasn"] - points["ncas"].vgs, 0.05)
        top = max(gates["vcasp"] - points["pcas"].vgs, 0.05)
    else:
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


def diode_level(tables, corner, group, width, length, current):
    """VGS (a magnitude) of a diode-connected device of the group's type at current."""
    vgs = 1.2
    for _ in range(3):
        vgs = at_current(tables, corner, group, length, width, current, clamp(vgs), 0.0).vgs
    return vgs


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


def operate(stage, design, sizes, tables, corner, gates=None):
    bias, points = dict(FIRST_GUESS), {}
    for _ in range(3):
        points = {group: at_current(tables, corner, group, design.length[group], sizes[group], design.current(group),
                                    clamp(bias[group][0]), bias[group][1]) for group in GROUPS}
        bias = bias_voltages(stage, design, points, gates)
    return points, bias


# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

STEP_TIMES = np.linspace(0.0, 200e-9, 10001)   # s, grid of the hold loop's step response


def switch_widths(stage, design, tables, corners):
    """W of each transmission gate (nfet and pfet alike) for its Ron·C at the switch corner, MiM high: the plate
    switches at the switch level, the summing-node switches at vcmi."""
    matches = [one for one in corners if one.name == stage.switch_corner]
    if not matches:
        raise BudgetError(f"the specification has no corner {stage.switch_corner} for the switch share")
    corner = matches[0]
    gate = tables.switch(corner.process)
    plate = design.units * mim("high").capacitance(UNIT_SIDE)
    return {"plate": plate / (stage.switch_tau * gate.conductance(corner.temp, stage.switch_at)),
            "top": 2 * plate / (stage.top_tau * gate.conductance(corner.temp, design.vcmi))}


# ---------------------------------------------------------------------------
# Hold-phase noise
# ---------------------------------------------------------------------------

# where each group's drain noise enters the hold network, as (into, out of), None for ground; the tail's
# noise is common to both halves and leaves the differential output
NOISE_SOURCES = {"in": ("fold", None), "nsrc": ("fold", None), "ncas": ("fold", "ota"), "pcas": ("top", "ota"),
                 "psrc": ("top", None)}


def hold_noise(network, points, exponents, r_plate, celsius, low=FLICKER_LOW, high=NOISE_HIGH, at="held"):
    """Differential noise power of the hold phase (V²) that the next stage holds, a group each, from low to
    high (Hz); at="out" gives the output's instead, which the next stage's sampling pole does not filter.

    Each device's drain current noise is taken through its own transfer in the closed hold network, so a
    cascode's noise is degenerated below the folding node's pole and reaches the output through the node's
    capacitance above it. The switches are 4kT/Ron in parallel with each closed plate switch.
    """
    decades = math.log10(high / low)
    frequencies = np.logspace(math.log10(low), math.log10(high), int(NOISE_POINTS * decades) + 1)
    # without the pfet cascode's source node, the pfet side's current enters at the OTA's output pin
    place = lambda node: node if node is None or node in network.nodes else "ota"
    sources = {name: (place(a), place(b)) for name, (a, b) in NOISE_SOURCES.items()}
    gains = network.noise_gains(frequencies, sources | {"plate_f": ("cf_plate", "out"), "plate_s": ("cs_plate", None)},
                                at)
    four_kt = 4.0 * residue.BOLTZMANN * residue.kelvin(celsius)
    found = {}
    for group in NOISE_SOURCES:
        point = points[group]
        density = point.sth + point.sfl * frequencies ** -exponents[group]
        found[group] = 2.0 * np.trapezoid(density * gains[group], frequencies)
    found["switches"] = 2.0 * four_kt / r_plate * np.trapezoid(gains["plate_f"] + gains["plate_s"], frequencies)
    return found


# ---------------------------------------------------------------------------
# The stage at one corner
# ---------------------------------------------------------------------------

def ota_wiring(sizes):
    """{budget term: F} of the OTA's own wiring on each of its signal nodes, from the widths (um) on it."""
    return {term: per_um * sum(sizes[group] for group in groups) for term, (per_um, groups) in OTA_WIRING.items()}


def evaluate(stage, design, sizes, switches, tables, corner, accuracy, gates=None):
    """Every budget figure of the sized stage at one corner; settling time is taken to the relative accuracy.

    gates are the cascode gate levels at this corner, from the bias diodes; without them each source keeps
    its headroom above vdsat.
    """
    points, bias = operate(stage, design, sizes, tables, corner, gates)
    inp, nsrc, ncas, pcas, psrc = (points[group] for group in ("in", "nsrc", "ncas", "pcas", "psrc"))
    unit = mim(corner.passive).capacitance(UNIT_SIDE)
    cs = cf = design.units * unit
    gate = tables.switch(corner.process)
    conductance, _ = gate.worst_conductance(corner.temp, stage.out_low, stage.switch_at)
    ron = {name: 1.0 / (conductance * switches[name]) for name in SWITCHES}
    # the summing-node switches sit at vcmi, where the gate conducts two to three times better
    ron["top"] = 1.0 / (gate.conductance(corner.temp, design.vcmi) * switches["top"])
    closed = gate.capacitance(corner.temp, stage.vcm, "on")
    opened = gate.capacitance(corner.temp, stage.vcm, "off")

    # gain
    r_fold = 1.0 / (inp.gds + nsrc.gds)
    r_down = 1.0 / ncas.gds + (1.0 + (ncas.gm + ncas.gmb) / ncas.gds) * r_fold
    r_up = 1.0 / pcas.gds + (1.0 + (pcas.gm + pcas.gmb) / pcas.gds) / psrc.gds
    r_out = r_down * r_up / (r_down + r_up)
    # The folding node's own conductance takes its share of the signal current before the cascode.
    cascode = ncas.gm + ncas.gmb + ncas.gds
    gain = inp.gm * cascode / (cascode + inp.gds + nsrc.gds) * r_out

    # In hold C2 of the CMFB is across C1 through one closed gate, and the other gate at the output is open.
    cmfb = ((CMFB_SENSE + CMFB_REFRESH) * mim(corner.passive).capacitance(CMFB_SIDE)
            + CMFB_SWITCH[0] * (closed + opened))

    # hold-phase loop, next stage sampling
    # The output carries Cf's closed out gate, the other plate's open out gate and the next stage's two
    # closed input gates. Each plate carries its own closed gate's far side and four open gates.
    wiring = ota_wiring(sizes)
    cp = inp.cgg - inp.cgd + switches["top"] * opened + WIRE_TOP + design.units * ARRAY_TOP + wiring["cp"]
    plate_sides = switches["plate"] * (closed + 4 * opened) + design.units * ARRAY_PLATE
    network = loop.HoldLoop(
        gm=inp.gm, g_up=0.0, g_cascode=ncas.gm + ncas.gmb, g_cascode_ds=ncas.gds, g_fold=inp.gds + nsrc.gds,
        c_fold=inp.cdd - inp.cgd + nsrc.cdd + ncas.css + wiring["c_fold"], c_cascode_ds=ncas.cds, c_gd=inp.cgd,
        c_out=switches["plate"] * (3 * closed + opened) + stage.comparator + cmfb + WIRE_OUT + SENSE_WIRING,
        c_ota=ncas.cdd + pcas.cdd + wiring["c_ota"],
        g_pcas=pcas.gm + pcas.gmb, g_pcas_ds=pcas.gds, g_top=psrc.gds, c_top=psrc.cdd + pcas.css + wiring["c_top"],
        c_pcas_ds=pcas.cds,
        r_plate=ron["plate"], c_plate_f=plate_sides, c_plate_s=plate_sides, cf=cf, cs=cs, cp=cp,
        r_next=ron["plate"], c_next=cs, c_plate_next=plate_sides, r_top_next=ron["top"], cp_next=cp + inp.cgd)
    crossover, phase = loop.margin(network)
    beta = network.beta(crossover)
    load = network.load(crossover / 10.0)
    unity = beta * inp.gm / load
    static = 1.0 / abs(network.gain(2 * math.pi * STATIC_HZ))

    # settling
    slew = residue.slew_rate(design.tail, design.branch, load)

    # After the opposite full-scale residue the next stage's plates share their charge with the output as
    # phi2 closes, so the output starts that share of a step the wrong way.
    travel = stage.step * (1.0 + network.held_share(crossover / 10.0))
    wanted = accuracy * stage.step / travel
    # The network's own response holds every pole and zero of the hold phase, the doublet of the next stage's
    # summing-node switch and the cascodes' charge among them, and the settle bench's time to 0.05 % lies
    # within 2.5 % of it at every corner (signoff run of 2026-12-21 at 14:55), where the one-pole loop at the
    # crossover read the fast corners 11 to 14 % slow.
    dynamic, settling, slewing = residue.network_settling(travel, slew, crossover, STEP_TIMES,
                                                          network.step_response(STEP_TIMES), stage.window, wanted)
    dynamic *= travel / stage.step

    # noise, differential at the input
    sampled = residue.sampled_noise(cs, cf, cp, corner.temp)
    exponents = {group: tables.flicker_exponent(corner.process, DEVICE[group], corner.temp, design.length[group])
                 for group in NOISE_SOURCES}
    # The noise bench holds every plate at mid-scale, where a plate gate conducts better than at its worst
    # level, so the noise takes that resistance for both its own 4kT/R and its place in the network.
    quiet = 1.0 / (gate.conductance(corner.temp, stage.vcm) * switches["plate"])
    held = hold_noise(dataclasses.replace(network, r_plate=quiet, r_next=quiet), points, exponents, quiet,
                      corner.temp)
    noise = residue.input_noise(sampled, sum(held.values()))

    # swing
    low = bias["nsrc"][0] + ncas.values["vdsat"] + HEADROOM
    high = stage.vdd - bias["psrc"][0] - pcas.values["vdsat"] - HEADROOM
    return {
        "gain_db": 20 * math.log10(gain),
        "phase_deg": phase,
        "settle_pct": 100 * dynamic,
        "settle_ns": settling * 1e9,
        "static_pct": 100 * static,
        "slewing_ns": slewing * 1e9,
        "travel_v": travel,
        "unity_mhz": unity / (2 * math.pi) / 1e6,
        "crossover_mhz": crossover / (2 * math.pi) / 1e6,
        "slew_vus": slew * 1e-6,
        "beta": beta,
        "cp_ff": (cf / beta - cf - cs) * 1e15,
        "nodes_ff": {"c_fold": network.c_fold * 1e15, "c_out": network.c_out * 1e15, "c_top": network.c_top * 1e15,
                     "c_ota": network.c_ota * 1e15, "cp": network.cp * 1e15},
        "load_ff": load * 1e15,
        "noise_uv": noise * 1e6,
        "sampled_uv": math.sqrt(sampled) * 1e6,
        "hold_uv2": {group: power / 4.0 * 1e12 for group, power in held.items()},
        "swing_low": low,
        "swing_high": high,
        "headroom_in": bias["in"][0] - inp.values["vdsat"] - HEADROOM,
        "headroom_tail": bias["tail"][0] - points["tail"].values["vdsat"] - HEADROOM,
        "branch_share": design.branch / (design.tail / 2),
        "gm_in_ms": inp.gm * 1e3,
        "current_ma": (design.tail + 2 * design.branch) * 1e3 + BIAS_MA,
        "vgs": {group: points[group].vgs for group in GROUPS},
        "bias": bias,
    }
