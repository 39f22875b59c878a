# ---------------------------------------------------------------------------
# test_tech.py  Layers and rule values read from the kit
# ---------------------------------------------------------------------------

import pytest

from anistage.layout import tech


def test_layers_from_kit():
    assert tech.layer("met1.label") == (68, 5)
    assert tech.layer("hvi") == (75, 20)


def test_unknown_layer_refused():
    with pytest.raises(tech.KitError, match="no layer"):
        tech.layer("met9")


def test_rules_read_in_nm():
    rules = tech.rules()
    assert (rules.licon_size, rules.poly_ext, rules.hv_lmin, rules.hv_nwell_ntap) == (170, 130, 500, 330)


def test_garbled_deck_refused(monkeypatch, tmp_path):
    kit = tmp_path / "sky130A"
    for relative in ("libs.tech/klayout/drc/sky130A.lydrc", "libs.tech/klayout/drc/sky130A_mr.drc"):
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        (kit / relative).write_text('poly.width(0.15).output("poly.1a", "garbled")\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    tech.klayout_rules.cache_clear()
    try:
        with pytest.raises(tech.KitError, match="no value for"):
            tech.Rules("sky130A")
    finally:
        tech.klayout_rules.cache_clear()


def test_snap_rounds_up_to_grid():
    assert [tech.snap(value) for value in (0, 1, 5, 6, 9.9)] == [0, 5, 5, 10, 10]
