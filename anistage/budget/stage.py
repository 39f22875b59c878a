# ---------------------------------------------------------------------------
# stage.py  Levels, timing, loads and limits of the MDAC stage
# ---------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "mdac15.limits.toml"


class SpecError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Stage inputs
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stage:
    """Levels, timing and fixed loads of the stage."""

    vdd:        float = 3.3        # V, vdda and vddd
    vcm:        float = 1.65       # V, output common mode (vcmo) and DAC zero
    vref:       float = 1.0        # V, differential reference
    step:       float = 0.5        # V per side, the largest residue step
    window:     float = 40e-9      # s, settling time from the rising edge of phi2
    comparator: float = 50e-15     # F per side, next-stage comparators
    switch_tau: float = 0.3e-9     # s, Ron·C of each switch in the loop
    # The summing-node switch's channel charge divides between vcmi and the top plates as the plate switches'
    # signal-dependent resistance lets it, so a switch sized like the others bends the residue by several mV.
    top_tau:    float = 0.75e-9    # s, Ron·C of the summing-node switch with both capacitors, at vcmi
    switch_at:  float = 2.15       # V, signal level of the switch share (vrefp)
    switch_corner: str = "ss_cold"

    @property
    def out_low(self):
        return self.vcm - self.step

    @property
    def out_high(self):
        return self.vcm + self.step


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    temp:    float
    passive: str        # MiM corner: low, nom or high


@dataclasses.dataclass(frozen=True)
class Limits:
    gain_db:     float
    phase_deg:   float
    settle_pct:  float
    swing_vpp:   float
    noise_uv:    float
    current_ma:  float


# ---------------------------------------------------------------------------
# The locked specification
# ---------------------------------------------------------------------------

ROWS = {"gain_db": ("ota_gain", "min"), "phase_deg": ("phase_margin", "min"), "settle_pct": ("settling", "max"),
        "swing_vpp": ("swing", "min"), "noise_uv": ("noise", "max"), "current_ma": ("current", "max")}


def read_spec(path=LIMITS):
    """(corners, limits) of the binding rows, read from the locked limits file."""
    path = Path(path)
    try:
        spec = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not TOML: {error}") from None
    corners = []
    for entry in spec.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                  {"typ": "nom"}.get(entry.get("cap", "typ"), entry.get("cap", "typ"))))
        except KeyError as error:
            raise SpecError(f"{path}: a corner lacks {error}") from None
    if not corners:
        raise SpecError(f"{path} lists no corner")
    rows = {entry.get("name"): entry for entry in spec.get("spec", [])}
    values = {}
    for key, (row, bound) in ROWS.items():
        if row not in rows or bound not in rows[row]:
            raise SpecError(f"{path} has no {bound} on the row {row}")
        values[key] = float(rows[row][bound])
    return corners, Limits(**values)
