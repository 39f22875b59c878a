# ---------------------------------------------------------------------------
# test_guard_ring.py  Guard-ring check on drawn pass and fail cases
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from anistage.checks import gds, guard_ring
from anistage.layout import mos, tech


def _load_cases():
    path = Path(__file__).parent / "cases" / "guard_ring_cases.py"
    spec = importlib.util.spec_from_file_location("guard_ring_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = _load_cases()


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["n", "p"])
def test_intact_ring_passes(tmp_path, kind):
    path = cases.intact(tmp_path, kind)
    [finding] = guard_ring.survey(path)
    assert finding.kind == kind
    assert finding.ringed
    assert guard_ring.check(path) == []


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_with_one_grid_step_gap_fails(tmp_path, kind):
    path = cases.gapped(tmp_path, kind)
    removed = cases.tap_area(cases.intact(tmp_path, kind)) - cases.tap_area(path)
    assert removed == tech.GRID * mos.ring_width(tech.rules())

    [finding] = guard_ring.check(path)
    assert finding.kind == kind
    assert finding.reason == "no closed tap ring encloses it"


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_of_wrong_tap_type_fails(tmp_path, kind):
    [finding] = guard_ring.check(cases.wrong_type(tmp_path, kind))
    assert finding.kind == kind
    assert finding.reason.startswith("only a tap ring of the wrong type")


@pytest.mark.parametrize("bare_first", [True, False], ids=["bare_left", "bare_right"])
def test_only_the_unringed_transistor_is_reported(tmp_path, bare_first):
    path, (x, y) = cases.pair(tmp_path, bare_first)
    assert len(guard_ring.survey(path)) == 2

    [finding] = guard_ring.check(path)
    assert (finding.x, finding.y) == pytest.approx((x, y))
    assert finding.reason == "no closed tap ring encloses it"


# ---------------------------------------------------------------------------
# Input errors
# ---------------------------------------------------------------------------

def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(gds.MissingGds, match="absent.gds: no such file"):
        guard_ring.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("writer", [cases.garbled, cases.cif_text, cases.truncated],
                         ids=["garbled", "cif_text", "truncated"])
def test_unreadable_gds_is_an_error(tmp_path, writer):
    path = writer(tmp_path)
    with pytest.raises(gds.UnreadableGds, match=path.name):
        guard_ring.check(path)


def test_layout_without_thick_oxide_transistor_is_an_error(tmp_path):
    with pytest.raises(guard_ring.NoTransistor, match="no thick-oxide transistor found"):
        guard_ring.check(cases.thin_oxide(tmp_path))


def test_top_cell_must_be_found_and_single(tmp_path):
    path = cases.two_tops(tmp_path)
    with pytest.raises(gds.TopCellError, match="several top cells"):
        guard_ring.check(path)
    with pytest.raises(gds.TopCellError, match="no cell named nocell"):
        guard_ring.check(path, top="nocell")
    assert guard_ring.check(path, top="top_p") == []


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_exits_with_worst_status(tmp_path, capsys):
    good, bad = cases.intact(tmp_path, "n"), cases.gapped(tmp_path, "n")
    assert guard_ring.main([str(good)]) == 0
    assert guard_ring.main([str(good), str(bad)]) == 1
    assert guard_ring.main([str(bad), str(tmp_path / "absent.gds"), str(good)]) == 2

    out, err = capsys.readouterr()
    assert f"{bad}: nfet at" in out
    assert f"{bad}: fail, 1 of 1 thick-oxide transistor without a closed guard ring" in out
    assert "absent.gds: no such file" in err


def test_cli_checks_a_folder(tmp_path, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    assert guard_ring.main(["--all", str(folder)]) == 2
    assert "no .gds file" in capsys.readouterr().err

    cases.intact(folder, "n")
    cases.intact(folder, "p")
    assert guard_ring.main(["--all", str(folder)]) == 0
    cases.wrong_type(folder, "p")
    assert guard_ring.main(["--all", str(folder)]) == 1
    assert capsys.readouterr().out.count(": pass,") == 4
