# ---------------------------------------------------------------------------
# bias.py  Bias network of the OTA, sized at tt
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from . import ota

IBIAS     = 10e-6     # A, into the ibias pin
BRANCH    = 20e-6     # A, each mirrored bias branch, about
CASN      = 60e-6     # A, the nfet cascode gate diode, about
CASP      = 30e-6     # A, the pfet cascode gate diode
LONGEST   = 4.0       # um, the tables' span
MATCH     = 0.01      # a sink and the slice it feeds carry one current within this, relative
FINGER    = (7.0, 14.9)   # um, finger widths inside one model bin of both devices
# nfet source fingers in the vbn reference. The output common mode is off by the reference's mismatch with
# the halves, whose largest share is the tail slice's current; one finger gave 3.2 mV sigma and four 1.7 mV
# over 30 samples at tt (loop bench operating points, 2026-12-21).
REPLICA   = 4
PREFERRED = 8.5       # um, the finger width that the counts aim at


class BiasError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    group:   str        # the OTA group whose device type and length it takes
    device:  str
    fingers: int
    finger:  float      # um, width of one finger
    l:       float      # um

    @property
    def w(self):
        return self.fingers * self.finger


# ---------------------------------------------------------------------------
# Finger counts
# ---------------------------------------------------------------------------

def _span(width):
    low = max(1, math.ceil(width / FINGER[1] - 1e-9))
    return range(low, max(low, math.floor(width / FINGER[0] + 1e-9)) + 1)


def counts(widths):
    """Finger counts of the nfet source (a side), tail and pfet source that make one nfet source finger
    an exact slice of a half: the tail's fingers divide by twice, and the pfet source's by once, the nfet
    source's count."""
    best = None
    for n in _span(widths["nsrc"]):
        for t in (t for t in _span(widths["tail"]) if t % (2 * n) == 0):
            for p in (p for p in _span(widths["psrc"]) if p % n == 0):
                cost = sum(abs(widths[group] / count - PREFERRED)
                           for group, count in (("nsrc", n), ("tail", t), ("psrc", p)))
                if best is None or cost < best[0]:
                    best = (cost, {"nsrc": n, "tail": t, "psrc": p})
    if best is None:
        raise BiasError("no finger counts of the nfet source, tail and pfet source between "
                        f"{FINGER[0]:g} and {FINGER[1]:g} um make one nfet source finger a slice of a half "
                        f"(widths {widths['nsrc']:.4g}, {widths['tail']:.4g} and {widths['psrc']:.4g} um)")
    return best[1]


def finger_of(sizes, plan, group):
    count = plan.get(group) or max(1, math.ceil(sizes[group] / 10.0 - 1e-9))
    return count, sizes[group] / count


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def slice_of(design, sizes, plan, group, count):
    """count fingers of the group's own finger, so that the slice carries an exact share of its current."""
    total, finger = finger_of(sizes, plan, group)
    return Device(group, ota.DEVICE[group], count, round(finger, 2), design.length[group]), \
        design.current(group) * count / total


def near(design, sizes, plan, group, current):
    """The slice of the group nearest to carrying current."""
    total, _ = finger_of(sizes, plan, group)
    count = max(1, round(current / design.current(group) * total))
    return slice_of(design, sizes, plan, group, count)


def diode(tables, corner, group, current, vgs, length=LONGEST):
    """A diode-connected device of the group's type that drops vgs at current, at the sizing corner.

    It is as long as the tables go, so that the current that makes it FINGER[0] wide stays small. The
    length is fixed, so that its width, and the levels it gives at other corners, move smoothly with
    the design.
    """
    device = ota.DEVICE[group]
    gates = tables.gates(corner.process, device)
    curves = tables.curves(corner.process, device, corner.temp, length, vgs, 0.0)
    density = float(np.interp(vgs, gates, curves["id"]))
    if density <= 0:
        raise BiasError(f"a {device} of L = {length:g} um carries no current at {vgs:.3f} V")
    width = current / density
    count = max(1, math.ceil(width / FINGER[1] - 1e-9))
    return Device(group, device, count, width / count, length)


def cascode_diodes(stage, design, sizes, tables, corner):
    """The diodes that drop the nfet and pfet cascode gate levels, sized at the sizing corner."""
    points, bias = ota.operate(stage, design, sizes, tables, corner)
    vcasn = points["ncas"].vgs + bias["ncas"][1]
    vcasp = points["pcas"].vgs + bias["pcas"][1]
    return diode(tables, corner, "ncas", CASN, vcasn), diode(tables, corner, "pcas", CASP, vcasp)


def gates(tables, corner, diodes):
    """The cascode gate levels that the diodes give at a corner: vcasn above vss, vcasp below vdd."""
    nfet, pfet = diodes
    return {"vcasn": ota.diode_level(tables, corner, "ncas", nfet.w, nfet.l, CASN),
            "vcasp": ota.diode_level(tables, corner, "pcas", pfet.w, pfet.l, CASP)}


def network(stage, design, sizes, plan, tables, corner):
    """Every bias device by name, with the levels at the sizing corner and the branch currents.

    ibias runs in one long nfet finger, whose copies sink each branch. The pfet source and tail
    gates come from slices of those groups with their own cascodes, so that their drains sit where the
    main devices' do. The cascode gate levels come from diodes of the cascodes' type, each fed by a
    slice of a source. vbn comes from nfet source fingers fed by slices of the tail and the pfet
    source in the proportions of one half, so that the CMFB's reference is the gate level that
    balances the half. It is REPLICA fingers wide, so that its mismatch with the halves stays small.
    """
    points, bias = ota.operate(stage, design, sizes, tables, corner)
    nfet, pfet = cascode_diodes(stage, design, sizes, tables, corner)
    # ibias and every sink run in long nfet fingers, whose output conductance is small, so that the sinks'
    # drains, a volt and more above the reference's, change their current little
    sink_unit = Device("nsrc", ota.DEVICE["nsrc"], 1, FINGER[0], LONGEST)
    reference = sink_unit

    def sink(current):
        count = max(1, round(current / IBIAS))
        return dataclasses.replace(sink_unit, fingers=count), count * IBIAS

    def matched(group):
        """The sink and the slice of a group that carry one current within MATCH, the least such current.

        A sink is whole reference fingers, or one sink of the width that the slice's current asks, which
        needs at least ibias, so that its fingers stay as wide as the reference's.
        """
        total, _ = finger_of(sizes, plan, group)
        finger = design.current(group) / total
        choices = [(abs(units * IBIAS / (count * finger) - 1.0), units * IBIAS, count,
                    dataclasses.replace(sink_unit, fingers=units))
                   for count in range(1, total + 1) for units in range(1, 13)]
        count = max(1, math.ceil(IBIAS / finger - 1e-9))
        if count <= total:
            width = sink_unit.finger * count * finger / IBIAS
            fingers = max(1, math.ceil(width / FINGER[1] - 1e-9))
            sink = dataclasses.replace(sink_unit, fingers=fingers, finger=round(width / fingers, 2))
            carried = sink.w / sink_unit.finger * IBIAS
            choices.append((abs(carried / (count * finger) - 1.0), carried, count, sink))
        close = [choice for choice in choices if choice[0] <= MATCH]
        _, carried, count, sink = min(close, key=lambda choice: choice[1]) if close else min(choices)
        return sink, slice_of(design, sizes, plan, group, count)[0], carried

    devices = {"reference": reference}
    devices["sink_psrc"], devices["ref_psrc"], psrc_current = matched("psrc")
    devices["ref_pcas"], _ = near(design, sizes, plan, "pcas", psrc_current)
    devices["sink_tail"], devices["ref_tail"], tail_current = matched("tail")
    devices["ref_in"], _ = near(design, sizes, plan, "in", tail_current)
    devices["sink_casp"], casp_current = sink(CASP)
    devices["cascode_p"] = scaled(pfet, casp_current / CASP)
    devices["feed_casn"], casn_current = near(design, sizes, plan, "psrc", CASN)
    devices["feed_casn_cascode"], _ = near(design, sizes, plan, "pcas", casn_current)
    devices["cascode_n"] = scaled(nfet, casn_current / CASN)
    for name in ("cascode_n", "cascode_p"):
        if devices[name].finger < FINGER[0]:
            raise BiasError(f"the {name} diode's fingers are {devices[name].finger:g} um, narrower than the "
                            f"{FINGER[0]:g} um that the tables hold")

    # REPLICA fingers of the nfet source, fed as a half feeds its fingers
    share = plan["nsrc"]
    replica = min(REPLICA, share)
    devices["ref_nsrc"], balance = slice_of(design, sizes, plan, "nsrc", replica)
    devices["feed_tail"], tail_share = slice_of(design, sizes, plan, "tail", replica * plan["tail"] // (2 * share))
    devices["feed_in"], _ = near(design, sizes, plan, "in", tail_share)
    devices["feed_psrc"], psrc_share = slice_of(design, sizes, plan, "psrc", replica * plan["psrc"] // share)
    devices["feed_pcas"], _ = near(design, sizes, plan, "pcas", psrc_share)
    devices["ref_ncas"], _ = near(design, sizes, plan, "ncas", balance)
    if abs(tail_share + psrc_share - balance) > 1e-3 * balance:
        raise BiasError(f"the vbn reference carries {balance * 1e6:.4g} uA but is fed "
                        f"{(tail_share + psrc_share) * 1e6:.4g} uA")
    levels = {"vcasn": points["ncas"].vgs + bias["ncas"][1], "vcasp": stage.vdd - points["pcas"].vgs - bias["pcas"][1],
              "fold": bias["ncas"][1], "top": stage.vdd - bias["pcas"][1], "vbn": points["nsrc"].vgs}
    branches = {"psrc": psrc_current, "tail": tail_current, "casp": casp_current, "casn": casn_current,
                "reference": balance}
    return devices, levels, branches


def scaled(device, ratio):
    """The diode with its width scaled to a current ratio times the one it was sized for."""
    width = device.w * ratio
    count = max(1, math.ceil(width / FINGER[1] - 1e-9))
    return dataclasses.replace(device, fingers=count, finger=round(width / count, 2))


def current(branches):
    """Supply current of the bias network from vdda, ibias drawn from outside."""
    return sum(branches.values())


def document(stage, design, sizes, plan, tables, corner):
    devices, levels, branches = network(stage, design, sizes, plan, tables, corner)
    return {"ibias_ua": IBIAS * 1e6, "branches_ua": {name: value * 1e6 for name, value in branches.items()},
            "current_ua": current(branches) * 1e6, "levels_v": levels,
            "devices": {name: {"device": device.device, "group": device.group, "fingers": device.fingers,
                               "finger_w_um": round(device.finger, 2), "w_um": device.fingers * round(device.finger, 2),
                               "l_um": device.l}
                        for name, device in devices.items()}}
