# ---------------------------------------------------------------------------
# circuits.py  Cells of the stage, drawn from the sizing result
# ---------------------------------------------------------------------------

import math

from .. import cells as primitives
from ..parameters import SWITCH_L, fingers
from .xschem import Cell, Instance, SchematicError

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
MIM  = "sky130_fd_pr/cap_mim_m3_1.sym"
MODEL = {NFET: "nfet_g5v0d10v5", PFET: "pfet_g5v0d10v5"}


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def mos(name, symbol, d, g, s, b, width, length, count=None):
    """A transistor of total width in fingers, each finger a parallel device; count fixes the fingers."""
    if width <= 0 or length <= 0 or (count is not None and count < 1):
        raise SchematicError(f"{name}: W = {width} um, L = {length} um and {count} fingers are not a device")
    count, finger = fingers(width, count)
    return Instance(name, symbol, {"D": d, "G": g, "S": s, "B": b},
                    {"L": round(length, 3), "W": round(finger, 3), "nf": 1, "mult": count, "model": MODEL[symbol],
                     "spiceprefix": "X"})


def nfet(name, d, g, s, width, length, b="vss", count=None):
    return mos(name, NFET, d, g, s, b, width, length, count)


def pfet(name, d, g, s, width, length, b="vdda", count=None):
    return mos(name, PFET, d, g, s, b, width, length, count)


def mim(name, top, bottom, side, count):
    return Instance(name, MIM, {"c0": top, "c1": bottom},
                    {"W": side, "L": side, "MF": count, "model": "cap_mim_m3_1", "spiceprefix": "X"})


def sub(name, cell, pins):
    missing = [port for port, _ in cell.ports if port not in pins]
    if missing or set(pins) - {port for port, _ in cell.ports}:
        raise SchematicError(f"{name} ({cell.name}): ports {', '.join(missing) or 'unknown'} do not match")
    return Instance(name, f"{cell.name}.sym", dict(pins))


# ---------------------------------------------------------------------------
# Transmission gates and switch sets
# ---------------------------------------------------------------------------

TG_PORTS = [("a", "inout"), ("b", "inout"), ("en", "in"), ("vddd", "inout"), ("vss", "inout")]


def tgate(name, width, length=SWITCH_L, about="Transmission gate with its driver"):
    """nfet and pfet of one width between a and b, en high closes it, driver on vddd."""
    gate = primitives.switch(width, length)

    def sized(device):
        return {"width": device.w, "length": device.l, "count": device.fingers}

    return Cell(name, about, TG_PORTS, [
        nfet("MN", "a", "en", "b", **sized(gate.n)),
        pfet("MP", "a", "enb", "b", **sized(gate.p), b="vddd"),
        nfet("MDN", "enb", "en", "vss", **sized(gate.driver.n)),
        pfet("MDP", "enb", "en", "vddd", **sized(gate.driver.p), b="vddd"),
    ])


THROWS = primitives.PLATE_THROWS
PLATESW_PORTS = ([("plate", "inout")] + [(throw, "inout") for throw in THROWS]
                 + [(f"en_{throw}", "in") for throw in THROWS] + [("vddd", "inout"), ("vss", "inout")])


def platesw(gate):
    return Cell("platesw", "Switches of one capacitor bottom plate", PLATESW_PORTS, [
        sub(f"x{throw}", gate, {"a": throw, "b": "plate", "en": f"en_{throw}", "vddd": "vddd", "vss": "vss"})
        for throw in THROWS])


# ---------------------------------------------------------------------------
# Control logic
# ---------------------------------------------------------------------------

def gate_cell(name, gate):
    """Static CMOS on vddd, with the devices of the gate's parameters."""
    inputs, count = gate.inputs, len(gate.inputs)
    ports = [(pin, "in") for pin in inputs] + [("y", "out"), ("vddd", "inout"), ("vss", "inout")]
    n = {"width": gate.n.w, "length": gate.n.l, "count": gate.n.fingers}
    p = {"width": gate.p.w, "length": gate.p.l, "count": gate.p.fingers, "b": "vddd"}
    if gate.kind == "inv":
        devices = [nfet("MN", "y", "a", "vss", **n), pfet("MP", "y", "a", "vddd", **p)]
    elif gate.kind == "nand":
        chain = ["y", *(f"n{index}" for index in range(1, count)), "vss"]
        devices = [nfet(f"MN{index}", chain[index], pin, chain[index + 1], **n) for index, pin in enumerate(inputs)]
        devices += [pfet(f"MP{index}", "y", pin, "vddd", **p) for index, pin in enumerate(inputs)]
    elif gate.kind == "nor":
        chain = ["vddd", *(f"p{index}" for index in range(1, count)), "y"]
        devices = [pfet(f"MP{index}", chain[index + 1], pin, chain[index], **p) for index, pin in enumerate(inputs)]
        devices += [nfet(f"MN{index}", "y", pin, "vss", **n) for index, pin in enumerate(inputs)]
    else:
        raise SchematicError(f"no logic gate {gate.kind}")
    return Cell(name, f"{gate.kind} gate", ports, devices)


GATES = primitives.gates()
INV   = gate_cell("inv", GATES["inv"])
NAND2 = gate_cell("nand2", GATES["nand2"])
NAND3 = gate_cell("nand3", GATES["nand3"])
NOR2  = gate_cell("nor2", GATES["nor2"])
ENABLES = ("s_out", "f_out", "s_up", "s_dn", "s_zero", "f_up", "f_dn", "f_zero", "short")
CTRL_PORTS = ([(name, "in") for name in ("phi2", "swap", "dp", "dm")] + [(name, "out") for name in ENABLES]
              + [("vddd", "inout"), ("vss", "inout")])


def ctrl():
    """Decode of phi2, swap and the digit into the phase-2 enables of both plates; dp = dm = 1 decodes as 0.
    The output short is the complement of phi2, so that it holds the outputs through both non-overlap gaps."""
    supply = {"vddd": "vddd", "vss": "vss"}

    def gate(name, cell, inputs, output):
        return sub(name, cell, {**dict(zip("abc", inputs)), "y": output, **supply})

    instances = [
        gate("xswap", INV, ["swap"], "nswap"),
        gate("xdp", INV, ["dp"], "ndp"),
        gate("xdm", INV, ["dm"], "ndm"),
        gate("xup", NOR2, ["ndp", "dm"], "up"),
        gate("xdn", NOR2, ["ndm", "dp"], "dn"),
        gate("xzero", NOR2, ["up", "dn"], "zero"),
        gate("xshort", INV, ["phi2"], "short"),
    ]
    # Cs is the DAC capacitor with swap low, Cf with swap high
    for plate, role in (("s", "nswap"), ("f", "swap")):
        feedback = "swap" if role == "nswap" else "nswap"
        instances.append(gate(f"x{plate}outb", NAND2, ["phi2", feedback], f"{plate}_outb"))
        instances.append(gate(f"x{plate}out", INV, [f"{plate}_outb"], f"{plate}_out"))
        for level in ("up", "dn", "zero"):
            instances.append(gate(f"x{plate}{level}b", NAND3, ["phi2", role, level], f"{plate}_{level}b"))
            instances.append(gate(f"x{plate}{level}", INV, [f"{plate}_{level}b"], f"{plate}_{level}"))
    return Cell("ctrl", "Phase-2 decode of swap and the digit", CTRL_PORTS, instances)


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

CAPARRAY_PORTS = [(name, "inout") for name in ("topp", "topn", "csp", "cfp", "csn", "cfn", "vss")]


def caparray(design):
    """One instance a unit, placed as the array places them, so that Monte Carlo draws one sample a unit."""
    capacitors = design["capacitors"]
    units, side = int(capacitors["units"]), float(capacitors["unit_side_um"])
    if units != capacitors["units"] or not primitives.MIM_UNITS[0] <= units <= primitives.MIM_UNITS[1]:
        raise SchematicError(f"{capacitors['units']} MiM units a capacitor; the array takes "
                             f"{primitives.MIM_UNITS[0]} to {primitives.MIM_UNITS[1]}")
    array = primitives.mim_array(units, side)
    plates = {"sp": ("topp", "csp"), "fp": ("topp", "cfp"), "sn": ("topn", "csn"), "fn": ("topn", "cfn"),
              primitives.DUMMY: ("vss", "vss")}
    prefix = {"sp": "CSP", "fp": "CFP", "sn": "CSN", "fn": "CFN", primitives.DUMMY: "CDUM"}
    counts = dict.fromkeys(plates, 0)
    instances = []
    for row in array.grid:
        for name in row:
            instances.append(mim(f"{prefix[name]}{counts[name]}", *plates[name], side, 1))
            counts[name] += 1
    return Cell("caparray", "Cs and Cf of both halves with dummy units", CAPARRAY_PORTS, instances)


# ---------------------------------------------------------------------------
# Folded-cascode OTA
# ---------------------------------------------------------------------------

FDOTA_PORTS = ([(name, "in") for name in ("inp", "inn", "sensep", "sensen", "ibias", "vcmi", "vcmo", "phi1", "phi2")]
               + [("outp", "out"), ("outn", "out"), ("cmfb", "inout"), ("vdda", "inout"), ("vddd", "inout"),
                  ("vss", "inout")])


def fdota(design, cmfb_gate):
    devices = design["devices"]
    bias = design["bias"]["devices"]
    cmfb = design["cmfb"]

    def group(key, share=1.0):
        entry = devices[key]
        count = round(int(entry["fingers"]) * share)
        return {"width": entry["w_um"] * count / int(entry["fingers"]), "length": entry["l_um"], "count": count}

    def biased(name):
        entry = bias[name]
        return {"width": entry["w_um"], "length": entry["l_um"], "count": int(entry["fingers"])}

    fraction = float(cmfb["fraction"])
    instances = [pfet("MTAIL", "tail", "vbtail", "vdda", **group("tail"))]
    for side in ("p", "n"):
        instances += [pfet(f"MIN{side}", f"fold{side}", f"in{side}", "tail", **group("in"), b="tail")]
        if fraction < 1.0:
            instances.append(nfet(f"MNS{side}", f"fold{side}", "vbn", "vss", **group("nsrc", 1.0 - fraction)))
        instances += [
            nfet(f"MNC{side}", f"fold{side}", "cmfb", "vss", **group("nsrc", fraction)),
            nfet(f"MNK{side}", f"out{side}", "vcasn", f"fold{side}", **group("ncas")),
            pfet(f"MPK{side}", f"out{side}", "vcasp", f"top{side}", **group("pcas")),
            pfet(f"MPS{side}", f"top{side}", "vbp", "vdda", **group("psrc")),
        ]

    # bias from ibias, which runs in one nfet source finger
    instances += [
        nfet("MBREF", "ibias", "ibias", "vss", **biased("reference")),
        nfet("MBP", "vbp", "ibias", "vss", **biased("sink_psrc")),
        pfet("MRPS", "rps", "vbp", "vdda", **biased("ref_psrc")),
        pfet("MRPK", "vbp", "vcasp", "rps", **biased("ref_pcas")),
        nfet("MBT", "vbtail", "ibias", "vss", **biased("sink_tail")),
        pfet("MRT", "rt", "vbtail", "vdda", **biased("ref_tail")),
        pfet("MRI", "vbtail", "vcmi", "rt", **biased("ref_in"), b="rt"),
        nfet("MBK", "vcasp", "ibias", "vss", **biased("sink_casp")),
        pfet("MBCP", "vcasp", "vcasp", "vdda", **biased("cascode_p")),
        pfet("MCNS", "cns", "vbp", "vdda", **biased("feed_casn")),
        pfet("MCNK", "vcasn", "vcasp", "cns", **biased("feed_casn_cascode")),
        nfet("MBCN", "vcasn", "vcasn", "vss", **biased("cascode_n")),
        pfet("MFT", "ft", "vbtail", "vdda", **biased("feed_tail")),
        pfet("MFI", "vbn", "vcmi", "ft", **biased("feed_in"), b="ft"),
        pfet("MFPS", "fps", "vbp", "vdda", **biased("feed_psrc")),
        pfet("MFPK", "vbn", "vcasp", "fps", **biased("feed_pcas")),
        nfet("MRNK", "vbn", "vcasn", "rn", **biased("ref_ncas")),
        nfet("MRNS", "rn", "vbn", "vss", **biased("ref_nsrc")),
    ]

    # switched-capacitor CMFB: C1 senses, C2 is charged to vcmo - vbn in phi1 and shares it in phi2
    side_um, sense, refresh = float(cmfb["unit_side_um"]), int(cmfb["sense_units"]), int(cmfb["refresh_units"])
    supply = {"vddd": "vddd", "vss": "vss"}
    for side in ("p", "n"):
        # one instance a unit, so that Monte Carlo draws one sample a unit
        instances += [mim(f"CS{side}{unit}", "cmfb", f"sense{side}", side_um, 1) for unit in range(1, sense + 1)]
        instances += [mim(f"CR{side}{unit}", f"rt{side}", f"rb{side}", side_um, 1) for unit in range(1, refresh + 1)]
        instances += [
            sub(f"xr1{side}", cmfb_gate, {"a": "vcmo", "b": f"rb{side}", "en": "phi1", **supply}),
            sub(f"xr2{side}", cmfb_gate, {"a": "vbn", "b": f"rt{side}", "en": "phi1", **supply}),
            sub(f"xs1{side}", cmfb_gate, {"a": f"sense{side}", "b": f"rb{side}", "en": "phi2", **supply}),
            sub(f"xs2{side}", cmfb_gate, {"a": "cmfb", "b": f"rt{side}", "en": "phi2", **supply}),
        ]
    return Cell("fdota", "Folded-cascode OTA with switched-capacitor CMFB", FDOTA_PORTS, instances)


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

MDAC_PORTS = ([(name, "in") for name in ("vinp", "vinn", "vrefp", "vrefn", "vcm", "vcmi", "vcmo", "ibias",
                                         "phi1", "phi1e", "phi2", "dp", "dm", "swap")]
              + [("voutp", "out"), ("voutn", "out"), ("vdda", "inout"), ("vddd", "inout"), ("vss", "inout")])


def stage_parts(cells, outputs=("voutp", "voutn"), ota_outputs=None, senses=None, cmfb="cmfb", prefix=""):
    """The instances of one stage. ota_outputs and senses let a bench open the loops between them and outputs."""
    ota_outputs = ota_outputs or outputs
    senses = senses or outputs
    supply = {"vddd": "vddd", "vss": "vss"}
    net = lambda name: f"{prefix}{name}"
    outp, outn = outputs
    instances = [
        sub("xota", cells["fdota"], {"inp": net("xp"), "inn": net("xn"), "outp": ota_outputs[0], "outn": ota_outputs[1],
                                     "sensep": senses[0], "sensen": senses[1], "cmfb": cmfb, "ibias": "ibias",
                                     "vcmi": "vcmi", "vcmo": "vcmo", "phi1": "phi1", "phi2": "phi2", "vdda": "vdda",
                                     **supply}),
        sub("xcap", cells["caparray"], {"topp": net("xp"), "topn": net("xn"), "csp": net("csp"), "cfp": net("cfp"),
                                        "csn": net("csn"), "cfn": net("cfn"), "vss": "vss"}),
        sub("xctrl", cells["ctrl"], {"phi2": "phi2", "swap": "swap", "dp": "dp", "dm": "dm",
                                     **{name: net(name) for name in ENABLES}, **supply}),
        sub("xtopp", cells["tgtop"], {"a": net("xp"), "b": "vcmi", "en": "phi1e", **supply}),
        sub("xtopn", cells["tgtop"], {"a": net("xn"), "b": "vcmi", "en": "phi1e", **supply}),
        # Released only as phi2 closes Cf: released with phi1, the OTA ran open loop through the gap and its
        # outputs left for the rail the wrong way.
        sub("xshort", cells["tgplate"], {"a": outp, "b": outn, "en": net("short"), **supply}),
    ]
    # the n half takes the opposite reference for the same digit
    for half, vin, out, up, down in (("p", "vinp", outp, "up", "dn"), ("n", "vinn", outn, "dn", "up")):
        for plate in ("s", "f"):
            instances.append(sub(f"xsw{plate}{half}", cells["platesw"], {
                "plate": net(f"c{plate}{half}"), "vin": vin, "out": out, "vrefp": "vrefp", "vrefn": "vrefn",
                "vcm": "vcm", "en_vin": "phi1", "en_out": net(f"{plate}_out"), "en_vrefp": net(f"{plate}_{up}"),
                "en_vrefn": net(f"{plate}_{down}"), "en_vcm": net(f"{plate}_zero"), **supply}))
    return instances


def cells_of(design):
    """Every cell of the stage from a sizing result, subcells first."""
    switches = design["switches_um"]
    tgplate = tgate("tgplate", float(switches["plate"]), about="Plate switch with its driver")
    tgtop = tgate("tgtop", float(switches["top"]), about="Summing-node switch to vcmi with its driver")
    tgcm = tgate("tgcm", float(design["cmfb"]["switch_w_um"]), float(design["cmfb"]["switch_l_um"]),
                 about="CMFB switch with its driver")
    found = {cell.name: cell for cell in (INV, NAND2, NAND3, NOR2, tgplate, tgtop, tgcm)}
    found["platesw"] = platesw(tgplate)
    found["ctrl"] = ctrl()
    found["caparray"] = caparray(design)
    found["fdota"] = fdota(design, tgcm)
    found["mdac15"] = Cell("mdac15", "1.5-bit MDAC stage", MDAC_PORTS, stage_parts(found))
    return found


# the cells that sign-off lists, each netlisted as its own LVS reference
SIGNED = ("inv", "nand2", "nand3", "nor2", "tgplate", "tgtop", "tgcm", "platesw", "ctrl", "caparray", "fdota",
          "mdac15")
