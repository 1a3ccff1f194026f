import math
import re
from pathlib import Path

import pytest

from sugiweave.analysis import devices as dv
from sugiweave.analysis import pelgrom as pg
from sugiweave.units import Current

KIT_TEXT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""
NONE = pg.MosMismatch(0.0, 0.0, 0.0, 0.0)
BENCHES = Path(__file__).resolve().parents[1] / "benches" / "prims"


def test_kit_coefficients_are_read_in_um():
    mm = pg.read_mos(KIT_TEXT, "nmos")
    assert (mm.a_vt, mm.a_beta) == (0.0039, 0.005)
    assert mm.dw_um == pytest.approx(0.004)
    assert mm.dl_um == pytest.approx(0.002)


def test_the_kit_file_itself_parses():
    text = (pg.models_dir() / pg.MOS_FILE).read_text()
    assert pg.read_mos(text, "pmos").a_vt == pytest.approx(0.0022)
    assert pg.read_mim((pg.models_dir() / pg.MIM_FILE).read_text()) == pytest.approx(0.01)


def test_a_missing_coefficient_fails():
    text = KIT_TEXT.replace(".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", "")
    with pytest.raises(ValueError, match="no .param sg13g2_lv_nmos_dl_mm"):
        pg.read_mos(text, "nmos")
    with pytest.raises(ValueError, match="no .param sg13g2_lv_pmos_delvto_mm"):
        pg.read_mos(KIT_TEXT, "pmos")


def test_a_garbled_coefficient_fails():
    with pytest.raises(ValueError, match="cannot read"):
        pg.read_mos(KIT_TEXT.replace("= 0.005", "= 0.0o5"), "nmos")
    with pytest.raises(ValueError, match="no cap_carea_mm"):
        pg.read_mim(".param cap_carea_mm=1\n")


def test_threshold_term_by_hand():
    mm = pg.MosMismatch(0.0039, 0.0, 0.0, 0.0)
    sens = pg.Sensitivity(10.0, 0.0, 0.0)
    # 10 /V x 3.9 mV um / sqrt(1 um2) = 3.9 %, halved by four times the area
    assert pg.group_sigma(mm, sens, 1.0, 1.0, 1) == pytest.approx(0.039)
    assert pg.group_sigma(mm, sens, 1.0, 1.0, 4) == pytest.approx(0.0195)
    assert pg.group_sigma(mm, sens, 2.0, 2.0, 1) == pytest.approx(0.0195)


def test_length_and_width_terms_are_per_device():
    mm = pg.MosMismatch(0.0, 0.0, 0.004, 0.002)
    only_l = pg.Sensitivity(1.0, 1.0, 0.0)
    only_w = pg.Sensitivity(1.0, 0.0, 1.0)
    assert pg.group_sigma(mm, only_l, 5.0, 0.13, 1) == pytest.approx(0.002 / 0.13)
    assert pg.group_sigma(mm, only_l, 5.0, 0.13, 4) == pytest.approx(0.001 / 0.13)
    assert pg.group_sigma(mm, only_w, 5.0, 0.13, 1) == pytest.approx(0.004 / 5.0)
    assert pg.group_sigma(NONE, only_l, 5.0, 0.13, 1) == 0.0


def test_terms_add_in_power():
    mm = pg.MosMismatch(0.003, 0.004, 0.0, 0.0)
    sens = pg.Sensitivity(1.0, 0.0, 0.0)
    assert pg.group_sigma(mm, sens, 1.0, 1.0, 1) == pytest.approx(0.005)


def test_pair_mirror_and_mim_combinations():
    assert pg.pair_sigma(0.01) == pytest.approx(0.01 * math.sqrt(2))
    assert pg.mirror_sigma(0.03, 0.04) == pytest.approx(0.05)
    assert pg.mirror_sigma(0.04, 0.03) == pytest.approx(0.05)
    # two 14.09 um squares a side at 1 % um: sqrt(2) x 0.01 / 14.09 / sqrt(2)
    assert pg.mim_sigma(0.01, 14.09, 2) == pytest.approx(0.01 / 14.09)


@pytest.mark.parametrize("kind,w_um,l_um,id_a,vgs", [("nmos", 10.0, 2.0, 106.25e-6, 0.5683),
                                                    ("pmos", 10.0, 1.0, 33.25e-6, 0.6332)])
def test_gm_over_id_against_the_device_operating_point(kind, w_um, l_um, id_a, vgs):
    # the two-point gm/Id of a long mirror unit against PSP's own gm / id at the same bias
    sens = pg.sensitivity(kind, w_um, l_um, 2, id_a, f"test_{kind}")
    op = dv.bias(dv.Mos(kind, w_um, l_um, 2), "tt", id_a, vgs, "_pelgrom")
    assert sens.gm_id == pytest.approx(op.gm / op.id, rel=0.01)
    assert 0.5 < sens.s_l < 1.5 and 0.5 < sens.s_w < 1.5


def test_every_matched_cell_has_a_bias():
    names = [c.name() for c in pg.matched_cells()]
    assert "mim_600f_u2x2" in names and "mirror_n_w5_l2_f2_r1x4" in names
    for name in names:
        assert name in pg.BIAS_A or name.startswith("mim_")


def test_mirror_bias_is_the_benchs():
    # each mirror's reference current in benches/prims/mirror.sp, through the node on its iin
    deck = (BENCHES / "mirror.sp").read_text()
    cells = {c.name(): c for c in pg.matched_cells()}
    found = 0
    for node, name in re.findall(r"^X\d+ (\w+) \w+ \w+ \w+ (mirror_\w+)$", deck, re.M):
        source = re.search(rf"^I\w+ (?:\w+ {node}|{node} \w+) (\S+)$", deck, re.M)
        assert source, f"no current source on {node}"
        per_unit = Current.parse(source.group(1) + "A", "iin").si / cells[name].ref_units
        assert per_unit == pytest.approx(pg.BIAS_A[name], rel=1e-9)
        found += 1
    assert found == 4


def test_pair_bias_is_the_benchs():
    deck = (BENCHES / "pair.sp").read_text()
    # the gate searches aim both sides' mean at these currents
    assert deck.count(") / 2 - 3.4e-3") == 3 and deck.count(") / 2 - 0.2e-3") == 3
    assert pg.BIAS_A["pair_p_w7p5_l0p13_f4_u4_sep"] == 3.4e-3
    assert pg.BIAS_A["pair_n_w2_l0p13_f2_u4_sh"] == 0.2e-3
