# ---------------------------------------------------------------------------
# test_reproduce.py  A fresh sizing held to the committed design file
# ---------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from anistage.budget import reproduce, sizing

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = json.loads((ROOT / sizing.DESIGN_FILE).read_text())


def changed(change):
    fresh = copy.deepcopy(COMMITTED)
    change(fresh)
    return fresh


def scaled(section, *keys, by):
    def change(design):
        place = design[section]
        for key in keys[:-1]:
            place = place[key]
        place[keys[-1]] *= by
    return change


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------

def test_committed_file_reproduces_itself():
    assert reproduce.differences(COMMITTED, copy.deepcopy(COMMITTED)) == []
    assert reproduce.compared(COMMITTED) > 150


@pytest.mark.parametrize("keys", [("devices", "in", "w_um"), ("currents_ua", "tail"), ("capacitors", "unit_ff", "nom"),
                                  ("bias", "branches_ua", "reference"), ("switches_um", "top"), ("vcmi",)])
def test_width_current_and_capacitance_just_past_the_tolerance_fail(keys):
    if keys == ("vcmi",):
        inside = changed(lambda design: design.update(vcmi=design["vcmi"] * (1 + 0.9e-5)))
        outside = changed(lambda design: design.update(vcmi=design["vcmi"] * (1 - 1.1e-5)))
    else:
        inside = changed(scaled(*keys, by=1 + 0.9e-5))
        outside = changed(scaled(*keys, by=1 - 1.1e-5))
    assert reproduce.differences(inside, COMMITTED) == []
    found = reproduce.differences(outside, COMMITTED)
    assert len(found) == 1 and found[0].startswith(".".join(keys) + " is "), found


def test_larger_and_smaller_fresh_values_fail_alike():
    larger = changed(scaled("devices", "tail", "w_um", by=1 + 2e-5))
    smaller = changed(scaled("devices", "tail", "w_um", by=1 - 2e-5))
    for fresh in (larger, smaller):
        assert reproduce.differences(fresh, COMMITTED)[0].startswith("devices.tail.w_um is ")
        assert reproduce.differences(COMMITTED, fresh)[0].startswith("devices.tail.w_um is ")


def test_counts_are_held_exactly():
    more = changed(lambda design: design["devices"]["tail"].update(fingers=design["devices"]["tail"]["fingers"] + 1))
    assert reproduce.differences(more, COMMITTED) == [
        f"devices.tail.fingers is {COMMITTED['devices']['tail']['fingers'] + 1} in the fresh sizing and "
        f"{COMMITTED['devices']['tail']['fingers']} in the committed file, counts that differ"]
    # a unit count within the relative tolerance still differs
    units = COMMITTED["capacitors"]["units"]
    nearly = changed(lambda design: design["capacitors"].update(units=units * (1 + 1e-7)))
    assert reproduce.differences(nearly, COMMITTED)[0].startswith("capacitors.units is ")
    whole = changed(lambda design: design["capacitors"].update(units=int(units)))
    assert reproduce.differences(whole, COMMITTED) == []


def test_first_key_is_named_whichever_differs_more():
    small_first = changed(lambda design: (scaled("devices", "in", "w_um", by=1 + 2e-5)(design),
                                          scaled("currents_ua", "tail", by=1.5)(design)))
    large_first = changed(lambda design: (scaled("devices", "in", "w_um", by=1.5)(design),
                                          scaled("currents_ua", "tail", by=1 + 2e-5)(design)))
    for fresh in (small_first, large_first):
        found = reproduce.differences(fresh, COMMITTED)
        assert [reason.split()[0] for reason in found] == ["devices.in.w_um", "currents_ua.tail"]


def test_names_and_missing_keys_differ():
    renamed = changed(lambda design: design["devices"]["in"].update(device="nfet_g5v0d10v5"))
    assert reproduce.differences(renamed, COMMITTED) == [
        "devices.in.device is 'nfet_g5v0d10v5' in the fresh sizing and 'pfet_g5v0d10v5' in the committed file"]
    dropped = changed(lambda design: design["bias"]["devices"].pop("ref_in"))
    assert reproduce.differences(dropped, COMMITTED)[0] == \
        "bias.devices.ref_in.device is missing from the fresh sizing"
    assert reproduce.differences(COMMITTED, dropped)[0] == \
        "bias.devices.ref_in.device is missing from the committed file"
    no_section = changed(lambda design: design.pop("cmfb"))
    assert reproduce.differences(no_section, COMMITTED) == ["cmfb is missing from the fresh sizing"]


def test_not_a_number_differs():
    garbled = changed(lambda design: design["currents_ua"].update(branch=float("nan")))
    assert reproduce.differences(garbled, COMMITTED)[0].startswith("currents_ua.branch is nan")


def test_figures_and_digests_are_not_compared():
    def change(design):
        design["figures"]["tt"]["gain_db"] += 1.0
        design["tables"] = {}
        design["starts_ma"] = {}
    assert reproduce.differences(changed(change), COMMITTED) == []


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def write(path, design):
    path.write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")
    return str(path)


def test_command_passes_fails_and_names_the_first_key(tmp_path, capsys):
    committed = write(tmp_path / "committed.json", COMMITTED)
    assert reproduce.main([write(tmp_path / "same.json", COMMITTED), committed]) == reproduce.PASS
    fresh = write(tmp_path / "fresh.json", changed(scaled("switches_um", "plate", by=1.001)))
    assert reproduce.main([fresh, committed]) == reproduce.FAIL
    assert f"{fresh} differs from {committed} first at switches_um.plate is " in capsys.readouterr().err


def test_command_refuses_missing_and_garbled_files(tmp_path, capsys):
    committed = write(tmp_path / "committed.json", COMMITTED)
    assert reproduce.main([str(tmp_path / "absent.json"), committed]) == reproduce.ERROR
    assert "no design file" in capsys.readouterr().err
    (tmp_path / "garbled.json").write_text('{"generator": "anistage.budget.sizing", "devices": ')
    assert reproduce.main([str(tmp_path / "garbled.json"), committed]) == reproduce.ERROR
    assert "not a sizing result" in capsys.readouterr().err


def test_committed_file_names_its_generator():
    assert COMMITTED["generator"] == "anistage.budget.sizing"
    assert "python -m anistage.budget.sizing" in COMMITTED["regenerate"]
    assert COMMITTED["regenerate"].startswith("make design-file")
