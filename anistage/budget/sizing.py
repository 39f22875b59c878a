# ---------------------------------------------------------------------------
# sizing.py  Least-current sizing of the OTA over every corner
# ---------------------------------------------------------------------------

import os

# single-threaded BLAS, so that the same inputs give the same result
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse
import dataclasses
import hashlib
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from ..gmid import lookup
from . import ota, residue, stage as stage_module
from .mim import mim

# ---------------------------------------------------------------------------
# Variables
# ---------------------------------------------------------------------------

GM_ID  = (5.0, 16.0)      # 1/V, inside the reachable range of both devices at every corner
LENGTH = (0.5, 4.0)       # um, the tables' span
TAIL   = (0.05e-3, 1.5e-3)
BRANCH = (0.02e-3, 1.0e-3)
UNITS  = (4.0, 50.0)      # at most 50 units a capacitor, so that one missing unit is more than 1 %
VCMI   = (0.5, 1.65)

START = {"gm_id": 10.0, "length": 1.0, "tail": 0.4e-3, "branch": 0.2e-3, "units": 12.0, "vcmi": 1.2}
ITERATIONS = 150
INSIDE     = 1e-3     # normalised slack the optimiser keeps


def bounds():
    return ([GM_ID] * len(ota.GROUPS) + [LENGTH] * len(ota.GROUPS) + [TAIL, BRANCH, UNITS, VCMI])


def to_design(vector):
    count = len(ota.GROUPS)
    return ota.Design(gm_id=dict(zip(ota.GROUPS, map(float, vector[:count]))),
                      length=dict(zip(ota.GROUPS, map(float, vector[count:2 * count]))),
                      tail=float(vector[-4]), branch=float(vector[-3]), units=float(vector[-2]), vcmi=float(vector[-1]))


def from_design(design):
    return np.array([*(design.gm_id[group] for group in ota.GROUPS), *(design.length[group] for group in ota.GROUPS),
                     design.tail, design.branch, design.units, design.vcmi])


def start_design():
    return ota.Design(gm_id=dict.fromkeys(ota.GROUPS, START["gm_id"]), length=dict.fromkeys(ota.GROUPS, START["length"]),
                      tail=START["tail"], branch=START["branch"], units=START["units"], vcmi=START["vcmi"])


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
        Constraint("phase_margin", "phase_deg", "min", limits.phase_deg, 5.0, 10.0,
                   "non-dominant poles are lumped, and the CMFB and wiring poles are left out"),
        Constraint("settling", "settle_ns", "max", stage.window * 1e9, 0.0, 10.0,
                   f"time to settle within half the limit ({ACCURACY * 100:g} %), because the two-pole step "
                   "response leaves out the feedforward zero and unequal slewing"),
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
        Constraint("current", "current_ma", "max", limits.current_ma, 0.2, 1.0,
                   "the bias network is not drawn yet, and its 0.1 mA is an estimate"),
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


def evaluate(stage, design, tables, corners, sizing_corner="tt", sizes=None):
    corner = next(one for one in corners if one.name == sizing_corner)
    sizes = sizes or ota.widths(stage, design, tables, corner)
    switches = ota.switch_widths(stage, design, tables, corners)
    figures = {one.name: ota.evaluate(stage, design, sizes, switches, tables, one, ACCURACY) for one in corners}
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
            except (ota.BudgetError, lookup.TableError):
                cache[key] = (10.0, -np.ones(count))
            if len(cache) > 4096:
                cache.pop(next(iter(cache)))
        return cache[key]

    unit_start = np.clip((from_design(start) - low) / span, 0.0, 1.0)
    # The optimiser meets its constraints only to its tolerance, so it aims a little inside them.
    result = minimize(lambda unit: evaluation(unit)[0], unit_start, method="SLSQP",
                      bounds=[(0.0, 1.0)] * len(low),
                      constraints=[{"type": "ineq", "fun": lambda unit: evaluation(unit)[1] - INSIDE}],
                      options={"maxiter": iterations, "ftol": 1e-5, "eps": 1e-4})
    return design_of(result.x), result


def size(stage, limits, corners, tables, iterations=ITERATIONS):
    """The sized design: continuous first, then the unit count rounded up and the rest sized again."""
    rules = constraints(limits, stage)
    first, _ = optimise(stage, limits, corners, tables, start_design(), iterations=iterations)
    units = float(math.ceil(first.units - 1e-6))
    design, result = optimise(stage, limits, corners, tables, first, fixed_units=units, iterations=iterations)
    found = evaluate(stage, design, tables, corners)
    missed = misses(found.figures, rules)
    if missed:
        text = "; ".join(f"{rule.name} {value:.4g} at {corner} against {rule.target:.4g}" for rule, corner, value in missed)
        raise InfeasibleError(f"no design meets the specification within its margins ({result.message.strip()}): {text}")
    if mismatch(design.units) > MISMATCH_LIMIT:
        raise InfeasibleError(f"σ(δC) = {mismatch(design.units):.3%} exceeds {MISMATCH_LIMIT:.2%}")
    return found


# ---------------------------------------------------------------------------
# Planted-change predictions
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


def predictions(stage, limits, corners, root, sized, from_ff):
    """Figures of each planted sizing change, evaluated with the right tables.

    from_ff is the design sized with the ff tables read for the ss corners, or None where that sizing failed.
    """
    right = ota.Tables(root)
    found = {}
    if from_ff is not None:
        found["ss_sized_from_ff"] = evaluate(stage, from_ff.design, right, corners)
    halved = dict(sized.sizes, **{"in": sized.sizes["in"] / 2})
    found["half_input_pair"] = evaluate(stage, sized.design, right, corners, sizes=halved)
    return {name: {"figures": evaluation.figures, "crossed": crossed(evaluation.figures, limits, stage)}
            for name, evaluation in found.items()}


def size_with(root, override, limits_path, quiet=False):
    """A whole sizing in its own process: with the right tables, or with one process's tables standing in."""
    corners, limits = stage_module.read_spec(limits_path)
    try:
        return size(stage_module.Stage(), limits, corners, ota.Tables(root, override))
    except InfeasibleError:
        if quiet:
            return None
        raise


# ---------------------------------------------------------------------------
# Design file
# ---------------------------------------------------------------------------

DESIGN_FILE = Path("build/design/mdac15.json")
SHOWN = ("gain_db", "phase_deg", "settle_pct", "settle_ns", "static_pct", "noise_uv", "sampled_uv",
         "swing_low", "swing_high", "unity_mhz", "beta", "cp_ff", "load_ff", "gm_in_ms", "current_ma")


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


def document(stage, limits, corners, found, predicted, digest):
    rules = constraints(limits, stage)
    design = found.design
    table = {}
    for rule in rules:
        corner, value = worst(found.figures, rule)
        table[rule.name] = {"figure": rule.figure, "bound": rule.bound, "value": value, "limit": rule.limit,
                            "margin": rule.margin, "target": rule.target, "corner": corner, "reason": rule.reason}
    static, dynamic, total = errors(found)
    unit = {passive: mim(passive).capacitance(ota.UNIT_SIDE) for passive in ("low", "nom", "high")}
    return rounded({
        "generator": "anistage.budget.sizing",
        "tables": digest,
        "devices": {group: {"device": ota.DEVICE[group], "w_um": found.sizes[group], "l_um": design.length[group],
                            "gm_id_tt": design.gm_id[group], "id_ua": design.current(group) * 1e6,
                            "vgs_tt": found.figures[corners[0].name]["vgs"][group]}
                    for group in ota.GROUPS},
        "currents_ua": {"tail": design.tail * 1e6, "branch": design.branch * 1e6},
        "capacitors": {"unit_side_um": ota.UNIT_SIDE, "units": design.units,
                       "unit_ff": {passive: value * 1e15 for passive, value in unit.items()},
                       "sigma_dc_pct": mismatch(design.units) * 100},
        "switches_um": found.switches,
        "vcmi": design.vcmi,
        "constraints": table,
        "errors_pct": {"static": static, "dynamic": dynamic, "total": total},
        "figures": {name: {key: figures[key] for key in SHOWN} for name, figures in found.figures.items()},
        "predictions": {name: {"crossed": entry["crossed"],
                               "figures": {corner: {key: figures[key] for key in SHOWN}
                                           for corner, figures in entry["figures"].items()}}
                        for name, entry in predicted.items()},
    })


def read_design(path=DESIGN_FILE):
    """The sizing result, refused when missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design file {path}; run `make sizing`")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a sizing result: {error}") from None
    missing = [key for key in ("generator", "devices", "currents_ua", "capacitors", "constraints") if key not in found]
    if missing or found.get("generator") != "anistage.budget.sizing":
        raise ValueError(f"{path} is not a sizing result: it lacks {', '.join(missing) or 'its generator'}")
    return found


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
    lines += ["| Planted change | Gain (dB) | PM (deg) | Settling (%) | Noise (uV) | Rows crossed |",
              "|---|---:|---:|---:|---:|---|"]
    for name, entry in result["predictions"].items():
        figures = entry["figures"]
        low = min(figures.items(), key=lambda item: item[1]["gain_db"])
        phase = min(figures.items(), key=lambda item: item[1]["phase_deg"])
        slow = max(figures.items(), key=lambda item: item[1]["settle_pct"])
        loud = max(figures.items(), key=lambda item: item[1]["noise_uv"])
        rows_crossed = ", ".join(f"{row} ({value:.4g} at {corner})" for row, (_, value, corner) in entry["crossed"].items())
        lines.append(f"| {name} | {low[1]['gain_db']:.2f} at {low[0]} | {phase[1]['phase_deg']:.1f} at {phase[0]} | "
                     f"{slow[1]['settle_pct']:.4f} at {slow[0]} | {loud[1]['noise_uv']:.1f} at {loud[0]} | "
                     f"{rows_crossed or 'none'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.budget.sizing",
                                     description="Size the OTA of the stage for least current over every corner.")
    parser.add_argument("--tables", type=Path, default=None, help="gm/ID table folder (build/gmid)")
    parser.add_argument("--out", type=Path, default=DESIGN_FILE)
    parser.add_argument("--limits", type=Path, default=stage_module.LIMITS)
    args = parser.parse_args(argv)
    try:
        corners, limits = stage_module.read_spec(args.limits)
        stage = stage_module.Stage()
        # the planted ff-for-ss sizing runs beside the real one, on a core of its own
        with ProcessPoolExecutor(max_workers=2) as pool:
            right = pool.submit(size_with, args.tables, {}, args.limits)
            wrong = pool.submit(size_with, args.tables, {"ss": "ff"}, args.limits, True)
            found, from_ff = right.result(), wrong.result()
        predicted = predictions(stage, limits, corners, args.tables, found, from_ff)
        result = document(stage, limits, corners, found, predicted, table_digest(args.tables, corners))
    except (stage_module.SpecError, lookup.TableError, ota.BudgetError, InfeasibleError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    print(report(result))
    print(f"\nwrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
