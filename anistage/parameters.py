# ---------------------------------------------------------------------------
# parameters.py  Device and finger parameters shared by tables, sizing and cells
# ---------------------------------------------------------------------------

import math

# The tables, the sizing and the cells all read these, so this module imports nothing from the project.
DEVICES = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}

# Switches
SWITCH_L = 0.5   # um, every switch device of a transmission gate, as the switch tables sweep it

# Fingers
GRID   = 0.01          # um, drawn lengths and finger widths
FINGER = (7.0, 10.0)   # um, finger widths inside one model bin of both devices, as the tables' 10 um is


def fingers(width, count=None):
    """(count, finger width) of a total width, on the grid; fingers are kept within FINGER where they can be."""
    if count is None:
        count = max(1, math.ceil(width / FINGER[1] - 1e-9))
        if count > 1 and width / count < FINGER[0]:
            count -= 1
    return count, round(width / count / GRID) * GRID
