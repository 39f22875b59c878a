# ---------------------------------------------------------------------------
# mim.py  MiM capacitor density and mismatch from the kit
# ---------------------------------------------------------------------------

import dataclasses
import functools
import math
import re

from ..layout import tech

PASSIVES = ("low", "nom", "high")


class MimError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1 at one passive corner: C = density·(w + grow)·(l + grow)."""

    corner: str
    density: float      # F/um²
    grow: float         # um added to each drawn side
    matching: float     # σ(ΔC/C)·√(area in um²), as a fraction

    def capacitance(self, side):
        """One square unit of the given side in um, in F."""
        return self.density * (side + self.grow) ** 2

    def sigma(self, area):
        """σ(ΔC/C) of one capacitor of the given drawn area in um²."""
        return self.matching / math.sqrt(area)


def _corner_value(text, name):
    match = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
    if not match:
        raise MimError(f"the kit's passive parameters give no {name}")
    return float(match.group(1)) + float(match.group(2))


@functools.lru_cache(maxsize=None)
def mim(corner="nom", kit="sky130A"):
    """The MiM model at a passive corner (low, nom or high), with corner_factor = 1 as the kit's libraries set it."""
    if corner not in PASSIVES:
        raise MimError(f"no passive corner {corner!r}; the corners are {', '.join(PASSIVES)}")
    folder = "libs.tech/combined/continuous"
    text = tech.kit_file(kit, f"{folder}/parameters_cap_{corner}.spice").read_text()
    density = _corner_value(text, "sw_cap_mim_ca")                # F/um², as the model multiplies um²
    grow = _corner_value(text, "sw_cap_mim_dw") * 1e6             # m to um
    models = tech.kit_file(kit, f"{folder}/models_global.spice").read_text()
    match = re.search(r"^\+\s*sw_mm_cmim\s*=\s*([-+0-9.eE]+)", models, re.M)
    if not match:
        raise MimError("the kit's global models give no sw_mm_cmim")
    return Mim(corner, density, grow, float(match.group(1)))
