# ---------------------------------------------------------------------------
# benches.py  Testbench schematics of the stage
# ---------------------------------------------------------------------------

import re

from ..budget import stage as stage_module
from . import circuits
from .xschem import Cell, Instance

NAMES = ("loop", "noise", "supply", "residue", "settle", "startup", "capmatch")
STAGE = stage_module.Stage()

VREFP, VREFN = STAGE.vcm + STAGE.vref / 2, STAGE.vcm - STAGE.vref / 2
COMPARATOR   = STAGE.comparator
SERVO_GAIN   = 1000      # V/V of the bench-only common-mode servo on the CMFB node
PERIOD       = 100e-9
EDGE         = 0.5e-9
# reltol of the transient benches and of the static noise case, in place of the sign-off's 1e-4: at ss_hot it
# moved settle.error_pct by 0.0006 % and cut the run from 101 to 57 s, at tt it moved the residue fit's figures
# by under 0.0006 % and 0.001 mV rms and halved the run's time points (probes of 2026-12-21), and at tt it moved
# the static case's spread from 102.72 to 102.68 uVrms and cut the noise run from 15 to 9 min (sign-off runs)
RELTOL       = 1e-3


# ---------------------------------------------------------------------------
# Bench elements
# ---------------------------------------------------------------------------

def source(name, plus, minus, value):
    return Instance(name, "vsource.sym", {"p": plus, "m": minus}, {"value": value})


def current(name, plus, minus, value):
    """Current flows from plus through the source to minus."""
    return Instance(name, "isource.sym", {"p": plus, "m": minus}, {"value": value})


def resistor(name, plus, minus, value):
    return Instance(name, "res.sym", {"P": plus, "M": minus}, {"value": value, "m": 1})


def capacitor(name, plus, minus, value):
    return Instance(name, "capa.sym", {"p": plus, "m": minus}, {"value": value, "m": 1})


def vcvs(name, plus, minus, control_plus, control_minus, gain):
    return Instance(name, "vcvs.sym", {"p": plus, "m": minus, "cp": control_plus, "cm": control_minus},
                    {"value": gain})


def clock(rise, fall, period=PERIOD):
    """A pulse on vddd that starts to rise at rise and to fall at fall in every period (ns in, s out).

    A clock that is high at the start of a period begins high, so that the operating point at t = 0 is
    the one of that phase.
    """
    rise, fall, period = rise * 1e-9, fall * 1e-9, period
    if rise <= 0:
        return f"pulse({{vdd}} 0 {fall:.4g} {EDGE:.4g} {EDGE:.4g} {period - fall - EDGE + rise:.4g} {period:.4g})"
    return f"pulse(0 {{vdd}} {rise:.4g} {EDGE:.4g} {EDGE:.4g} {fall - rise - EDGE:.4g} {period:.4g})"


# phases of this stage and of the next, which runs in antiphase (ns)
CLOCKS = {"phi1": (0, 47.5), "phi1e": (0, 46.5), "phi2": (50, 97.5)}
NEXT_CLOCKS = {"nphi1": (50, 97.5), "nphi1e": (50, 96.5), "nphi2": (0, 47.5)}
WARM_UP = 10     # periods before a transient bench measures
CM_LIMIT = 0.01  # V, output common mode from vcmo when a transient measures


def supplies():
    return [
        source("Vvdda", "vdda", "0", "dc {vdd}"),
        source("Vvddd", "vddd", "0", "dc {vdd}"),
        source("Vvrefp", "vrefp", "0", f"dc {VREFP:g}"),
        source("Vvrefn", "vrefn", "0", f"dc {VREFN:g}"),
        source("Vvcm", "vcm", "0", f"dc {STAGE.vcm:g}"),
        source("Vvcmo", "vcmo", "0", f"dc {STAGE.vcm:g}"),
        source("Vvcmi", "vcmi", "0", "dc {vcmi}"),
        source("Vvddi", "vddi", "0", "dc {vdd}"),
        current("Iibias", "vddi", "ibias", "dc {ibias}"),
    ]


def servo(outputs, cmfb, prefix=""):
    """Bench-only DC servo of the CMFB node: the output common mode is held at vcmo in .op, .ac and .noise."""
    average, level = f"{prefix}cmavg", f"{prefix}srv"
    return [
        resistor(f"R{prefix}avgp", outputs[0], average, "1Meg ac=1e15 noisy=0"),
        resistor(f"R{prefix}avgn", outputs[1], average, "1Meg ac=1e15 noisy=0"),
        source(f"V{prefix}srvbase", f"{prefix}srvbase", "0", "dc {vbn}"),
        vcvs(f"E{prefix}srv", level, f"{prefix}srvbase", average, "vcmo", SERVO_GAIN),
        resistor(f"R{prefix}srv", level, cmfb, "1k ac=1e15 noisy=0"),
    ]


def dc_feedback(ota_outputs, summing, prefix=""):
    """The OTA closed for DC alone, so that each summing node sits at vcmi."""
    found = []
    for side, out, node in zip("pn", ota_outputs, summing):
        found += [resistor(f"R{prefix}dc{side}", out, f"{prefix}rdc{side}", "1k ac=1e15 noisy=0"),
                  source(f"V{prefix}dc{side}", node, f"{prefix}rdc{side}", "dc {vcmi - 1.65}")]
    return found


def next_stage(cells, inputs, clocks, supply="vdda", digit=("0", "0")):
    """The next stage with 50 fF per side of comparator load; clocks are its (phi1, phi1e, phi2) nets."""
    phi1, phi1e, phi2 = clocks
    pins = {"vinp": inputs[0], "vinn": inputs[1], "voutp": "nextp", "voutn": "nextn", "vrefp": "vrefp",
            "vrefn": "vrefn", "vcm": "vcm", "vcmi": "vcmi", "vcmo": "vcmo", "ibias": "ibias2", "phi1": phi1,
            "phi1e": phi1e, "phi2": phi2, "dp": digit[0], "dm": digit[1], "swap": "0", "vdda": supply, "vddd": "vddd",
            "vss": "0"}
    return [circuits.sub("xnext", cells["mdac15"], pins),
            current("Iibias2", supply, "ibias2", "dc {ibias}"),
            capacitor("Ccmpp", inputs[0], "0", f"{COMPARATOR:g}"),
            capacitor("Ccmpn", inputs[1], "0", f"{COMPARATOR:g}")]


def parameters(design):
    return (f".param vcmi={design['vcmi']:.4g} ibias={design['bias']['ibias_ua'] * 1e-6:.4g} "
            f"vbn={design['devices']['nsrc']['vgs_tt']:.4g}\n")


def composed(cells, probes=True):
    """This stage from its cells, with the OTA outputs and the sense pins apart from the outputs."""
    instances = circuits.stage_parts(cells, outputs=("voutp", "voutn"), ota_outputs=("ap", "an"),
                                     senses=("sp", "sn"), cmfb="cmfb")
    for instance in instances:
        if instance.name == "xota":
            instance.pins["vss"] = "0"
        for pin, net in instance.pins.items():
            if net == "vss":
                instance.pins[pin] = "0"
    if probes:
        instances += [
            source("Vdmp", "voutp", "ap", "dc 0 ac 0"),
            source("Vdmn", "voutn", "an", "dc 0 ac 0"),
            current("Idmp", "0", "voutp", "dc 0 ac 0"),
            current("Idmn", "0", "voutn", "dc 0 ac 0"),
            source("Vcmp", "sp", "voutp", "dc 0 ac 0"),
            source("Vcmn", "sn", "voutn", "dc 0 ac 0"),
            current("Icmp", "0", "sp", "dc 0 ac 0"),
            current("Icmn", "0", "sn", "dc 0 ac 0"),
        ]
    return instances


# ---------------------------------------------------------------------------
# Loop bench
# ---------------------------------------------------------------------------

# Return ratio from a voltage and a unit current injection at one break, for an OTA side a and a load side b:
# v_a = Za i_a + H v_b and v_b = Zb i_b + K v_a give T = -(H Zb + K Za)/(Za + Zb).
RETURN_RATIO = """\
let va1 = {va1}
let vb1 = {vb1}
let i1 = {i1}
let v2 = {vb2}
let i2 = {i2}
let h = (va1*i2 - v2*i1)/(vb1*i2 - v2*i1)
let k = (vb1*(1 - i2) + v2*i1)/(va1*(1 - i2) + v2*i1)
let za = v2*(1 - h)/i2
let zb = v2*(1 - k)/(1 - i2)
let {name} = -(h*zb + k*za)/(za + zb)
let {name}_db = db({name})
let {name}_ph = 180/pi*cph({name})
meas ac {name}_ugf when {name}_db=0 fall=1
meas ac {name}_phase find {name}_ph at={name}_ugf
let {name}_pm = 180 + {name}_phase
"""

INJECT = {
    "dm_v": ("Vdmp", "Vdmn", "acmag", 1, 180),
    "dm_i": ("Idmp", "Idmn", "acmag", 1, 180),
    "cm_v": ("Vcmp", "Vcmn", "acmag", 1, 0),
    "cm_i": ("Icmp", "Icmn", "acmag", 1, 0),
}


def injection(kind):
    lines = [f"alter @{name.lower()}[acmag]=0" for pair in INJECT.values() for name in pair[:2]]
    lines += [f"alter @{name.lower()}[acphase]=0" for pair in INJECT.values() for name in pair[:2]]
    plus, minus, _, magnitude, phase = INJECT[kind]
    lines += [f"alter @{plus.lower()}[acmag]={magnitude}", f"alter @{minus.lower()}[acmag]={magnitude}",
              f"alter @{minus.lower()}[acphase]={phase}"]
    return "\n".join(lines)


def half(kind, vector, plot):
    """The half-circuit quantity of a differential (dm) or common-mode (cm) pair of vectors of one plot."""
    plus, minus = vector
    sign = "-" if kind == "dm" else "+"
    return f"({plot}.{plus} {sign} {plot}.{minus})/2"


# Clock levels of the loop bench over vdd. hold = 1 is this stage in phi2 with the next sampling, hold = 0 this
# stage in phi1 with the next in hold; next_samples = 1 keeps the next stage sampling in the phi1 probe as well.
LOOP_LEVELS = {"phi1": "1 - hold", "phi1e": "1 - hold", "phi2": "hold",
               "nphi1": "hold + (1 - hold)*next_samples", "nphi1e": "hold + (1 - hold)*next_samples",
               "nphi2": "(1 - hold)*(1 - next_samples)"}


def phi1_clocks():
    """Control lines that move the clock sources to phi1 (hold = 0). An alter keeps the loaded circuit, where
    alterparam and reset would set up its 400 kit devices again, which took 7 of 24 s a run."""
    lines = []
    for name, level in LOOP_LEVELS.items():
        level = level.replace("hold", "0").replace("next_samples", "next_level")
        lines += [f"let level = vdd_level*({level})", f"alter @v{name}[dc] = $&level"]
    return lines


def loop_code(design):
    sweep = "ac dec 10 1 10G"
    lines = [parameters(design).strip(), ".param hold=1 next_samples=0", ".csparam vdd_level={vdd}",
             ".csparam next_level={next_samples}", ".control", "set num_threads=1", *operating_point_check()]
    runs = {}
    for config in ("hold", "phi1"):
        kinds = ("dm", "cm") if config == "hold" else ("cm",)
        if config == "phi1":
            lines += phi1_clocks()
        for kind in kinds:
            for way in ("v", "i"):
                lines += [injection(f"{kind}_{way}"), sweep]
                runs[config, kind, way] = f"ac{len(runs) + 1}"
    probes = {"dm": (("v(ap)", "v(an)"), ("v(voutp)", "v(voutn)"), ("i(vdmp)", "i(vdmn)")),
              "cm": (("v(voutp)", "v(voutn)"), ("v(sp)", "v(sn)"), ("i(vcmp)", "i(vcmn)"))}
    for config, kind in (("hold", "dm"), ("hold", "cm"), ("phi1", "cm")):
        a, b, i = probes[kind]
        first, second = runs[config, kind, "v"], runs[config, kind, "i"]
        lines.append(RETURN_RATIO.format(va1=half(kind, a, first), vb1=half(kind, b, first), i1=half(kind, i, first),
                                         vb2=half(kind, b, second), i2=half(kind, i, second), name=f"t{kind}{config}"))
    lines += [
        "let ota_gain = db(mag((ac1.v(ap) - ac1.v(an))/(ac1.v(xp) - ac1.v(xn))))",
        "meas ac ota_gain_db find ota_gain at=10",
        f"let feedback = mag(({runs['hold', 'dm', 'i']}.v(xp) - {runs['hold', 'dm', 'i']}.v(xn))"
        f"/({runs['hold', 'dm', 'i']}.v(voutp) - {runs['hold', 'dm', 'i']}.v(voutn)))",
        "meas ac beta find feedback at=tdmhold_ugf",
        "let phase_margin_deg = tdmhold_pm",
        "let ugf_mhz = tdmhold_ugf/1e6",
        "let cm_hold = tcmhold_pm",
        "let cm_phi1 = tcmphi1_pm",
        "let cm_phase_margin_deg = min(cm_hold, cm_phi1)",
        "print phase_margin_deg ugf_mhz cm_phase_margin_deg",
        "print cm_hold cm_phi1",
        ".endc",
    ]
    return "\n".join(lines)


def loop_bench(design, cells):
    """Hold (hold=1): this stage in phi2, the next sampling. phi1 (hold=0): this stage in phi1, the next in hold."""
    instances = composed(cells)
    instances += supplies()
    instances += [source("Vvinp", "vinp", "0", f"dc {STAGE.vcm:g}"), source("Vvinn", "vinn", "0", f"dc {STAGE.vcm:g}")]
    instances += [source(f"V{name}", name, "0", f"dc {{vdd*({level})}}") for name, level in LOOP_LEVELS.items()]
    instances += [source(f"V{name}", name, "0", "dc 0") for name in ("dp", "dm", "swap")]
    instances += dc_feedback(("ap", "an"), ("xp", "xn"))
    instances += servo(("voutp", "voutn"), "cmfb")
    instances += next_stage(cells, ("voutp", "voutn"), ("nphi1", "nphi1e", "nphi2"))
    code = loop_code(design)
    return Cell("loop", "Loop gain of the stage in hold and phi1", [], instances, code)


# ---------------------------------------------------------------------------
# Transient benches on the whole stage
# ---------------------------------------------------------------------------

def stage_under_test(cells, inputs=("vinp", "vinn"), digit=("dp", "dm"), swap="swap"):
    pins = {"vinp": inputs[0], "vinn": inputs[1], "voutp": "voutp", "voutn": "voutn", "vrefp": "vrefp",
            "vrefn": "vrefn", "vcm": "vcm", "vcmi": "vcmi", "vcmo": "vcmo", "ibias": "ibias", "phi1": "phi1",
            "phi1e": "phi1e", "phi2": "phi2", "dp": digit[0], "dm": digit[1], "swap": swap, "vdda": "vdda",
            "vddd": "vddd", "vss": "0"}
    return circuits.sub("xdut", cells["mdac15"], pins)


def clocks():
    return [source(f"V{name}", name, "0", clock(*edges)) for name, edges in {**CLOCKS, **NEXT_CLOCKS}.items()]


def initial(design):
    """The CMFB nodes of both stages start at the nfet source gate level of the sizing."""
    level = design["devices"]["nsrc"]["vgs_tt"]
    nodes = [f"v({stage}.cmfb)={level:.4g}" for stage in ("xdut", "xnext")]
    nodes += [f"v({node})={STAGE.vcm:g}" for node in ("voutp", "voutn", "nextp", "nextn")]
    return ".ic " + " ".join(nodes)


def operating_point_check():
    """Lines that stop a small-signal bench whose output common mode is off, as it is with the CMFB node left
    floating."""
    return ["op",
            "let op_cm_error_mv = 1000*abs((v(voutp) + v(voutn))/2 - 1.65)",
            f"if op_cm_error_mv > {CM_LIMIT * 1000:g}",
            "  echo \"operating point failed: the output common mode is $&op_cm_error_mv mV from vcmo\"",
            "  quit 1",
            "end"]


def hold_read(stop):
    """(from, to) in s of the common-mode read in the last hold phase of a run that ends with a period: 30 to
    41 ns after phi2 rises, clear of every edge of both stages by more than 5 ns."""
    rise = stop - PERIOD + CLOCKS["phi2"][0] * 1e-9
    return rise + 30e-9, rise + 41e-9


def common_mode_check(window, figure):
    """Lines that measure the output common mode over a window of the last hold phase, and void the figure
    when it is off."""
    low, high = window
    return [f"meas tran cm_mean avg v(cmout) from={low:.6g} to={high:.6g}",
            "let cm_error_mv = 1000*abs(cm_mean - 1.65)",
            "print cm_error_mv",
            f"if cm_error_mv > {CM_LIMIT * 1000:g}",
            f"  echo \"{figure} = failed, the output common mode is off by more than {CM_LIMIT * 1000:g} mV\"",
            "  quit 1",
            "end"]


def supply_bench(design, cells):
    """Mean vdda current of the stage in use: DC input, digit 0, swap toggling every period."""
    half_input = 0.1
    instances = [stage_under_test(cells)]
    instances += supplies() + clocks()
    instances += [source("Vvinp", "vinp", "0", f"dc {STAGE.vcm + half_input:g}"),
                  source("Vvinn", "vinn", "0", f"dc {STAGE.vcm - half_input:g}"),
                  source("Vdp", "dp", "0", "dc 0"), source("Vdm", "dm", "0", "dc 0"),
                  source("Vswap", "swap", "0", f"pulse(0 {{vdd}} 10n {EDGE:.4g} {EDGE:.4g} {PERIOD - EDGE:.4g} "
                                               f"{2 * PERIOD:.4g})"),
                  source("Vvdda2", "vdda2", "0", "dc {vdd}"),
                  resistor("Rcmp", "voutp", "cmout", "1Meg ac=1e15 noisy=0"), resistor("Rcmn", "voutn", "cmout", "1Meg ac=1e15 noisy=0")]
    instances += next_stage(cells, ("voutp", "voutn"), ("nphi1", "nphi1e", "nphi2"), supply="vdda2")
    start, stop = WARM_UP * PERIOD, (WARM_UP + 2) * PERIOD
    code = "\n".join([
        parameters(design).strip(), initial(design), ".control", "set num_threads=1", f"option reltol={RELTOL:g}",
        f"tran 1n {stop:.4g}",
        *common_mode_check(hold_read(stop), "ota_ma"),
        f"meas tran vdda_mean avg i(vvdda) from={start:.4g} to={stop:.4g}",
        "let ota_ma = 1000*(-vdda_mean + {ibias})".replace("{ibias}", f"{design['bias']['ibias_ua'] * 1e-6:g}"),
        "print ota_ma", ".endc"])
    return Cell("supply", "Supply current of the stage in use", [], instances, code)


# ---------------------------------------------------------------------------
# Clock and input sequences
# ---------------------------------------------------------------------------

PHI2_RISE   = 50.0       # ns into a cycle
PHI1_FALL   = 47.5
PHI1E_FALL  = 46.5
HOLD        = 47.5       # ns of phi2 in a normal cycle
CHANGE      = 1.0        # ns before a cycle starts, where inputs and digits step
SETTLE_AT   = 40.0       # ns after phi2 rises
FINAL_HOLD  = 1000.0     # ns after phi2 rises, where a cycle with a long phi2 is read for its final value
CLEARANCE   = 5.0        # ns, least distance of every read instant from every edge of both stages' sources
# The residue bench reads settled levels: its phi2 lasts a whole period and is read 90 ns after it rises, where
# the settle bench's waveforms lie within 1 uV of their final values.
RESIDUE_HOLD = 97.5      # ns of phi2 in a residue cycle
RESIDUE_AT  = 90.0       # ns after phi2 rises
# The settle bench takes steps of at most WINDOW_STEP from 5 ns before phi2 rises to 10 ns after the read of
# each measured case and of at most STEP elsewhere. The figure moves with the step, because the trapezoidal
# rule over-damps a decay by (h/tau)^3/12 a step: at ss_hot it read 0.0532 % at a 2 ns step everywhere and
# 0.0578 % at 0.5 ns everywhere, 0.0581 % with these windows and 0.0584 % with every step halved (probes of
# 2026-12-21, the design of that day's first sizing).
WINDOW      = (-5.0, SETTLE_AT + 10.0)  # ns about the rise of phi2
SETTLE_ACCURACY = 0.05   # %, of the time to settle that the settle bench reports
WINDOW_STEP = 0.25       # ns
STEP        = 5.0        # ns, largest time step outside the windows
HELD_STEP   = 5.0        # ns, largest time step of the benches that read only settled levels
FULL_SCALE  = STAGE.vref


class SequenceError(RuntimeError):
    pass


def digit(value):
    """The 1.5-bit decision of a differential level, thresholds at a quarter of vref."""
    if value > STAGE.vref / 4:
        return 1
    if value < -STAGE.vref / 4:
        return -1
    return 0


def pwl(points):
    """A pwl source of (ns, level) points, times to the picosecond."""
    text = " ".join(f"{time:.3f}".rstrip("0").rstrip(".") + f"n {level}" for time, level in points)
    return f"pwl({text})"


class Sequence:
    """Cycles of this stage, each with its input, digit, swap and phi2 length; the next stage runs in antiphase
    and decides on this stage's ideal residue of the cycle before."""

    def __init__(self):
        self.cycles = []

    def add(self, x, swap=0, hold=HOLD):
        self.cycles.append({"x": x, "d": digit(x), "swap": swap, "hold": hold})
        return self

    def starts(self):
        found, time = [], 0.0
        for cycle in self.cycles:
            found.append(time)
            time += PHI2_RISE + cycle["hold"] + 2.5
        return found, time

    def residue(self, cycle):
        return 2 * cycle["x"] - cycle["d"] * STAGE.vref

    def clock(self, rise, fall, first_high):
        """Points of a clock that rises and falls at the given times into each cycle (ns, or a function of the
        cycle), on vddd."""
        starts, _ = self.starts()
        points = [(0.0, "{vdd}" if first_high else 0)]
        for start, cycle in zip(starts, self.cycles):
            up = start + (rise(cycle) if callable(rise) else rise)
            down = start + (fall(cycle) if callable(fall) else fall)
            if up > 0:
                points += [(up, 0), (up + EDGE * 1e9, "{vdd}")]
            points += [(down, "{vdd}"), (down + EDGE * 1e9, 0)]
        return points

    def level(self, values):
        """Points of a level that steps before each cycle starts."""
        starts, _ = self.starts()
        text = lambda value: value if isinstance(value, str) else f"{value:.6g}"
        points = [(0.0, text(values[0]))]
        for start, previous, value in zip(starts[1:], values, values[1:]):
            if value != previous:
                points += [(start - CHANGE, text(previous)), (start - CHANGE + EDGE * 1e9, text(value))]
        return points

    def waveforms(self):
        """{source: (node, points)} of every clock, input and digit of both stages."""
        high = lambda flag: "{vdd}" if flag else 0
        cycles = self.cycles
        phi2_fall = lambda cycle: PHI2_RISE + cycle["hold"]
        nphi1e_fall = lambda cycle: PHI2_RISE + cycle["hold"] - 1
        # the next stage decides on the residue that it sampled during the cycle before
        next_digits = [0] + [digit(self.residue(cycle)) for cycle in cycles[:-1]]
        return {
            "Vphi1": ("phi1", self.clock(0, PHI1_FALL, True)),
            "Vphi1e": ("phi1e", self.clock(0, PHI1E_FALL, True)),
            "Vphi2": ("phi2", self.clock(PHI2_RISE, phi2_fall, False)),
            "Vnphi1s": ("nphi1s", self.clock(PHI2_RISE, phi2_fall, False)),
            "Vnphi1es": ("nphi1es", self.clock(PHI2_RISE, nphi1e_fall, False)),
            "Vnphi2s": ("nphi2s", self.clock(0, PHI1_FALL, True)),
            "Vvinp": ("vinp", self.level([STAGE.vcm + cycle["x"] / 2 for cycle in cycles])),
            "Vvinn": ("vinn", self.level([STAGE.vcm - cycle["x"] / 2 for cycle in cycles])),
            "Vdp": ("dp", self.level([high(cycle["d"] > 0) for cycle in cycles])),
            "Vdm": ("dm", self.level([high(cycle["d"] < 0) for cycle in cycles])),
            "Vswap": ("swap", self.level([high(cycle["swap"]) for cycle in cycles])),
            "Vndp": ("ndp", self.level([high(value > 0) for value in next_digits])),
            "Vndm": ("ndm", self.level([high(value < 0) for value in next_digits])),
        }

    def sources(self):
        found = [source(name, node, "0", pwl(points)) for name, (node, points) in self.waveforms().items()]
        # old_clocking = 1 keeps the next stage sampling throughout, the clocking of the first benches
        found += [vcvs("Enphi1", "nphi1", "nphi1m", "nphi1s", "0", "{1 - old_clocking}"),
                  vcvs("Enphi1m", "nphi1m", "0", "vddd", "0", "{old_clocking}"),
                  vcvs("Enphi1e", "nphi1e", "nphi1em", "nphi1es", "0", "{1 - old_clocking}"),
                  vcvs("Enphi1em", "nphi1em", "0", "vddd", "0", "{old_clocking}"),
                  vcvs("Enphi2", "nphi2", "0", "nphi2s", "0", "{1 - old_clocking}")]
        return found

    def edges(self):
        """(start, end) in ns of every change of a clock, input or digit of either stage."""
        found = set()
        for _, points in self.waveforms().values():
            for (before, first), (after, second) in zip(points, points[1:]):
                if first != second:
                    found.add((before, after))
        return sorted(found)

    def clearance(self, times):
        """The least distance in ns from any of the times to any edge, and the time where it is least."""
        if not times:
            raise SequenceError("no read instants")
        edges = self.edges()
        distance = lambda time: min(max(start - time, time - end, 0.0) for start, end in edges)
        nearest = min(times, key=distance)
        return distance(nearest), nearest

    def check_reads(self, times):
        """Refuse read instants (ns) that lie within CLEARANCE of an edge of either stage."""
        distance, time = self.clearance(times)
        if distance < CLEARANCE:
            raise SequenceError(f"the read at {time:.6g} ns lies {distance:.3g} ns from an edge, "
                                f"closer than {CLEARANCE:g} ns")

    def marks(self, times, windows=(), step=WINDOW_STEP):
        """Sources with a corner at every read instant (ns) and every step inside each window, so that the
        transient has a point at each read and steps no longer than step inside the windows. The second
        source halves the step in the windows and is pushed past the run unless fine is set."""
        coarse, fine = set(), set()
        for low, high in windows:
            count = round((high - low) / step)
            coarse.update(round(low + index * step, 6) for index in range(count + 1))
            fine.update(round(low + (index + 0.5) * step, 6) for index in range(count))
        for time in times:
            if not any(low <= time <= high for low, high in windows):
                coarse.update((round(time - 0.1, 6), round(time, 6), round(time + 0.1, 6)))
            elif round(time, 6) not in coarse:
                raise SequenceError(f"the read at {time:.6g} ns is not on the grid of its window")

        def points(corners):
            return [(0.0, 0)] + [(time, (index + 1) % 2) for index, time in enumerate(sorted(corners))]

        found = [source("Vmark", "mark", "0", pwl(points(coarse)))]
        if fine:
            found.append(source("Vmarkfine", "markfine", "0", pwl(points(fine)) + " td={(1 - fine)*1}"))
        return found


def warm_up(sequence):
    """Full-scale residues of alternating sign, ending negative."""
    for index in range(WARM_UP):
        sequence.add(FULL_SCALE if index % 2 == 0 else -FULL_SCALE)
    return sequence


def transient_stage(cells, sequence, times, windows=()):
    """This stage and the next, clocked in antiphase from a sequence, with a mark at each read instant (ns)."""
    sequence.check_reads(times)
    instances = [stage_under_test(cells)]
    instances += supplies() + sequence.sources() + sequence.marks(times, windows)
    instances += [source("Vvdda2", "vdda2", "0", "dc {vdd}")]
    instances += next_stage(cells, ("voutp", "voutn"), ("nphi1", "nphi1e", "nphi2"), supply="vdda2",
                            digit=("ndp", "ndm"))
    return instances


def transient_code(design, stop, waveform, step):
    """A transient from the sizing's .ic that writes the outputs; fine = 1 halves reltol and every step."""
    return "\n".join([
        parameters(design).strip(), ".param fine=0 old_clocking=0", ".csparam fine={fine}", initial(design),
        ".control", "set num_threads=1", "save v(voutp) v(voutn)",
        "if fine > 0.5", f"  option reltol={RELTOL / 2:g}", f"  tran 0.5n {stop * 1e-9:.6g} 0 {step / 2:g}n",
        "else", f"  option reltol={RELTOL:g}", f"  tran 1n {stop * 1e-9:.6g} 0 {step:g}n", "end",
        "set wr_singlescale", "set wr_vecnames", f"wrdata {waveform}.txt v(voutp) v(voutn)", ".endc"])


def schedule_base(waveform):
    return {"waveform": waveform, "vcmo": STAGE.vcm, "cm_limit_v": CM_LIMIT}


# ---------------------------------------------------------------------------
# Settle bench
# ---------------------------------------------------------------------------

SETTLE_CASES = ((1, 0), (-1, 0), (1, 1), (-1, 1))    # sign of the full-scale residue, swap


def settle_sequence():
    """The sequence, its cases and the stop time; phi2 of a measured case lasts CLEARANCE twice past the final
    read, so that the read lies clear of the next stage's phi1e edge."""
    sequence = warm_up(Sequence())
    for sign, swap in SETTLE_CASES:
        sequence.add(sign * FULL_SCALE, swap=swap, hold=FINAL_HOLD + 2 * CLEARANCE)
    starts, stop = sequence.starts()
    samples = []
    for (sign, swap), start in zip(SETTLE_CASES, starts[WARM_UP:]):
        rise = start + PHI2_RISE
        samples.append({"name": f"{'pos' if sign > 0 else 'neg'}_swap{swap}", "t_settle": (rise + SETTLE_AT) * 1e-9,
                        "t_final": (rise + FINAL_HOLD) * 1e-9, "t_rise": rise * 1e-9,
                        "t_window": (rise + WINDOW[1]) * 1e-9})
    return sequence, samples, stop


def settle_windows(samples):
    return [(sample["t_settle"] * 1e9 - SETTLE_AT + WINDOW[0], sample["t_settle"] * 1e9 - SETTLE_AT + WINDOW[1])
            for sample in samples]


def settle_bench(design, cells):
    """Both full-scale signs in both swap states, each after the opposite residue, against phi2 held 1 us."""
    sequence, samples, stop = settle_sequence()
    times = [sample[key] * 1e9 for sample in samples for key in ("t_settle", "t_final")]
    code = transient_code(design, stop, "settle", STEP)
    return Cell("settle", "Hold-phase settling of the stage", [],
                transient_stage(cells, sequence, times, settle_windows(samples)), code)


def settle_schedule():
    _, samples, _ = settle_sequence()
    return schedule_base("settle") | {"samples": samples, "accuracy_pct": SETTLE_ACCURACY}


# ---------------------------------------------------------------------------
# Residue bench
# ---------------------------------------------------------------------------

def residue_inputs():
    """Differential inputs to 1.25 vref: every 0.2 V inside, every 0.1 V where the residue passes 0.8 V."""
    inner = [round(0.05 + 0.2 * index, 4) for index in range(5)]
    outer = [round(0.95 + 0.1 * index, 4) for index in range(4)]
    return sorted(inner + outer + [-value for value in inner + outer])


def residue_sequence():
    sequence = warm_up(Sequence())
    for swap in (0, 1):
        for x in residue_inputs():
            sequence.add(x * STAGE.vref, swap=swap, hold=RESIDUE_HOLD)
    starts, stop = sequence.starts()
    samples = [{"t": (start + PHI2_RISE + RESIDUE_AT) * 1e-9, "x": cycle["x"], "d": cycle["d"],
                "n": 1 - 2 * cycle["swap"]}
               for start, cycle in zip(starts[WARM_UP:], sequence.cycles[WARM_UP:])]
    return sequence, samples, stop


def residue_bench(design, cells):
    """The held residue over an input sweep in both swap states, fitted by the residue equation after the run."""
    sequence, samples, stop = residue_sequence()
    code = transient_code(design, stop, "residue", HELD_STEP)
    return Cell("residue", "Residue transfer of the stage", [],
                transient_stage(cells, sequence, [sample["t"] * 1e9 for sample in samples]), code)


def residue_schedule():
    _, samples, _ = residue_sequence()
    return schedule_base("residue") | {"vref": STAGE.vref, "line_limit_v": LINE_LIMIT, "samples": samples}


LINE_LIMIT = 1e-3      # V, residue from the line fitted to the inner half


# ---------------------------------------------------------------------------
# Start-up bench
# ---------------------------------------------------------------------------

RAMP     = 100e-9     # s, supplies and references from 0 V
STARTUP  = 5e-6       # s, from the start of the ramp to the measurement


def startup_bench(design, cells):
    """Power-up from 0 V with every capacitor discharged, clocks running, DC input, digit 0."""
    half_input = 0.1
    ramp = lambda level: f"pwl(0 0 {RAMP:.4g} {level})"
    instances = [stage_under_test(cells)]
    instances += [
        source("Vvdda", "vdda", "0", ramp("{vdd}")),
        source("Vvddd", "vddd", "0", ramp("{vdd}")),
        source("Vvddi", "vddi", "0", ramp("{vdd}")),
        source("Vvrefp", "vrefp", "0", ramp(f"{VREFP:g}")),
        source("Vvrefn", "vrefn", "0", ramp(f"{VREFN:g}")),
        source("Vvcm", "vcm", "0", ramp(f"{STAGE.vcm:g}")),
        source("Vvcmo", "vcmo", "0", ramp(f"{STAGE.vcm:g}")),
        source("Vvcmi", "vcmi", "0", ramp("{vcmi}")),
        current("Iibias", "vddi", "ibias", "dc {ibias}"),
        source("Vvinp", "vinp", "0", ramp(f"{STAGE.vcm + half_input:g}")),
        source("Vvinn", "vinn", "0", ramp(f"{STAGE.vcm - half_input:g}")),
        source("Vdp", "dp", "0", "dc 0"), source("Vdm", "dm", "0", "dc 0"), source("Vswap", "swap", "0", "dc 0"),
        resistor("Rcmp", "voutp", "cmout", "1Meg noisy=0"), resistor("Rcmn", "voutn", "cmout", "1Meg noisy=0"),
    ]
    instances += clocks()
    instances += next_stage(cells, ("voutp", "voutn"), ("nphi1", "nphi1e", "nphi2"), supply="vdda")
    code = "\n".join([
        parameters(design).strip(), ".control", "set num_threads=1", "save v(cmout)", f"option reltol={RELTOL:g}",
        f"tran 1n {STARTUP:.4g} 0 {HELD_STEP:g}n uic",
        "meas tran cm_mean avg v(cmout) from={:.6g} to={:.6g}".format(*hold_read(STARTUP)),
        f"let cm_error_mv = 1000*abs(cm_mean - {STAGE.vcm:g})",
        "print cm_error_mv", ".endc"])
    return Cell("startup", "Output common mode after power-up", [], instances, code)


def schedules():
    return {"residue": residue_schedule(), "settle": settle_schedule()}


# ---------------------------------------------------------------------------
# Noise bench
# ---------------------------------------------------------------------------

NOISE_LOW    = 12.5e3     # Hz, 1/(800 periods): the span of the static case's residues
NOISE_HIGH   = 10e9
SAMPLES      = 800
TOP_RESISTOR = 5e3        # Ohm, bench resistor in series with each summing-node switch
STATIC_AGREEMENT = 15    # %, the static case's spread against the .noise figure
BOLTZMANN    = 1.380649e-23
PLATES = ("csp", "cfp", "csn", "cfn")
TRANSFER_AT  = 300e6      # Hz, where the transfer to the held voltage is printed, past the next stage's sampling pole
STAGE_GAIN   = 2.0

# Drain and source nets inside fdota of each device group that carries the hold-phase noise, by side. The
# static case puts a random current source between them, so that the circuit shapes that noise as .noise does.
DEVICE_NETS = {"in": ("fold{side}", "tail"), "nsrc": ("fold{side}", "vss"), "ncas": ("out{side}", "fold{side}"),
               "pcas": ("out{side}", "top{side}"), "psrc": ("top{side}", "vdda")}


def device_paths(cell, cells, prefix):
    """(nfet, pfet) pairs of each transmission gate, and every other transistor, as ngspice names them."""
    pairs, singles = [], []

    def walk(cell, path):
        names = {instance.name.lower(): instance for instance in cell.instances}
        for name, instance in names.items():
            if instance.symbol in (circuits.NFET, circuits.PFET):
                singles.append((f"m.{path}x{name}.msky130_fd_pr__{circuits.MODEL[instance.symbol]}",
                                instance.symbol == circuits.NFET))
            elif instance.symbol.endswith(".sym") and instance.symbol[:-4] in cells:
                walk(cells[instance.symbol[:-4]], f"{path}{name}.")
        if {"mn", "mp"} <= set(names):
            pairs.append((f"m.{path}xmn.msky130_fd_pr__nfet_g5v0d10v5", f"m.{path}xmp.msky130_fd_pr__pfet_g5v0d10v5"))

    walk(cell, prefix)
    return pairs, singles


def noise_parts(design, cells):
    """This stage from its cells with the decode replaced by the enables of digit 0 and swap 0, with the OTA
    outputs apart from the outputs for the loop probe, and with a source in series with each capacitor bottom
    plate and each summing-node switch."""
    instances = circuits.stage_parts(cells, outputs=("voutp", "voutn"), ota_outputs=("ap", "an"))
    enables = {name: "0" for name in circuits.ENABLES} | {"f_out": "phi2", "s_zero": "phi2", "short": "phi1"}
    kept = []
    for instance in instances:
        if instance.name == "xctrl":
            continue
        instance.pins = {pin: ("0" if net == "vss" else enables.get(net, net)) for pin, net in instance.pins.items()}
        if instance.name.startswith("xsw"):
            instance.pins["plate"] += "_sw"
        if instance.name in ("xtopp", "xtopn"):
            instance.pins["b"] = f"topb{instance.name[-1]}"
        kept.append(instance)
    kept += [source(f"Vn{plate}", f"{plate}_sw", plate, "dc 0 " + random_source("{plate_sigma}")) for plate in PLATES]
    for side in "pn":
        kept += [resistor(f"Rtop{side}", f"topb{side}", f"topr{side}", f"{{bench > 0.5 ? 1m : {TOP_RESISTOR:g}}} noisy=0"),
                 source(f"Vntop{side}", f"topr{side}", "vcmi", "dc 0 " + random_source("{top_sigma}"))]
    kept += [current(f"Ik{side}", "0" if side == "p" else "xn", "xp" if side == "p" else "0", "dc 0 ac 0")
             for side in "pn"]
    # the loop probe at the OTA's output pins, as in the loop bench
    kept += [source("Vdmp", "voutp", "ap", "dc 0 ac 0"), source("Vdmn", "voutn", "an", "dc 0 ac 0"),
             current("Idmp", "0", "voutp", "dc 0 ac 0"), current("Idmn", "0", "voutn", "dc 0 ac 0")]
    return kept


def random_source(sigma):
    """A gaussian level held for one step of the static case. The steps lie half an edge off the clock edges,
    which sit on a 0.5 ns grid, because ngspice stalls on breakpoints that nearly coincide."""
    return f"trrandom(2 {{noise_step}} {EDGE / 2:g} {sigma} 0)"


def device_sources(ota):
    """Element lines of a random current across each device group of each side of the OTA: a current of 1 A/V
    of a random voltage, off in the .noise and .ac analyses. ngspice-45 steps a random current source only
    while a random voltage source also steps, and stops stepping it partway, so a random voltage drives each.
    A net inside fdota is reached through the instance's name; a port of fdota is the net that the
    instance's pin joins, since ngspice makes a new, floating node of instance.port."""
    def net(name, side):
        name = name.format(side=side)
        return ota.pins.get(name, f"{ota.name}.{name}")

    lines = []
    for group, (drain, source_net) in DEVICE_NETS.items():
        for side in "pn":
            level = f"rnd{group}{side}"
            lines += [f"Vr{group}{side} {level} 0 dc 0 ac 0 " + random_source(f"{{sigma_{group}_{side}}}"),
                      f"Gn{group}{side} {net(drain, side)} {net(source_net, side)} {level} 0 1"]
    return lines


def held_sources(stage="xnext"):
    """Noiseless sources forming the held voltage of each half of the next stage: the mean of its Cs and Cf
    bottom plates minus its summing node. v(heldp, heldn) is what its capacitors hold when its switches open."""
    lines = []
    for side in "pn":
        lines += [f"Eheld{side}1 held{side}1 0 {stage}.cs{side} {stage}.x{side} 0.5",
                  f"Eheld{side} held{side} held{side}1 {stage}.cf{side} {stage}.x{side} 0.5"]
    return lines


SPOT_INDEX = 60           # points of 20 a decade from NOISE_LOW up to the spot frequency
SPOT = NOISE_LOW * 10 ** (SPOT_INDEX / 20)
# device groups of this stage's noise, by the name of the instance in its cell
NOISE_GROUPS = (("in", r"m\.xota\.xmin"), ("nsrc", r"m\.xota\.xmn[cs]"), ("ncas", r"m\.xota\.xmnk"),
                ("pcas", r"m\.xota\.xmpk"), ("psrc", r"m\.xota\.xmps"), ("switches", r"m\.xsw"))


def noise_group(path):
    return next((name for name, pattern in NOISE_GROUPS if re.match(pattern, path)), "rest")


def device_side(path):
    """p or n, the half that an OTA device of the signal path belongs to, from its instance name."""
    return path.split(".")[2][-1]


def loop_probe():
    """Lines of two injections at the OTA's output pins in the hold configuration and the return ratio's
    crossover and margin, as the loop bench reads them."""
    lines = []
    for way, name in (("v", "Vdm"), ("i", "Idm")):
        plus, minus = f"{name}p".lower(), f"{name}n".lower()
        lines += [f"alter @{plus}[acmag]=1", f"alter @{minus}[acmag]=1", f"alter @{minus}[acphase]=180",
                  "ac dec 10 1 10G", f"set probe_{way} = $curplot",
                  f"alter @{plus}[acmag]=0", f"alter @{minus}[acmag]=0", f"alter @{minus}[acphase]=0"]
    plots = {"v": "{$probe_v}", "i": "{$probe_i}"}
    lines.append(RETURN_RATIO.format(va1=half("dm", ("v(ap)", "v(an)"), plots["v"]),
                                     vb1=half("dm", ("v(voutp)", "v(voutn)"), plots["v"]),
                                     i1=half("dm", ("i(vdmp)", "i(vdmn)"), plots["v"]),
                                     vb2=half("dm", ("v(voutp)", "v(voutn)"), plots["i"]),
                                     i2=half("dm", ("i(vdmp)", "i(vdmn)"), plots["i"]), name="tnoise").rstrip())
    lines += ["let loop_ugf_mhz = tnoise_ugf/1e6", "let loop_pm_deg = tnoise_pm", "print loop_ugf_mhz loop_pm_deg"]
    return lines


def group_sums(singles, gates, loaded, groups, name):
    """Lines that sum the integrated noise of the plot just run into its device groups, and leave the hold-phase
    total in {name}_out. A fully-on nfet's negative thermal noise is left out, and where it is a transmission
    gate's, the pfet's part scaled by gn/gp stands in."""
    lines = ["let left = 0", "let added = 0", "let load_out = 0", *(f"let group_{group} = 0" for group in groups)]
    for path, is_nfet in singles:
        group = noise_group(path)
        lines.append(f"let device = onoise_total.{path}")
        if is_nfet:
            lines += [f"let part = onoise_total.{path}.id", "if part < 0", "  let left = left + part",
                      "  let device = device - part"]
            if path in gates:
                index, pfet = gates[path]
                lines += [f"  let stand_in = onoise_total.{pfet}.id*op1.gn{index}/op1.gp{index}",
                          "  let device = device + stand_in", "  let added = added + stand_in"]
            lines.append("end")
        lines.append(f"let group_{group} = group_{group} + device")
    for path, _ in loaded:
        lines.append(f"let load_out = load_out + onoise_total.{path}")
    lines.append(f"let {name}_out = {' + '.join(f'group_{group}' for group in groups)}")
    return lines


def noise_code(design, cells, parts, load):
    """The .noise figure at the held voltage at every corner, the figure at the OTA's pins beside it, and at tt
    the levels of the static case's random sources. The next stage (load) takes part in every analysis, and its
    devices' noise is left out of the figures."""
    pairs, singles = device_paths(Cell("bench", "", [], parts), cells, "")
    _, loaded = device_paths(Cell("load", "", [], load), cells, "")
    signal = [(path, group) for path, _ in singles if (group := noise_group(path)) in DEVICE_NETS]
    gates = {nfet: (index, pfet) for index, (nfet, pfet) in enumerate(pairs)}
    level = design["devices"]["nsrc"]["vgs_tt"]
    groups = [name for name, _ in NOISE_GROUPS] + ["rest"]
    spot = f"ac lin 1 {SPOT:g} {SPOT:g}"
    sigmas = " ".join(f"sigma_{group}_{side}=0" for group in DEVICE_NETS for side in "pn")
    lines = [parameters(design).strip(),
             f".param hold=1 bench=1 plate_sigma=0 top_sigma=0 static=1 noise_step=2n {sigmas}",
             *held_sources(), *device_sources(next(part for part in parts if part.name == "xota")),
             "Btk kelvin 0 V=temper+273.15",
             "Bstatic static 0 V=static",
             ".options interp",
             f".ic v(cmfb)={level:.4g} v(xnext.cmfb)={level:.4g} v(voutp)={STAGE.vcm:g} v(voutn)={STAGE.vcm:g}",
             ".control", "set num_threads=1", "set sqrnoise",
             *operating_point_check(),
             "* hold: conductance of every transmission gate, and the next stage's input and summing-node switches",
             "let kelvin = v(kelvin)", "let static = v(static)"]
    for index, (nfet, pfet) in enumerate(pairs):
        lines += [f"let gn{index} = @{nfet}[gds]", f"let gp{index} = @{pfet}[gds]"]
    lines += ["let rplate = 1/(@m.xswfp.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]"
              " + @m.xswfp.xout.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds])",
              "let next_r_plate_ohm = 1/(@m.xnext.xswsp.xvin.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]"
              " + @m.xnext.xswsp.xvin.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds])",
              "let next_r_top_ohm = 1/(@m.xnext.xtopp.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]"
              " + @m.xnext.xtopp.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds])",
              "print next_r_plate_ohm next_r_top_ohm",
              "* at the held voltage",
              f"noise v(heldp,heldn) vvinp dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
              "setplot noise2",
              *group_sums(singles, gates, loaded, groups, "hold"),
              *(f"let hold_{name}_uv2 = 1e12*group_{name}/4" for name in groups),
              "* what no listed device gives, which is zero where every noise source is a device of a stage",
              "let unlisted_uv2 = 1e12*(onoise_total - load_out - hold_out - left + added)/4",
              "let load_uvrms = 1e6*sqrt(load_out/4)",
              "let left_out_uvrms = 1e6*sqrt(abs(left)/4)",
              "print " + " ".join(f"hold_{name}_uv2" for name in groups),
              "print unlisted_uv2 load_uvrms left_out_uvrms",
              "* at the OTA's output pins",
              f"noise v(voutp,voutn) vvinp dec 20 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
              "setplot noise4",
              *group_sums(singles, gates, loaded, groups, "pins"),
              *(f"let pins_{name}_uv2 = 1e12*group_{name}/4" for name in groups),
              "print " + " ".join(f"pins_{name}_uv2" for name in groups),
              "* loop crossover and margin of this deck, hold configuration",
              *loop_probe(),
              f"* transfer from the OTA's pins to the held voltage at {TRANSFER_AT / 1e6:g} MHz",
              "alter @idmp[acmag]=1", "alter @idmn[acmag]=1", "alter @idmn[acphase]=180",
              f"ac lin 1 {TRANSFER_AT:g} {TRANSFER_AT:g}",
              "let held_h2 = mag((v(heldp) - v(heldn))/(v(voutp) - v(voutn)))^2",
              "alter @idmp[acmag]=0", "alter @idmn[acmag]=0", "alter @idmn[acphase]=0",
              "print held_h2",
              "* sampled kT/C: phi1, with a unit current into each summing node",
              "alterparam hold=0", "reset", "op",
              "let rtop = 1/(@m.xtopp.xmn.msky130_fd_pr__nfet_g5v0d10v5[gds]"
              " + @m.xtopp.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds])",
              "set phi1_op = $curplot",
              "alter @ikp[acmag]=1", "alter @ikn[acmag]=1",
              "ac lin 1 1e6 1e6",
              "let omega = 2*pi*1e6",
              "let c_total = imag(1/v(xp))/omega",
              "let c_plates = imag(i(vvinp)/v(xp))/omega",
              "let c_plates_ff = 1e15*c_plates",
              f"let sampled = 2*{BOLTZMANN:g}*op1.kelvin*c_total/c_plates^2",
              f"let input_uvrms = 1e6*sqrt(sampled + noise2.hold_out/{STAGE_GAIN ** 2:g})",
              f"let input_pins_uvrms = 1e6*sqrt(sampled + noise4.pins_out/{STAGE_GAIN ** 2:g})",
              "let sampled_uvrms = 1e6*sqrt(sampled)",
              f"let hold_uvrms = 1e6*sqrt(noise2.hold_out/{STAGE_GAIN ** 2:g})",
              f"let pins_uvrms = 1e6*sqrt(noise4.pins_out/{STAGE_GAIN ** 2:g})",
              "let c_total_ff = 1e15*c_total",
              "print c_plates_ff c_total_ff sampled_uvrms hold_uvrms pins_uvrms input_pins_uvrms",
              "print input_uvrms",
              "alter @ikp[acmag]=0", "alter @ikn[acmag]=0",
              "* static case at tt: the density of each random source, from the thermal noise of its own devices",
              "* at the held voltage over its transfer there, and 4kT R of each switch, which the static case's",
              "* command turns into the levels of its steps",
              "if abs(op1.kelvin - 300.15) < 0.01 & op1.static > 0.5",
              "  alterparam hold=1", "  reset"]
    for group in DEVICE_NETS:
        for side in "pn":
            members = [path for path, found in signal if found == group and device_side(path) == side]
            if not members:
                raise ValueError(f"no device of group {group} on side {side} in the noise bench")
            name = f"vr{group}{side}"
            # each spot analysis makes a plot of its own, so the density is summed and printed in it
            lines += [f"  alter @{name}[acmag]=1", f"  {spot}", f"  alter @{name}[acmag]=0",
                      "  let transfer = mag(v(heldp) - v(heldn))^2", "  let density = 0"]
            lines += [f"  let density = density + noise1.onoise.{path}[{SPOT_INDEX}]"
                      f" - noise1.onoise.{path}.1overf[{SPOT_INDEX}]" for path in members]
            lines += [f"  let density_{group}_{side} = density/transfer", f"  print density_{group}_{side}"]
    lines += [f"  let four_kt = 4*{BOLTZMANN:g}*op1.kelvin",
              "  let density_plate = four_kt*op1.rplate",
              f"  let density_top = four_kt*({{$phi1_op}}.rtop + {TOP_RESISTOR:g})",
              "  print density_plate density_top",
              "end",
              ".endc"]
    return "\n".join(lines)


def noise_bench(design, cells):
    """The stage in hold with the next stage sampling, as in the loop bench; in the static case both run in
    antiphase."""
    parts = noise_parts(design, cells)
    load = next_stage(cells, ("voutp", "voutn"), ("nphi1", "nphi1e", "nphi2"))
    levels = {"phi1": "1 - hold", "phi1e": "1 - hold", "phi2": "hold", "nphi1": "hold", "nphi1e": "hold",
              "nphi2": "1 - hold"}
    instances = list(parts) + load
    instances += supplies()
    instances += [source("Vvinp", "vinp", "0", f"dc {STAGE.vcm:g} ac 0"),
                  source("Vvinn", "vinn", "0", f"dc {STAGE.vcm:g} ac 0")]
    instances += [source(f"V{name}", name, "0", f"dc {{vdd*({level})}} {clock(*(CLOCKS | NEXT_CLOCKS)[name])}")
                  for name, level in levels.items()]
    instances += [resistor(f"Rdc{side}", f"vout{side}", f"rdc{side}", "{bench > 0.5 ? 1k : 1e12} ac=1e15 noisy=0")
                  for side in "pn"]
    instances += [source(f"Vdc{side}", f"x{side}", f"rdc{side}", f"dc {{vcmi - {STAGE.vcm:g}}}") for side in "pn"]
    instances += [resistor("Ravgp", "voutp", "cmavg", "1Meg ac=1e15 noisy=0"),
                  resistor("Ravgn", "voutn", "cmavg", "1Meg ac=1e15 noisy=0"),
                  source("Vsrvbase", "srvbase", "0", "dc {vbn}"),
                  vcvs("Esrv", "srv", "srvbase", "cmavg", "vcmo", f"{{bench*{SERVO_GAIN}}}"),
                  resistor("Rsrv", "srv", "cmfb", "{bench > 0.5 ? 1k : 1e12} ac=1e15 noisy=0")]
    return Cell("noise", "Input-referred noise of the stage", [], instances, noise_code(design, cells, parts, load))


# ---------------------------------------------------------------------------
# Capacitor matching
# ---------------------------------------------------------------------------

CAPMATCH_HZ = 1e6
CAPACITORS = {"s_p": "csp", "f_p": "cfp", "s_n": "csn", "f_n": "cfn"}


def capmatch_bench(design, cells):
    """Each capacitor of the array alone, from the AC current into its bottom plate with both top plates driven."""
    nets = {net: net for net in ("topp", "topn", *CAPACITORS.values())}
    instances = [circuits.sub("xcap", cells["caparray"], {**nets, "vss": "0"})]
    instances += [source("Vtopp", "topp", "0", "dc 0 ac 1"), source("Vtopn", "topn", "0", "dc 0 ac 1")]
    instances += [source(f"V{net}", net, "0", "dc 0") for net in CAPACITORS.values()]
    lines = [".control", "set num_threads=1", f"ac lin 1 {CAPMATCH_HZ:g} {CAPMATCH_HZ:g}"]
    for name, net in CAPACITORS.items():
        lines.append(f"let c{name}_ff = 1e15*mag(i(v{net}))/(2*pi*{CAPMATCH_HZ:g})")
    for half in ("p", "n"):
        lines.append(f"let dc_{half}_pct = 100*(cs_{half}_ff - cf_{half}_ff)/cf_{half}_ff")
    lines += [f"print {' '.join(f'c{name}_ff' for name in CAPACITORS)} dc_p_pct dc_n_pct", ".endc"]
    return Cell("capmatch", "Capacitance of Cs and Cf of both halves", [], instances, "\n".join(lines))


def benches(design, cells):
    return [loop_bench(design, cells), noise_bench(design, cells), supply_bench(design, cells),
            residue_bench(design, cells), settle_bench(design, cells), startup_bench(design, cells),
            capmatch_bench(design, cells)]
