import pytest

from sugiweave import kit as kits
from sugiweave.units import Length


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        kits.get("nokit")


def test_layers_come_from_the_kit_layer_map():
    k = kits.get("ihp-sg13g2")
    assert (k.layer("M1").layer, k.layer("M1").datatype) == (8, 0)
    assert (k.layer("M3.text").layer, k.layer("M3.text").datatype) == (30, 25)
    assert (k.layer("Activ").layer, k.layer("Activ").datatype) == (1, 0)
    with pytest.raises(ValueError, match="no layer"):
        k.layer("Metal9")


def test_rules_cite_the_manual():
    k = kits.get("ihp-sg13g2")
    assert k.rule("Cnt.a") == 160
    for r in k.rules.values():
        assert r.section.startswith(("SG13G2 Layout Rules 5.", "SG13G2 Layout Rules 6."))
    with pytest.raises(ValueError, match="no rule"):
        k.rule("Cnt.zz")


def test_finger_snap():
    k = kits.get("ihp-sg13g2")
    # under 0.3 um a finger goes to the 10 nm grid (the PCells drop contacts otherwise)
    assert k.snap_finger(Length(255)).nm == 260
    assert k.snap_finger(Length(294)).nm == 290
    # from 0.3 um on the 5 nm grid holds
    assert k.snap_finger(Length(305)).nm == 305
    assert k.snap_finger(Length(1002)).nm == 1000


def test_unknown_device_kind():
    with pytest.raises(ValueError, match="^kind:"):
        kits.get("ihp-sg13g2").device("jfet")
