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


# DC CURRENT LIMITS
LEF_LAYER = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
             "V1": "Via1", "V2": "Via2", "V3": "Via3", "V4": "Via4", "TV1": "TopVia1",
             "TM1": "TopMetal1"}


def test_dc_limits_equal_the_technology_lef():
    import re
    from pathlib import Path
    k = kits.get("ihp-sg13g2")
    text = (Path(k.root) / k.dc_source).read_text()
    blocks = {m.group(1): m.group(2) for m in
              re.finditer(r"^LAYER (\w+)\s*\n(.*?)^END \1", text, re.M | re.S)}
    assert set(k.dc_limits) == set(LEF_LAYER)
    for short, lef in LEF_LAYER.items():
        density = re.search(r"^\s*DCCURRENTDENSITY AVERAGE ([\d.]+)", blocks[lef], re.M)
        assert density, lef
        assert k.dc_limit(short).ma == float(density.group(1)), short
        assert k.dc_limit(short).cut == ("CUT" in blocks[lef].split(";")[0]), short


@pytest.mark.parametrize("ma,nm", [(2.0, 1000), (2.0001, 1005), (1.999, 1000), (0.1, 50)])
def test_width_for_a_current(ma, nm):
    from sugiweave.units import Current
    assert kits.get("ihp-sg13g2").width_for("M3", Current(ma * 1e-3)) == nm


@pytest.mark.parametrize("ma,cuts", [(0.4, 1), (0.4001, 2), (0.8, 2), (0.0, 1), (3.76, 10)])
def test_cuts_for_a_current(ma, cuts):
    from sugiweave.units import Current
    assert kits.get("ihp-sg13g2").cuts_for("V2", Current(ma * 1e-3)) == cuts


def test_dc_limit_refuses_a_wrong_layer():
    from sugiweave.units import Current
    k = kits.get("ihp-sg13g2")
    with pytest.raises(ValueError, match="no DC current limit"):
        k.dc_limit("GatPoly")
    with pytest.raises(ValueError, match="no width limit"):
        k.width_for("V2", Current(1e-3))
    with pytest.raises(ValueError, match="no cut limit"):
        k.cuts_for("M3", Current(1e-3))
