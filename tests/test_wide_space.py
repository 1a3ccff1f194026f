import dataclasses
import json
import os
from pathlib import Path

import pytest

from sugiweave import kit as kits
from sugiweave.checks import wide_space

KIT = kits.get("ihp-sg13g2")
VALUES = wide_space.rule_values(KIT)
ROOT = Path(__file__).resolve().parents[1]


def gds(tmp_path, shapes, name="t"):
    """A cell of (metal, x1, y1, x2, y2) boxes in nm."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for metal, *box in shapes:
        layer = KIT.layer(metal)
        cell.shapes(layout.layer(layer.layer, layer.datatype)).insert(db.Box(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def run(tmp_path, shapes):
    return wide_space.check("t", gds(tmp_path, shapes), KIT, VALUES)


def plates(metal, width, height, gap, shift=0):
    """Two plates side by side, the right one moved up by shift."""
    return [(metal, 0, 0, width, height),
            (metal, width + gap, shift, 2 * width + gap, height + shift)]


# KIT TABLE
def test_table_equals_the_deck_values():
    for base, *wide_rules in KIT.wide_space.values():
        for name, wider_nm, run_nm in wide_rules:
            assert VALUES[name] == (KIT.rule(name), wider_nm, run_nm)


@pytest.mark.parametrize("metal,width,run,space", [
    ("M5", 15000, 15000, 600),
    ("M5", 10005, 10005, 600),
    ("M5", 10000, 15000, 240),      # not wider than 10 um
    ("M5", 15000, 10000, 240),      # run not over 10 um
    ("M5", 395, 1005, 240),
    ("M5", 390, 2000, 210),
    ("M5", 395, 1000, 210),
    ("M1", 305, 1005, 220),
    ("M1", 300, 2000, 180),
    ("M1", 15000, 15000, 600),
])
def test_space_nm(metal, width, run, space):
    assert KIT.space_nm(metal, width, run) == space


@pytest.mark.parametrize("layer,nm", [("M1", 10000), ("M5", 10000), ("TM1", None),
                                      ("NWell", None)])
def test_wide_line_width(layer, nm):
    assert KIT.wide_line_nm(layer) == nm


def test_space_nm_refuses_a_layer_without_rules():
    with pytest.raises(ValueError, match="TM1"):
        KIT.space_nm("TM1", 20000, 20000)


# LIMITS
@pytest.mark.parametrize("shapes,rule", [
    (plates("M5", 15000, 15000, 595), "M5.f"),       # space just under 0.6 um
    (plates("M5", 10005, 15000, 300), "M5.f"),       # just wider than 10 um
    (plates("M5", 15000, 15000, 300, 4995), "M5.f"),  # run 10.005 um
    (plates("M3", 395, 2000, 235), "M3.e"),
    (plates("M3", 395, 2000, 200, 995), "M3.e"),     # run 1.005 um
    (plates("M1", 305, 2000, 215), "M1.e"),
    (plates("M1", 15000, 15000, 595), "M1.f"),
])
def test_just_past_a_limit_fails(tmp_path, shapes, rule):
    reasons = run(tmp_path, shapes)
    assert len(reasons) == 1 and reasons[0].startswith(rule + ":"), reasons


@pytest.mark.parametrize("shapes", [
    plates("M5", 15000, 15000, 600),
    plates("M5", 10000, 15000, 300),
    plates("M5", 15000, 15000, 300, 5000),           # run 10 um
    plates("M3", 395, 2000, 240),
    plates("M3", 390, 2000, 235),
    plates("M3", 395, 2000, 235, 1000),              # run 1 um
    plates("M1", 305, 2000, 220),
    plates("M1", 300, 2000, 215),
])
def test_at_a_limit_passes(tmp_path, shapes):
    assert run(tmp_path, shapes) == []


def test_notch_of_one_line_fails(tmp_path):
    # two plates of one net joined below
    shapes = plates("M5", 15000, 15000, 300) + [("M5", 0, -2000, 30300, 0)]
    reasons = run(tmp_path, shapes)
    assert [reason.split(":")[0] for reason in reasons] == ["M5.f"]


def test_narrow_line_beside_a_wide_one_fails(tmp_path):
    shapes = [("M5", 0, 0, 15000, 15000), ("M5", 15500, 0, 15800, 15000)]
    reasons = run(tmp_path, shapes)
    assert [reason.split(":")[0] for reason in reasons] == ["M5.f"]


# FIGURES
def test_least_space_and_place_match_the_drawing(tmp_path):
    reasons = run(tmp_path, plates("M5", 15000, 15000, 450))
    assert "the least 0.450 um" in reasons[0]
    assert "1 spaces" in reasons[0] and "at (15.225, 7.5)" in reasons[0]


@pytest.mark.parametrize("left,right", [(300, 500), (500, 300)])
def test_least_of_two_spaces_either_way(tmp_path, left, right):
    shapes = [("M5", 0, 0, 15000, 15000),
              ("M5", 15000 + left, 0, 30000 + left, 15000),
              ("M5", 30000 + left + right, 0, 45000 + left + right, 15000)]
    reasons = run(tmp_path, shapes)
    assert "2 spaces" in reasons[0] and "the least 0.300 um" in reasons[0]


# INPUTS
def test_missing_file_fails(tmp_path):
    assert wide_space.check("t", str(tmp_path / "none.gds"), KIT, VALUES)[0].startswith("no file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "t.gds"
    path.write_text("not a layout\n")
    assert wide_space.check("t", str(path), KIT, VALUES)[0].startswith("GDS")


def test_wrong_cell_fails(tmp_path):
    path = gds(tmp_path, plates("M5", 15000, 15000, 600))
    assert wide_space.check("u", path, KIT, VALUES) == [f"no cell u in {path}"]


def test_cell_without_metal_fails(tmp_path):
    assert run(tmp_path, [("Activ", 0, 0, 1000, 1000)]) == ["no metal drawn"]


def test_missing_values_file_fails(tmp_path):
    kit = dataclasses.replace(KIT, drc_values=str(tmp_path / "none.json"))
    with pytest.raises(ValueError, match="cannot read"):
        wide_space.rule_values(kit)


def test_missing_value_fails(tmp_path):
    path = os.path.join(KIT.root, KIT.drc_values)
    with open(path) as values_file:
        values = json.load(values_file)
    del values["drc_rules"]["Mn_f_cr"]
    broken = tmp_path / "values.json"
    broken.write_text(json.dumps(values))
    with pytest.raises(ValueError, match="Mn_f"):
        wide_space.rule_values(dataclasses.replace(KIT, drc_values=str(broken)))


def test_garbled_values_file_fails(tmp_path):
    broken = tmp_path / "values.json"
    broken.write_text("{ drc_rules")
    with pytest.raises(ValueError, match="cannot read"):
        wide_space.rule_values(dataclasses.replace(KIT, drc_values=str(broken)))


# CATALOG
def test_matched_mim_plates_keep_the_wide_space():
    reasons = wide_space.check("mim_600f_u2x2", str(ROOT / "build" / "gds" /
                                                    "mim_600f_u2x2.gds"), KIT, VALUES)
    assert reasons == []
