# ---------------------------------------------------------------------------
# sizing.py  Least-current sizing of the OTA over every corner
# ---------------------------------------------------------------------------

import os

# single-threaded BLAS, so that the same inputs give the same result
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import dataclasses
import functools
import hashlib
import json
import math
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from ..gmid import lookup
from ..parameters import GRID, fingers
from . import bias, loop, ota, residue, stage as stage_module
from .mim import mim

# ---------------------------------------------------------------------------
# Variables
# ---------------------------------------------------------------------------

GM_ID  = (5.0, 16.0)      # 1/V, inside the reachable range of both devices at every corner
TAIL   = (0.05e-3, 1.5e-3)
BRANCH = (0.02e-3, 1.0e-3)
UNITS  = (4.0, 50.0)      # at most 50 units a capacitor, so that one missing unit is more than 1 %
VCMI   = (0.5, 1.65)

# Each group's L stays inside one model bin, because the models step by up to 16 % at a bin edge and the
# optimiser needs a smooth problem. The bins are those where the groups' lengths fall: the input pair
# short for a small gate, the sources long for output resistance.
LENGTH = {"in": (0.5, 0.59), "tail": (1.0, 1.99), "nsrc": (1.0, 1.99), "ncas": (1.0, 1.99), "pcas": (1.0, 1.99),
          "psrc": (2.0, 4.0)}

# SLSQP finds a local optimum that depends on where it starts, so the sizing starts from each of these and keeps
# the least current. A number stands for every group, and a length outside a group's bin is taken at its edge.
STARTS = {
    # the plan's first cut, the same for every group
    "generic": {"gm_id": 10.0, "length": 1.0, "tail": 0.4e-3, "branch": 0.2e-3, "units": 12.0, "vcmi": 1.2},
    # strong sources and a weak cascode, low currents
    "sources": {"gm_id": {"in": 14.0, "tail": 10.0, "nsrc": 5.0, "ncas": 6.0, "pcas": 5.0, "psrc": 5.0},
                "length": {"in": 0.5, "tail": 1.0, "nsrc": 1.4, "ncas": 1.2, "pcas": 1.0, "psrc": 3.0},
                "tail": 0.3e-3, "branch": 0.1e-3, "units": 9.0, "vcmi": 1.65},
    # near the optimum of an earlier sizing
    "near": {"gm_id": {"in": 13.85, "tail": 10.0, "nsrc": 5.84, "ncas": 12.88, "pcas": 5.0, "psrc": 5.0},
             "length": {"in": 0.5, "tail": 1.0, "nsrc": 1.99, "ncas": 1.99, "pcas": 1.0, "psrc": 2.0},
             "tail": 0.424e-3, "branch": 0.212e-3, "units": 10.0, "vcmi": 1.65},
}
ITERATIONS = 150
INSIDE     = 1e-3     # normalised slack the optimiser keeps


def bounds():
    return ([GM_ID] * len(ota.GROUPS) + [LENGTH[group] for group in ota.GROUPS] + [TAIL, BRANCH, UNITS, VCMI])


def to_design(vector):
    count = len(ota.GROUPS)
    return ota.Design(gm_id=dict(zip(ota.GROUPS, map(float, vector[:count]))),
                      length=dict(zip(ota.GROUPS, map(float, vector[count:2 * count]))),
                      tail=float(vector[-4]), branch=float(vector[-3]), units=float(vector[-2]), vcmi=float(vector[-1]))


def from_design(design):
    return np.array([*(design.gm_id[group] for group in ota.GROUPS), *(design.length[group] for group in ota.GROUPS),
                     design.tail, design.branch, design.units, design.vcmi])


def start_design(name="near"):
    if name not in STARTS:
        raise KeyError(f"no start {name}; the starts are {', '.join(STARTS)}")
    start = STARTS[name]
    each = lambda value: value if isinstance(value, dict) else dict.fromkeys(ota.GROUPS, value)
    length = {group: min(max(value, LENGTH[group][0]), LENGTH[group][1]) for group, value in each(start["length"]).items()}
    return ota.Design(gm_id=dict(each(start["gm_id"])), length=length, tail=start["tail"], branch=start["branch"],
                      units=start["units"], vcmi=start["vcmi"])


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Constraint:
    name:   str
    figure: str
    bound:  str         # "min" or "max"
    limit:  float
    margin: float       # kept inside the limit, in the figure's unit
    scale:  float       # of the normalised slack
    reason: str

    @property
    def target(self):
        return self.limit + self.margin if self.bound == "min" else self.limit - self.margin

    def slack(self, value):
        """Normalised distance inside the target: negative when the target is missed."""
        return ((value - self.target) if self.bound == "min" else (self.target - value)) / self.scale

    def met(self, value):
        return self.slack(value) >= 0


def constraints(limits, stage):
    """Every constraint with its margin, each margin given once here with its reason."""
    half = limits.swing_vpp / 4
    return [
        Constraint("gain", "gain_db", "min", limits.gain_db, 3.0, 10.0,
                   "table interpolation and extraction, and the gain falls toward the ends of the swing"),
        Constraint("phase_margin", "phase_deg", "min", limits.phase_deg, 15.0, 10.0,
                   "the settling time comes from the hold network's own step response, which the settle bench holds "
                   "within 2.5 % at margins of 80 to 86 deg and which was optimistic at 72 to 77 deg in an earlier "
                   "network"),
        Constraint("settling", "settle_ns", "max", stage.window * 1e9, 0.0, 10.0,
                   f"time to settle within half the limit ({ACCURACY * 100:g} %), because the linear model leaves "
                   "out the next stage's held charge, unequal slewing of the two sides and extraction"),
        Constraint("noise", "noise_uv", "max", limits.noise_uv, 20.0, 100.0,
                   "the extracted wiring on the summing node and the CMFB noise are left out"),
        Constraint("swing_low", "swing_low", "max", stage.vcm - half, 0.05, 0.1,
                   "1 mV linearity at the ends of the range needs more than vdsat and 100 mV"),
        Constraint("swing_high", "swing_high", "min", stage.vcm + half, 0.05, 0.1,
                   "1 mV linearity at the ends of the range needs more than vdsat and 100 mV"),
        Constraint("headroom_in", "headroom_in", "min", 0.0, 0.0, 0.1,
                   "the input pair already keeps 100 mV above vdsat"),
        Constraint("headroom_tail", "headroom_tail", "min", 0.0, 0.0, 0.1,
                   "the tail source already keeps 100 mV above vdsat"),
        Constraint("branch", "branch_share", "min", 1.0, 0.0, 1.0,
                   "a branch below half the tail cuts the nfet cascode off while the stage slews, and the output "
                   "common mode then runs off and recovers slowly"),
        Constraint("current", "current_ma", "max", limits.current_ma, 0.2, 1.0,
                   "the bias network's current is an estimate while sizing, and the drawn network's in the design file"),
    ]


ACCURACY       = 0.05e-2    # relative, the settling error that sizing holds, half the limit
MISMATCH_LIMIT = 0.25e-2     # σ(δC), the capacitor mismatch that the behavioural pipeline draws


class InfeasibleError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Evaluation over every corner
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Evaluation:
    design:   ota.Design
    sizes:    dict
    switches: dict
    figures:  dict      # corner: {figure: value}
    counts:   dict = dataclasses.field(default_factory=dict)   # finger counts fixed by the bias plan


def evaluate(stage, design, tables, corners, sizing_corner="tt", sizes=None, switches=None):
    """Figures at every corner, with the cascode levels that the bias diodes, sized at the sizing corner, give."""
    corner = next(one for one in corners if one.name == sizing_corner)
    sizes = sizes or ota.widths(stage, design, tables, corner)
    switches = switches or ota.switch_widths(stage, design, tables, corners)
    diodes = bias.cascode_diodes(stage, design, sizes, tables, corner)
    figures = {one.name: ota.evaluate(stage, design, sizes, switches, tables, one, ACCURACY,
                                      bias.gates(tables, one, diodes)) for one in corners}
    return Evaluation(design, sizes, switches, figures)


def worst(figures, constraint):
    """(corner, value) where the constraint has its least slack; a tie keeps the first corner."""
    corner = min(figures, key=lambda name: constraint.slack(figures[name][constraint.figure]))
    return corner, figures[corner][constraint.figure]


def misses(figures, rules):
    """(rule, corner, value) of every rule that its worst corner misses."""
    found = []
    for rule in rules:
        corner, value = worst(figures, rule)
        if not rule.met(value):
            found.append((rule, corner, value))
    return found


def slacks(evaluation, rules):
    return np.array([rule.slack(figures[rule.figure]) for rule in rules for figures in evaluation.figures.values()])


def mismatch(units):
    return residue.mismatch_sigma(mim("nom").sigma(units * ota.UNIT_SIDE ** 2))


# ---------------------------------------------------------------------------
# Optimisation
# ---------------------------------------------------------------------------

def optimise(stage, limits, corners, tables, start, fixed_units=None, iterations=ITERATIONS):
    """The least-current design from start, over the unit cube of the bounds."""
    rules = constraints(limits, stage)
    low, high = np.array(bounds()).T
    if fixed_units is not None:
        low[-2] = high[-2] = fixed_units
    span = np.where(high > low, high - low, 1.0)
    count = len(rules) * len(corners)

    def design_of(unit):
        return to_design(low + np.clip(unit, 0.0, 1.0) * span)

    cache = {}

    def evaluation(unit):
        key = tuple(np.round(unit, 12))
        if key not in cache:
            try:
                found = evaluate(stage, design_of(unit), tables, corners)
                cache[key] = (found.figures[corners[0].name]["current_ma"], slacks(found, rules))
            except (ota.BudgetError, lookup.TableError, loop.LoopError, bias.BiasError):
                cache[key] = (10.0, -np.ones(count))
            if len(cache) > 4096:
                cache.pop(next(iter(cache)))
        return cache[key]

    unit_start = np.clip((from_design(start) - low) / span, 0.0, 1.0)
    # The optimiser meets its constraints only to its tolerance, so it aims a little inside them. A fixed
    # quantity keeps its one value: its coordinate may not move off zero.
    result = minimize(lambda unit: evaluation(unit)[0], unit_start, method="SLSQP",
                      bounds=[(0.0, 1.0) if free else (0.0, 0.0) for free in high > low],
                      constraints=[{"type": "ineq", "fun": lambda unit: evaluation(unit)[1] - INSIDE}],
                      options={"maxiter": iterations, "ftol": 1e-5, "eps": 1e-4})
    return design_of(result.x), result


def drawn(widths, counts=None):
    """Each total width as its fingers give it, with the finger counts that counts names."""
    counts = counts or {}
    return {name: math.prod(fingers(width, counts.get(name))) for name, width in widths.items()}


def refuse_misses(figures, rules, result):
    missed = misses(figures, rules)
    if missed:
        text = "; ".join(f"{rule.name} {value:.4g} at {corner} against {rule.target:.4g}" for rule, corner, value in missed)
        raise InfeasibleError(f"no design meets the specification within its margins ({result.message.strip()}): {text}")


def size(stage, limits, corners, tables, iterations=ITERATIONS, start="near"):
    """The sized design from one start: continuous first, then the unit count rounded up to even and the rest sized
    again.

    Lengths and finger widths are then put on the drawing grid, and the figures are those of the drawn sizes.
    """
    rules = constraints(limits, stage)
    first, _ = optimise(stage, limits, corners, tables, start_design(start), iterations=iterations)
    # Even, because each capacitor's units sit in mirrored pairs of the common-centroid array: an odd count
    # leaves Cs and Cf of a half with centroids apart.
    units = float(2 * math.ceil(first.units / 2 - 1e-6))
    design, result = optimise(stage, limits, corners, tables, first, fixed_units=units, iterations=iterations)
    design = dataclasses.replace(design, length={
        group: min(max(round(value / GRID) * GRID, LENGTH[group][0]), LENGTH[group][1])
        for group, value in design.length.items()})
    # A design that misses a row is refused before its fingers are counted, which may fail for it.
    refuse_misses(evaluate(stage, design, tables, corners).figures, rules, result)
    tt = next(one for one in corners if one.name == "tt")
    widths = ota.widths(stage, design, tables, tt)
    counts = bias.counts(widths)
    sizes = drawn(widths, counts)
    switches = drawn(ota.switch_widths(stage, design, tables, corners))
    found = evaluate(stage, design, tables, corners, sizes=sizes, switches=switches)
    found.counts = counts
    refuse_misses(found.figures, rules, result)
    if mismatch(design.units) > MISMATCH_LIMIT:
        raise InfeasibleError(f"σ(δC) = {mismatch(design.units):.3%} exceeds {MISMATCH_LIMIT:.2%}")
    return found


# ---------------------------------------------------------------------------
# Every start
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Outcome:
    start:   str
    found:   Evaluation = None
    reason:  str = ""       # why the start gave no design

    @property
    def current_ma(self):
        return next(iter(self.found.figures.values()))["current_ma"]

    def describe(self):
        if self.found is None:
            return f"start {self.start}: no design, {self.reason}"
        return f"start {self.start}: {self.current_ma:.4f} mA"


def size_from(start, tables_root, limits_path, iterations):
    """One start's outcome, sized in this process on one thread."""
    corners, limits = stage_module.read_spec(limits_path)
    try:
        found = size(stage_module.Stage(), limits, corners, ota.Tables(tables_root), iterations, start)
    except (InfeasibleError, ota.BudgetError, lookup.TableError, loop.LoopError, bias.BiasError) as error:
        return Outcome(start, reason=str(error))
    return Outcome(start, found)


def least(outcomes):
    """The outcome of least current among those with a design; the first of equal ones."""
    designs = [outcome for outcome in outcomes if outcome.found is not None]
    if not designs:
        raise InfeasibleError("no start gives a design: " + "; ".join(outcome.describe() for outcome in outcomes))
    return min(designs, key=lambda outcome: outcome.current_ma)


def size_all(tables_root=None, limits_path=stage_module.LIMITS, starts=tuple(STARTS), iterations=ITERATIONS):
    """Every start's outcome, each sized in a process of its own, in the order of starts."""
    job = functools.partial(size_from, tables_root=tables_root, limits_path=limits_path, iterations=iterations)
    with ProcessPoolExecutor(max_workers=len(starts), mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(job, starts))


# ---------------------------------------------------------------------------
# Rows of the specification
# ---------------------------------------------------------------------------

def rows(limits, stage):
    """The binding rows of the specification as bare constraints on the budget's figures, no margin kept."""
    half = limits.swing_vpp / 4
    return [
        ("ota_gain",     Constraint("ota_gain", "gain_db", "min", limits.gain_db, 0.0, 10.0, "")),
        ("phase_margin", Constraint("phase_margin", "phase_deg", "min", limits.phase_deg, 0.0, 10.0, "")),
        ("settling",     Constraint("settling", "settle_pct", "max", limits.settle_pct, 0.0, limits.settle_pct, "")),
        ("noise",        Constraint("noise", "noise_uv", "max", limits.noise_uv, 0.0, 100.0, "")),
        ("swing",        Constraint("swing_low", "swing_low", "max", stage.vcm - half, 0.0, 0.1, "")),
        ("swing",        Constraint("swing_high", "swing_high", "min", stage.vcm + half, 0.0, 0.1, "")),
        ("current",      Constraint("current", "current_ma", "max", limits.current_ma, 0.0, 1.0, "")),
    ]


def crossed(figures, limits, stage):
    """{row: (figure, value, corner)} of each specification row that a set of figures misses."""
    found = {}
    for row, rule in rows(limits, stage):
        corner, value = worst(figures, rule)
        if not rule.met(value):
            found.setdefault(row, (rule.figure, value, corner))
    return found


# ---------------------------------------------------------------------------
# Design file
# ---------------------------------------------------------------------------

# Every view is built from the committed design file, so that no view follows the optimiser's last bits, which
# differ between processors and libraries. A fresh sizing goes to build/design and is held to it.
DESIGN_FILE = Path("design/mdac15.json")
SIZED_FILE  = Path("build/design/mdac15.json")
REGENERATE  = ("make design-file: python -m anistage.budget.sizing writes build/design/mdac15.json, copied to "
               "design/mdac15.json")
SHOWN = ("gain_db", "phase_deg", "settle_pct", "settle_ns", "slewing_ns", "static_pct", "noise_uv", "sampled_uv",
         "swing_low", "swing_high", "unity_mhz", "crossover_mhz", "slew_vus", "beta", "cp_ff", "load_ff", "gm_in_ms",
         "current_ma", "hold_uv2", "nodes_ff")


def rounded(value, digits=6):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    return value


def table_digest(root, corners):
    """sha256 of every table file the sizing read, so that a design names its inputs."""
    root = Path(root or lookup.ROOT)
    names = sorted({lookup.table_name(corner.process, device) for corner in corners for device in ota.DEVICE.values()}
                   | {lookup.table_name(corner.process, "switch") for corner in corners})
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest()[:16] for name in names}


def errors(found):
    """(static, dynamic, total) residue error in %, each at its worst corner."""
    static = max(figures["static_pct"] for figures in found.figures.values())
    dynamic = max(figures["settle_pct"] for figures in found.figures.values())
    total = max(figures["static_pct"] + figures["settle_pct"] for figures in found.figures.values())
    return static, dynamic, total


def document(stage, limits, corners, found, digest, tables):
    rules = constraints(limits, stage)
    design = found.design
    tt = next(one for one in corners if one.name == "tt")
    plan = found.counts or bias.counts(found.sizes)
    # the supply current of the drawn bias network stands in for the budget's estimate
    network = bias.document(stage, design, found.sizes, plan, tables, tt)
    supply = (design.tail + 2 * design.branch) * 1e3 + (network["current_ua"] + network["ibias_ua"]) * 1e-3
    for figures in found.figures.values():
        figures["current_ma"] = supply
    table = {}
    for rule in rules:
        corner, value = worst(found.figures, rule)
        table[rule.name] = {"figure": rule.figure, "bound": rule.bound, "value": value, "limit": rule.limit,
                            "margin": rule.margin, "target": rule.target, "corner": corner, "reason": rule.reason}
    static, dynamic, total = errors(found)
    unit = {passive: mim(passive).capacitance(ota.UNIT_SIDE) for passive in ("low", "nom", "high")}
    return rounded({
        "generator": "anistage.budget.sizing",
        "regenerate": REGENERATE,
        "tables": digest,
        "devices": {group: {"device": ota.DEVICE[group], "w_um": found.sizes[group], "l_um": design.length[group],
                            "fingers": plan.get(group, fingers(found.sizes[group])[0]),
                            "gm_id_tt": design.gm_id[group], "id_ua": design.current(group) * 1e6,
                            "vgs_tt": found.figures[corners[0].name]["vgs"][group]}
                    for group in ota.GROUPS},
        "currents_ua": {"tail": design.tail * 1e6, "branch": design.branch * 1e6},
        "capacitors": {"unit_side_um": ota.UNIT_SIDE, "units": design.units,
                       "unit_ff": {passive: value * 1e15 for passive, value in unit.items()},
                       "sigma_dc_pct": mismatch(design.units) * 100},
        "switches_um": found.switches,
        "vcmi": design.vcmi,
        "bias": network,
        "cmfb": {"unit_side_um": ota.CMFB_SIDE, "sense_units": ota.CMFB_SENSE, "refresh_units": ota.CMFB_REFRESH,
                 "fraction": ota.CMFB_FRACTION, "switch_w_um": ota.CMFB_SWITCH[0], "switch_l_um": ota.CMFB_SWITCH[1]},
        "constraints": table,
        "errors_pct": {"static": static, "dynamic": dynamic, "total": total},
        "figures": {name: {key: figures[key] for key in SHOWN} for name, figures in found.figures.items()},
    })


def read_design(path=DESIGN_FILE):
    """The sizing result, refused when missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design file {path}; `make sizing` writes {SIZED_FILE} and `make design-file` "
                                f"copies it to {DESIGN_FILE}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a sizing result: {error}") from None
    if not isinstance(found, dict):
        raise ValueError(f"{path} is not a sizing result: it holds no object")
    missing = [key for key in ("generator", "devices", "currents_ua", "capacitors", "switches_um", "vcmi", "constraints")
               if key not in found]
    if missing or found.get("generator") != "anistage.budget.sizing":
        raise ValueError(f"{path} is not a sizing result: it lacks {', '.join(missing) or 'its generator'}")
    try:
        design_of(found)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path} is not a sizing result: {type(error).__name__} {error}") from None
    return found


def design_of(found):
    """(design, sizes, switches) of a sizing result, sizes and switches in um as the file gives them."""
    devices = found["devices"]
    missing = [group for group in ota.GROUPS if group not in devices]
    if missing:
        raise KeyError(f"no device group {', '.join(missing)}")
    design = ota.Design(gm_id={group: float(devices[group]["gm_id_tt"]) for group in ota.GROUPS},
                        length={group: float(devices[group]["l_um"]) for group in ota.GROUPS},
                        tail=float(found["currents_ua"]["tail"]) * 1e-6,
                        branch=float(found["currents_ua"]["branch"]) * 1e-6,
                        units=float(found["capacitors"]["units"]), vcmi=float(found["vcmi"]))
    sizes = {group: float(devices[group]["w_um"]) for group in ota.GROUPS}
    switches = {name: float(found["switches_um"][name]) for name in ota.SWITCHES}
    for name, value in [*sizes.items(), *switches.items(), ("units", design.units), ("tail", design.tail)]:
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is {value}, not a positive size")
    if design.units > UNITS[1] or design.units != int(design.units):
        raise ValueError(f"{design.units:g} MiM units a capacitor, not a whole number up to {UNITS[1]:g}")
    return design, sizes, switches


def evaluate_file(path, tables_root=None, limits_path=stage_module.LIMITS):
    """Figures of a design file at every corner with the right tables, and the rows it misses."""
    corners, limits = stage_module.read_spec(limits_path)
    stage = stage_module.Stage()
    design, sizes, switches = design_of(read_design(path))
    found = evaluate(stage, design, ota.Tables(tables_root), corners, sizes=sizes, switches=switches)
    return {"figures": {corner: {key: figures[key] for key in SHOWN} for corner, figures in found.figures.items()},
            "crossed": crossed(found.figures, limits, stage)}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(result):
    lines = ["| Constraint | Value | Limit | Margin | Binding corner |", "|---|---:|---:|---:|---|"]
    for name, entry in result["constraints"].items():
        sign = ">=" if entry["bound"] == "min" else "<="
        lines.append(f"| {name} ({entry['figure']}) | {entry['value']:.4g} | {sign} {entry['limit']:.4g} | "
                     f"{entry['margin']:.4g} | {entry['corner']} |")
    errors_pct = result["errors_pct"]
    lines += ["", f"Residue error at its worst corner: static {errors_pct['static']:.3f} %, dynamic "
                  f"{errors_pct['dynamic']:.4f} %, total {errors_pct['total']:.3f} %.",
              f"Supply current: {result['figures']['tt']['current_ma']:.3f} mA.",
              "Feedback factor and sampled kT/C noise: " + ", ".join(
                  f"{corner} {figures['beta']:.3f} and {figures['sampled_uv']:.1f} uV"
                  for corner, figures in result["figures"].items()) + ".", "",
              "| Group | Device | W (um) | L (um) | gm/ID at tt | ID (uA) |", "|---|---|---:|---:|---:|---:|"]
    for group, entry in result["devices"].items():
        lines.append(f"| {group} | {entry['device']} | {entry['w_um']:.4g} | {entry['l_um']:.3g} | "
                     f"{entry['gm_id_tt']:.3g} | {entry['id_ua']:.4g} |")
    capacitors = result["capacitors"]
    lines += ["", f"Cs = Cf = {capacitors['units']:g} units of {capacitors['unit_side_um']:g} um "
                  f"({capacitors['units'] * capacitors['unit_ff']['nom']:.0f} fF nominal), "
                  f"sigma(dC) = {capacitors['sigma_dc_pct']:.3f} %. Plate switches {result['switches_um']['plate']:.3g} um, "
                  f"top-plate switch {result['switches_um']['top']:.3g} um, vcmi = {result['vcmi']:.3g} V.", ""]
    return "\n".join(lines)


def rewrite(path, tables_root=None, limits_path=stage_module.LIMITS):
    """The design file at path written again from its own design, evaluated anew and sized nothing."""
    corners, limits = stage_module.read_spec(limits_path)
    stage = stage_module.Stage()
    stored = read_design(path)
    design, sizes, switches = design_of(stored)
    tables = ota.Tables(tables_root)
    found = evaluate(stage, design, tables, corners, sizes=sizes, switches=switches)
    found.counts = {group: int(stored["devices"][group]["fingers"]) for group in ("nsrc", "tail", "psrc")}
    result = document(stage, limits, corners, found, table_digest(tables_root, corners), tables)
    if "starts_ma" in stored:
        result["starts_ma"] = stored["starts_ma"]
    return result


def format_evaluation(name, evaluated):
    lines = [f"{name}", "", "| Corner | Gain (dB) | PM (deg) | Crossover (MHz) | Settling (%) | Time to 0.05 % (ns) "
             "| Noise (uV) | Current (mA) |", "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for corner, figures in evaluated["figures"].items():
        lines.append(f"| {corner} | {figures['gain_db']:.2f} | {figures['phase_deg']:.1f} | {figures['crossover_mhz']:.1f} | "
                     f"{figures['settle_pct']:.4f} | {figures['settle_ns']:.1f} | {figures['noise_uv']:.1f} | "
                     f"{figures['current_ma']:.3f} |")
    rows_crossed = ", ".join(f"{row} ({value:.4g} at {corner})" for row, (_, value, corner) in evaluated["crossed"].items())
    lines += ["", f"Rows crossed: {rows_crossed or 'none'}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.budget.sizing",
                                     description="Size the OTA of the stage for least current over every corner, "
                                                 "or evaluate a sized design file.")
    parser.add_argument("--tables", type=Path, default=None, help="gm/ID table folder (build/gmid)")
    parser.add_argument("--out", type=Path, default=SIZED_FILE)
    parser.add_argument("--limits", type=Path, default=stage_module.LIMITS)
    parser.add_argument("--evaluate", type=Path, metavar="FILE", help="evaluate this design file and size nothing")
    parser.add_argument("--rewrite", type=Path, metavar="FILE",
                        help="write this design file again to --out from its own design, and size nothing")
    args = parser.parse_args(argv)
    try:
        if args.evaluate:
            print(format_evaluation(args.evaluate, evaluate_file(args.evaluate, args.tables, args.limits)))
            return 0
        if args.rewrite:
            result = rewrite(args.rewrite, args.tables, args.limits)
        else:
            corners, limits = stage_module.read_spec(args.limits)
            stage = stage_module.Stage()
            outcomes = size_all(args.tables, args.limits)
            for outcome in outcomes:
                print(outcome.describe())
            best = least(outcomes)
            print(f"kept start {best.start}\n")
            # the budget's current of each start, which the design's figures give way to the drawn bias network's
            starts = {outcome.start: (outcome.current_ma if outcome.found else outcome.reason) for outcome in outcomes}
            tables = ota.Tables(args.tables)
            result = document(stage, limits, corners, best.found, table_digest(args.tables, corners), tables)
            result["starts_ma"] = rounded(starts)
    except (stage_module.SpecError, lookup.TableError, ota.BudgetError, loop.LoopError, bias.BiasError,
            InfeasibleError, FileNotFoundError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    print(report(result))
    print(f"\nwrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
