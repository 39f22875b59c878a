# ---------------------------------------------------------------------------
# test_centroid.py  Common-centroid check on drawn MiM arrays
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from anistage.checks import centroid, gds


def _load_cases():
    path = Path(__file__).parent / "cases" / "centroid_cases.py"
    spec = importlib.util.spec_from_file_location("centroid_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = _load_cases()

# places in COMMON
CSP, CFP, CSN = (1, 1), (1, 2), (2, 1)
CFP_RIGHT = (4, 1)


def at(place):
    x, y = cases.centre(place)
    return f"({x:.3f}, {y:.3f}) um"


# ---------------------------------------------------------------------------
# A common-centroid array
# ---------------------------------------------------------------------------

def test_common_centroid_array_passes(tmp_path, capsys):
    path = cases.array(tmp_path, "common")
    found = centroid.survey(path)
    assert found.failures == []
    assert {name: len(units) for name, units in found.capacitors.items()} == {name: 2 for name in centroid.CAPACITORS}
    assert sum(unit.capacitor == "dummy" for unit in found.units) == 16

    assert centroid.report(path) == centroid.PASS
    out = capsys.readouterr().out
    for name in centroid.CAPACITORS:
        assert f"{path}: {name} 2 units, centroid (46.000, 31.000) um\n" in out
    assert f"{path}: pass, 4 capacitors of 2 units" in out


def test_units_placed_as_a_subcell_are_read(tmp_path):
    found = centroid.survey(cases.array(tmp_path, "nested", nested=True))
    assert found.failures == []
    assert len(found.units) == 24
    assert found.centroids["Cfn"] == pytest.approx((46.000, 31.000), abs=1e-9)


# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("half, place", [("p", CSP), ("n", CSN)])
def test_cs_and_cf_centroids_just_apart_fail(tmp_path, half, place):
    # one of two Cs units moved 22 nm moves the centroid of Cs 11 nm
    failures = centroid.check(cases.array(tmp_path, "apart", moves={place: (22, 0)}))
    sampling, feedback = centroid.HALVES[half]
    assert failures == [f"half {half}: the centroids of {sampling} and {feedback} are 0.0110 um apart, more than 0.010 um"]


@pytest.mark.parametrize("half, place", [("p", CSP), ("n", CSN)])
def test_cs_and_cf_centroids_just_within_pass(tmp_path, half, place):
    found = centroid.survey(cases.array(tmp_path, "within", moves={place: (18, 0)}))
    assert found.failures == []
    sampling, _ = centroid.HALVES[half]
    assert found.centroids[sampling] == pytest.approx((46.009, 31.000), abs=1e-9)


@pytest.mark.parametrize("half, places", [("p", (CSP, CFP)), ("n", (CSN, (2, 2)))])
def test_halves_just_apart_fail(tmp_path, half, places):
    # a Cs and a Cf unit moved 22 nm each move their half 11 nm and keep its Cs and Cf together
    failures = centroid.check(cases.array(tmp_path, "halves", moves={place: (0, 22) for place in places}))
    moved, still = "(46.000, 31.011) um", "(46.000, 31.000) um"
    p, n = (moved, still) if half == "p" else (still, moved)
    assert failures == [f"the centroids of half p {p} and half n {n} are 0.0110 um apart, more than 0.010 um"]


def test_halves_just_within_pass(tmp_path):
    found = centroid.survey(cases.array(tmp_path, "halves", moves={CSP: (0, 18), CFP: (0, 18)}))
    assert found.failures == []
    assert found.centroids["p"] == pytest.approx((46.000, 31.009), abs=1e-9)


# ---------------------------------------------------------------------------
# Unit counts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("letter, counts", [
    ("S", "Csp 3, Cfp 2, Csn 2, Cfn 2"),
    ("F", "Csp 2, Cfp 3, Csn 2, Cfn 2"),
    ("s", "Csp 2, Cfp 2, Csn 3, Cfn 2"),
    ("f", "Csp 2, Cfp 2, Csn 2, Cfn 3"),
])
def test_unequal_counts_fail(tmp_path, letter, counts):
    assert f"unequal unit counts: {counts}" in centroid.check(cases.array(tmp_path, "spare", rows=cases.spare(letter)))


def test_empty_capacitor_fails_without_gradient_figures(tmp_path, capsys):
    rows = cases.replaced(cases.replaced(cases.COMMON, (3, 1), "D"), (2, 2), "D")
    path = cases.array(tmp_path, "empty", rows=rows)
    found = centroid.survey(path)
    assert "Cfn has no unit" in found.failures
    assert "unequal unit counts: Csp 2, Cfp 2, Csn 2, Cfn 0" in found.failures
    assert found.gradients == {}

    assert centroid.report(path) == centroid.FAIL
    out = capsys.readouterr().out
    assert f"{path}: Cfn 0 units, no centroid" in out
    assert f"{path}: no gradient figures, as a capacitor has no unit" in out


# ---------------------------------------------------------------------------
# Neighbours
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("removed, place, side", [
    ((0, 1), CSP, "to its left"),
    ((5, 1), CFP_RIGHT, "to its right"),
    ((1, 0), CSP, "below it"),
    ((1, 3), CFP, "above it"),
], ids=["left", "right", "below", "above"])
def test_missing_neighbour_fails(tmp_path, removed, place, side):
    rows = cases.replaced(cases.COMMON, removed, ".")
    capacitor = {CSP: "Csp", CFP: "Cfp", CFP_RIGHT: "Cfp"}[place]
    assert centroid.check(cases.array(tmp_path, "gap", rows=rows)) == [f"{capacitor} unit at {at(place)} has no unit {side}"]


@pytest.mark.parametrize("shift, failures", [(4001, 1), (4000, 0)], ids=["past", "at"])
def test_neighbour_gap_limit_is_the_unit_side(tmp_path, shift, failures):
    # the drawn gap is 6 um, so the dummy moved 4 um sits one unit side away
    found = centroid.check(cases.array(tmp_path, "far", moves={(5, 1): (shift, 0)}))
    assert found == [f"Cfp unit at {at(CFP_RIGHT)} has no unit to its right"][:failures]


@pytest.mark.parametrize("shift, failures", [(-5001, 1), (-5000, 0)], ids=["past", "at"])
def test_neighbour_must_reach_the_centre_line(tmp_path, shift, failures):
    found = centroid.check(cases.array(tmp_path, "aside", moves={(1, 0): (shift, 0)}))
    assert found == [f"Csp unit at {at(CSP)} has no unit below it"][:failures]


# ---------------------------------------------------------------------------
# Nets and labels
# ---------------------------------------------------------------------------

def test_unit_on_a_wrong_pair_fails(tmp_path):
    failures = centroid.check(cases.array(tmp_path, "wrong", rows=cases.replaced(cases.COMMON, CSP, "X")))
    assert (f"unit at {at(CSP)} has its top plate on topp and its bottom plate on csn, which is no capacitor"
            " of the array") in failures
    assert "unequal unit counts: Csp 1, Cfp 2, Csn 2, Cfn 2" in failures


@pytest.mark.parametrize("letter, plate", [("U", "bottom"), ("V", "top")])
def test_unlabelled_net_fails(tmp_path, letter, plate):
    failures = centroid.check(cases.array(tmp_path, "open", rows=cases.replaced(cases.COMMON, CSP, letter)))
    assert f"the {plate} plate of the unit at {at(CSP)} is on a net with no label" in failures


def test_label_on_two_nets_fails(tmp_path):
    failures = centroid.check(cases.array(tmp_path, "split", split="csp"))
    assert failures == [f"label csp is on 2 nets, those of the unit at {at(CSP)} and the unit at {at((4, 2))}"]


def test_two_labels_on_one_net_fail(tmp_path):
    failures = centroid.check(cases.array(tmp_path, "short", bridge=("csp", "cfp")))
    assert (f"the bottom plate of the unit at {at(CSP)} is on one net with the labels cfp and csp,"
            " as are 3 other plates") in failures
    assert "Csp has no unit" in failures and "Cfp has no unit" in failures


def test_label_off_metal_fails(tmp_path):
    failures = centroid.check(cases.array(tmp_path, "stray", stray="cfn"))
    assert len(failures) == 1
    assert failures[0].startswith("label cfn at (") and failures[0].endswith("is on no met2 shape")


def test_unit_of_another_size_fails(tmp_path):
    failures = centroid.check(cases.array(tmp_path, "wide", grow={CSP: 1}))
    assert failures == ["unit at (22.000, 23.000) um is 10.001 x 10.000 um, unlike the 10.000 x 10.000 um of the others"]


# ---------------------------------------------------------------------------
# Gradients
# ---------------------------------------------------------------------------

def test_gradient_figures_match_a_hand_calculation(tmp_path, capsys):
    # From the centre of the unit bounding box, the core columns lie at dx = -24, -8, 8, 24 um and the rows
    # at dy = -8, 8 um. SKEWED places Csp at (-24, -8) (24, -8), Cfp at (-8, -8) (-24, 8), Csn at (8, 8)
    # (24, 8) and Cfn at (8, -8) (-8, 8).
    path = cases.array(tmp_path, "skewed", rows=cases.SKEWED)
    gradients = centroid.survey(path).gradients

    # 1e-4 per um in x: Csp 2, Cfp 2 - 32e-4, Csn 2 + 32e-4, Cfn 2
    assert gradients["x"]["p"] == pytest.approx(2 / 1.9968 - 1, rel=1e-9)
    assert gradients["x"]["n"] == pytest.approx(2.0032 / 2 - 1, rel=1e-9)
    assert gradients["x"]["pn"] == pytest.approx(3.9968 / 4.0032 - 1, rel=1e-9)

    # 1e-4 per um in y: Csp 2 - 16e-4, Cfp 2, Csn 2 + 16e-4, Cfn 2
    assert gradients["y"]["p"] == pytest.approx(1.9984 / 2 - 1, rel=1e-9)
    assert gradients["y"]["n"] == pytest.approx(2.0016 / 2 - 1, rel=1e-9)
    assert gradients["y"]["pn"] == pytest.approx(3.9984 / 4.0016 - 1, rel=1e-9)

    # 1e-6 per um^2, with 640 um^2 at the outer columns and 128 um^2 at the inner ones
    assert gradients["quadratic"]["p"] == pytest.approx(2.00128 / 2.000768 - 1, rel=1e-9)
    assert gradients["quadratic"]["n"] == pytest.approx(2.000768 / 2.000256 - 1, rel=1e-9)
    assert gradients["quadratic"]["pn"] == pytest.approx(4.002048 / 4.001024 - 1, rel=1e-9)

    centroid.report(path)
    out = capsys.readouterr().out
    assert ("x gradient (1 % per 100 um in x): Csp/Cfp-1 +1602.564 ppm, Csn/Cfn-1 +1600.000 ppm,"
            " half p/n-1 -1598.721 ppm") in out


def test_common_centroid_cancels_linear_gradients(tmp_path):
    gradients = centroid.survey(cases.array(tmp_path, "common")).gradients
    for name in ("x", "y"):
        assert gradients[name] == pytest.approx({"p": 0, "n": 0, "pn": 0}, abs=1e-12)
    # half p holds the outer core columns and half n the inner ones
    assert gradients["quadratic"]["pn"] == pytest.approx(1.00064 / 1.000128 - 1, rel=1e-9)


# ---------------------------------------------------------------------------
# Input errors
# ---------------------------------------------------------------------------

def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(gds.MissingGds, match="absent.gds: no such file"):
        centroid.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("writer", [cases.garbled, cases.text_file, cases.truncated],
                         ids=["garbled", "text", "truncated"])
def test_unreadable_gds_is_an_error(tmp_path, writer):
    path = writer(tmp_path)
    with pytest.raises(gds.UnreadableGds, match=path.name):
        centroid.check(path)


def test_layout_without_capm_is_an_error(tmp_path):
    with pytest.raises(centroid.NoUnit, match="bare.gds: no MiM unit found in bare"):
        centroid.check(cases.no_capm(tmp_path))


def test_layout_without_a_rectangular_capm_is_an_error(tmp_path, capsys):
    path = cases.no_rectangle(tmp_path)
    with pytest.raises(centroid.NoUnit, match="bent.gds: no MiM unit found in bent .no capm shape is a rectangle"):
        centroid.check(path)
    assert centroid.main([str(path)]) == centroid.ERROR
    out, err = capsys.readouterr()
    assert out == ""
    assert "capm at (10.000, 5.000) um is not a rectangle; capm at (50.000, 10.000) um is not a rectangle" in err


def test_top_cell_must_be_found_and_single(tmp_path):
    path = cases.two_tops(tmp_path)
    with pytest.raises(gds.TopCellError, match="several top cells"):
        centroid.check(path)
    with pytest.raises(gds.TopCellError, match="no cell named nocell"):
        centroid.check(path, top="nocell")
    assert "Csp has no unit" in centroid.check(path, top="first")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_exits_with_worst_status(tmp_path, capsys):
    good = cases.array(tmp_path, "good")
    bad = cases.array(tmp_path, "bad", moves={CSP: (22, 0)})
    assert centroid.main([str(good)]) == 0
    assert centroid.main([str(good), str(bad)]) == 1
    assert centroid.main([str(bad), str(tmp_path / "absent.gds"), str(good)]) == 2

    out, err = capsys.readouterr()
    assert f"{bad}: half p: the centroids of Csp and Cfp are 0.0110 um apart" in out
    assert f"{bad}: fail, 1 reason" in out
    assert out.count(f"{good}: pass,") == 3
    assert "absent.gds: no such file" in err
