# ---------------------------------------------------------------------------
# tech.py  SKY130 layers and design rules read from the kit
# ---------------------------------------------------------------------------

import functools
import html
import os
import re
from pathlib import Path

KITS = ("sky130A",)
GRID = 5  # nm


class KitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Kit location
# ---------------------------------------------------------------------------

def kit_root(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"kit '{kit}' is not supported; anistage is drawn for {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's technology files can't be read")
    path = Path(root, kit)
    if not path.is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({root})")
    return path


def kit_file(kit, relative):
    path = kit_root(kit) / relative
    if not path.is_file():
        raise KitError(f"the kit file {relative} is missing from {kit}")
    return path


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def layers(kit="sky130A"):
    """{'met1.drawing': (68, 20), ...} from the kit's KLayout layer properties."""
    text = kit_file(kit, "libs.tech/klayout/tech/sky130A.lyp").read_text()
    found = dict((name, (int(layer), int(datatype)))
                 for name, layer, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text))
    if "diff.drawing" not in found:
        raise KitError("the kit's layer properties name no diff.drawing layer")
    return found


def layer(name, kit="sky130A"):
    """(layer, datatype) of 'met1' (drawing) or 'met1.label'."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layers(kit)[key]
    except KeyError:
        raise KitError(f"the kit has no layer {key}") from None


# ---------------------------------------------------------------------------
# Design rules
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def klayout_rules(kit="sky130A"):
    """{rule: value in nm} from the descriptions of the kit's KLayout DRC decks."""
    found = {}
    for deck in ("libs.tech/klayout/drc/sky130A.lydrc", "libs.tech/klayout/drc/sky130A_mr.drc"):
        text = html.unescape(kit_file(kit, deck).read_text())
        for rule, words in re.findall(r'\.output\(\s*"([\w.]+)"\s*,\s*"([^"]*)"\s*\)', text):
            values = re.findall(r":\s*(\d+(?:\.\d+)?)\s*um\b", words)
            if values:
                found.setdefault(rule, round(float(values[-1]) * 1000))
    return found


@functools.lru_cache(maxsize=None)
def magic_tech(kit="sky130A"):
    return kit_file(kit, "libs.tech/magic/sky130A.tech").read_text()


def magic_section(kit, name):
    match = re.search(rf"^{name}\b.*?^end\b", magic_tech(kit), re.M | re.S)
    if not match:
        raise KitError(f"the kit's Magic technology file has no {name} section")
    return match.group(0)


def magic_value(kit, section, pattern):
    """The first number that a pattern captures in a section of the Magic technology file, in nm."""
    match = re.search(pattern, magic_section(kit, section), re.M)
    if not match:
        raise KitError(f"the kit's Magic technology file has no line matching {pattern!r} in {section}")
    return int(match.group(1))


class Rules:
    """The rule values that the generators use, in nm, each read from the kit."""

    # rule name in the decks: what the generators call it
    DECK = {
        "licon.1": "licon_size",
        "licon.2": "licon_space",
        "licon.5": "diff_licon",
        "licon.7": "tap_licon",
        "licon.8": "poly_licon",
        "licon.8a": "poly_licon_end",
        "licon.11": "licon_gate",
        "licon.14": "polycon_diff",
        "licon.15": "npc_licon",
        "npc.1": "npc_width",
        "poly.2": "poly_space",
        "poly.4": "poly_diff",
        "poly.7": "diff_ext",
        "poly.8": "poly_ext",
        "li.1": "li_width",
        "li.3": "li_space",
        "li.5": "li_licon",
        "ct.1": "mcon_size",
        "ct.2": "mcon_space",
        "m1.4": "m1_mcon",
        "m1.5": "m1_mcon_end",
        "m1.1": "m1_width",
        "m1.2": "m1_space",
        "via.1a": "via_size",
        "via.2": "via_space",
        "via.4a": "m1_via",
        "m2.5": "via_end",
        "m2.4": "m2_via",
        "m2.1": "m2_width",
        "m2.2": "m2_space",
        "via2.1a": "via2_size",
        "via2.2": "via2_space",
        "via2.4": "m2_via2",
        "via2.5": "via2_end",
        "m3.4": "m3_via2",
        "m3.1": "m3_width",
        "m3.2": "m3_space",
        "via3.1_a": "via3_size",
        "via3.2": "via3_space",
        "m4.3": "m4_via3",
        "capm.2b": "capm_plate",
        "capm.3": "capm_met3",
        "capm.4": "capm_via3",
        "hvdifftap.14": "hv_diff_width",
        "hvdifftap.15b": "hv_ndiff_pdiff",
        "hvdifftap.17": "hv_nwell_pdiff",
        "hvdifftap.19": "hv_nwell_ntap",
        "hvdifftap.20": "hv_nwell_ptap",
        "hvdifftap.22": "hvi_difftap",
        "hvdifftap.24": "hv_ndiff_nwell",
        "hvdifftap.25": "hv_ndiff_across_ptap",
        "hvntm.1": "hvntm_width",
        "hvntm.3": "hvntm_ndiff",
        "hvi.1": "hvi_width",
        "hvi.2a": "hvi_space",
        "hvpoly.13": "hv_lmin",
        "nsdm.1": "implant_width",
        "nwell.1": "nwell_width",
    }

    def __init__(self, kit="sky130A"):
        self.kit = kit
        deck = klayout_rules(kit)
        missing = sorted(rule for rule in self.DECK if rule not in deck)
        if missing:
            raise KitError(f"the kit's KLayout decks give no value for {', '.join(missing)}")
        for rule, name in self.DECK.items():
            setattr(self, name, deck[rule])

        # from Magic: what its own output adds around a device
        self.implant_diff = magic_value(kit, "cifoutput", r"^\s*bloat-or allnactivenontap \* (\d+)")
        self.diff_licon_end = magic_value(kit, "drc", r"^\s*surround mvndc/a \S+ (\d+) directional")
        self.polycon_pdiff = magic_value(kit, "drc", r"^\s*spacing pc allpdifflv,allpdiffmv (\d+)")
        self.ndiff_ptap = magic_value(kit, "drc", r"^\s*spacing \*mvndiff,mvnfet.*?\*mvpsd (\d+)")
        self.hv_nwell_space = magic_value(kit, "drc", r"^\s*cifspacing mvnwell mvnwell (\d+)")
        # Magic measures a plate's spacing from the other unit's capm, not from its met3
        capm_metal3 = magic_value(kit, "drc", r"^\s*spacing \*metal3 \*mimcap (\d+)")
        self.capm_plate_space = max(self.capm_plate, capm_metal3 - self.capm_met3)

    def __repr__(self):
        return f"Rules({self.kit})"


@functools.lru_cache(maxsize=None)
def rules(kit="sky130A"):
    return Rules(kit)


# ---------------------------------------------------------------------------
# Device ranges
# ---------------------------------------------------------------------------

MODELS = {"nfet_g5v0d10v5": "nhv_model", "pfet_g5v0d10v5": "phv_model"}


@functools.lru_cache(maxsize=None)
def device_range(device, kit="sky130A"):
    """{'l': (min, max), 'w': (min, max)} in um over the model bins of a thick-oxide device."""
    if device not in MODELS:
        raise KitError(f"no thick-oxide device {device}; the devices are {', '.join(MODELS)}")
    text = kit_file(kit, "libs.tech/combined/continuous/models_fet.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    bins = re.findall(rf"^\.model {MODELS[device]}\.\d+ \w+ (.*)$", text, re.M)
    if not bins:
        raise KitError(f"the kit's models_fet.spice has no bins of {MODELS[device]}")
    limits = {}
    for key in ("l", "w"):
        lows = [float(re.search(rf"\b{key}min\s*=\s*(\S+)", line).group(1)) for line in bins]
        highs = [float(re.search(rf"\b{key}max\s*=\s*(\S+)", line).group(1)) for line in bins]
        limits[key] = (round(min(lows) * 1e6, 4), round(max(highs) * 1e6, 4))
    return limits


def snap(value, grid=GRID):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(round(value)) // grid) * grid
