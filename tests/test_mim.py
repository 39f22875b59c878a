# ---------------------------------------------------------------------------
# test_mim.py  MiM array placement, layout and extracted capacitance
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from anistage import cells
from anistage.budget import sizing
from anistage.budget.mim import mim
from anistage.layout import build, mim as mim_layout, tech, tgate
from anistage.measure import extracted

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")


def centroid(array, name):
    places = [(row, column) for row, line in enumerate(array.grid) for column, unit in enumerate(line) if unit == name]
    return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places)


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("units", [2, 4, 10, 12, 50])
def test_even_counts_share_one_centroid(units):
    array = cells.mim_array(units)
    centre = ((array.rows - 1) / 2, (array.columns - 1) / 2)
    for name in cells.CAPACITORS:
        assert sum(line.count(name) for line in array.grid) == units
        assert centroid(array, name) == pytest.approx(centre, abs=1e-12)


@pytest.mark.parametrize("units", [1, 9, 49])
def test_odd_counts_leave_cs_and_cf_apart(units):
    array = cells.mim_array(units)
    for half in ("p", "n"):
        (_, cs), (_, cf) = centroid(array, f"s{half}"), centroid(array, f"f{half}")
        assert abs(cs - cf) > 0.01


@pytest.mark.parametrize("units", [1, 2, 9, 10, 50])
def test_halves_keep_to_their_own_columns(units):
    array = cells.mim_array(units)
    for column in range(array.columns):
        halves = {unit[1] for line in array.grid for unit in (line[column],) if unit != cells.DUMMY}
        assert len(halves) <= 1
    assert all(unit == cells.DUMMY for unit in array.grid[0] + array.grid[-1])
    assert all(line[0] == line[-1] == cells.DUMMY for line in array.grid)
    assert (array.columns - 2) % 4 == 0


@pytest.mark.parametrize("units", [0, 51, 2.5, True, "10"])
def test_counts_outside_the_range_refused(units):
    with pytest.raises(cells.ParameterError, match="1 to 50 units"):
        cells.mim_array(units)


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def drawn(units):
    library = tgate.Library()
    part = mim_layout.draw_caparray(library, "caparray", cells.mim_array(units))
    layout = library.layout

    def texts(metal):
        index = layout.find_layer(*tech.layer(f"{metal}.label"))
        return {shape.text.string for shape in part.cell.shapes(index).each(db.Shapes.STexts)}

    capm = db.Region(part.cell.begin_shapes_rec(layout.find_layer(*tech.layer("capm"))))
    return part, capm, texts


@pytest.mark.parametrize("units", [2, 9])
def test_layout_draws_every_unit_with_its_ports(units):
    array = cells.mim_array(units)
    part, capm, texts = drawn(units)
    side = round(array.side * 1000)
    assert capm.count() == array.rows * array.columns
    assert all(box.bbox().width() == box.bbox().height() == side for box in capm.each())
    assert texts("met4") == {"topp", "topn"}
    assert texts("met3") == {"csp", "cfp", "csn", "cfn", "vss"}


def test_build_takes_the_count_from_the_design():
    design = json.loads((CASES / "mdac15.json").read_text())
    array = build.sized(design)["caparray"]
    assert array.units == design["capacitors"]["units"] == 9
    design["capacitors"]["units"] = 9.5
    with pytest.raises(cells.ParameterError, match="9.5 MiM units"):
        build.sized(design)


# ---------------------------------------------------------------------------
# Extracted netlist reader
# ---------------------------------------------------------------------------

NETLIST = """* caparray, extracted by Magic
.subckt caparray topp topn csp cfp csn cfn vss
X0 topp csp sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 topp cfp sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 topn csn sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X3 topn cfn sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 topp csp 1.5f
Cw1 csp topp 0.5e-15
Cw2 topp vss 2e-15
Cw3 topp untied_substrate 1e-15
Cw4 csp cfp 3e-15
Cw5 topn vss 3e-15
Cw6 csn cfn 3e-15
Rsubstrate untied_substrate 0 1m
.ends caparray
"""


def test_reader_adds_wiring_between_a_capacitors_own_plates(tmp_path):
    path = tmp_path / "caparray.spice"
    path.write_text(NETLIST)
    array = extracted.read(path)
    found = extracted.capacitors(array, lambda w, l: 1e-15 * w * l)
    assert found["cs_p"] == (pytest.approx(38e-15), 1)
    assert found["cf_p"] == (pytest.approx(36e-15), 1)
    wiring = extracted.parasitics(array)
    assert wiring["topp"] == pytest.approx(3e-15)
    assert wiring["csp"] == pytest.approx(3e-15)
    assert wiring["cfp"] == pytest.approx(3e-15)
    assert (wiring["topn"], wiring["csn"], wiring["cfn"]) == pytest.approx((3e-15, 3e-15, 3e-15))


@pytest.mark.parametrize("line, message", [
    ("X5 topp csp sky130_fd_pr__cap_mim_m3_1 l=6", "without w and l"),
    ("Cw9 topp vss 2xF", "is not a value"),
    ("M1 a b c d nfet", "not a MiM unit"),
])
def test_reader_refuses_garbled_lines(tmp_path, line, message):
    path = tmp_path / "caparray.spice"
    path.write_text(NETLIST.replace(".ends", f"{line}\n.ends"))
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read(path)


@pytest.mark.parametrize("text, value", [
    ("2t", 2e12), ("2g", 2e9), ("2meg", 2e6), ("2k", 2e3), ("2", 2.0), ("1mil", 25.4e-6), ("2m", 2e-3),
    ("2u", 2e-6), ("2n", 2e-9), ("2p", 2e-12), ("2f", 2e-15), ("2a", 2e-18),
    ("2MEG", 2e6), ("1Mil", 25.4e-6), ("2M", 2e-3), ("2pF", 2e-12), ("-1.5e-3k", -1.5), (".5u", 0.5e-6),
])
def test_every_spice_scale_letter_is_read(text, value):
    assert extracted.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k", "2x", "2e", "1.2.3", "2 p", "0x10"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(ValueError):
        extracted.spice_number(text)


def test_reader_takes_the_cell_among_other_subcircuits(tmp_path):
    path = tmp_path / "caparray.spice"
    other = ".subckt other a b\nCw0 a b 1f\n.ends other\n"
    path.write_text(other + NETLIST + other)
    assert extracted.read(path).count("topp", "csp") == 1


@pytest.mark.parametrize("removed, missing", [
    ("topn", "no MiM unit between topn and csn, topn and cfn"),
    ("cfp", "no MiM unit between topp and cfp"),
])
def test_a_capacitor_without_units_fails(tmp_path, capsys, removed, missing):
    path = tmp_path / "caparray.spice"
    path.write_text("\n".join(line for line in NETLIST.splitlines()
                              if not (line.startswith("X") and removed in line.split()[1:3])))
    with pytest.raises(extracted.ExtractedError, match=missing):
        extracted.capacitors(extracted.read(path), lambda w, l: 1e-15 * w * l)
    assert extracted.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert missing in captured.err


def test_a_net_without_wiring_fails(tmp_path):
    path = tmp_path / "caparray.spice"
    path.write_text(NETLIST.replace("Cw5 topn vss 3e-15\n", ""))
    with pytest.raises(extracted.ExtractedError, match="no wiring capacitance on topn$"):
        extracted.parasitics(extracted.read(path))
    assert extracted.main([str(path)]) == 2


def test_reader_refuses_a_missing_netlist_or_cell(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no extracted netlist"):
        extracted.read(tmp_path / "none.spice")
    path = tmp_path / "other.spice"
    path.write_text(NETLIST.replace("caparray", "other"))
    with pytest.raises(extracted.ExtractedError, match="no subcircuit caparray"):
        extracted.read(path)


# ---------------------------------------------------------------------------
# Extracted array against the kit's model
# ---------------------------------------------------------------------------

@pytest.mark.drawn
def test_extracted_capacitors_match_area_and_perimeter_by_hand():
    """Cs and Cf of the drawn array from sign-off's extraction, against ca·(w + dw)·(l + dw) a unit at tt."""
    design = json.loads((ROOT / sizing.DESIGN_FILE).read_text())
    for built in ("build/gds/caparray.gds", "build/netlist/caparray.spice"):
        assert (ROOT / built).is_file(), f"{built} is made by make layouts netlists"
    assert shutil.which("signoff"), "signoff is not on PATH"
    subprocess.run(["signoff", "extract", "signoff/mdac15.toml", "caparray"], cwd=ROOT, check=True,
                   capture_output=True)
    array = extracted.read(ROOT / "build" / "extracted" / "caparray.spice")

    # the kit's nominal sw_cap_mim_ca and sw_cap_mim_dw: 2 fF/um² and 0.15 um of growth a side
    assert (mim("nom").density, mim("nom").grow) == (pytest.approx(2e-15), pytest.approx(0.15))
    side = design["capacitors"]["unit_side_um"]
    units = int(design["capacitors"]["units"])
    hand = units * 2e-15 * (side + 0.15) ** 2
    for name, (value, count) in extracted.capacitors(array, lambda w, l: 2e-15 * (w + 0.15) * (l + 0.15)).items():
        assert count == units, name
        assert value == pytest.approx(hand, rel=0.02), name
