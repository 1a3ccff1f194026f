import dataclasses
import math
from dataclasses import fields
from pathlib import Path

import pytest

from sugiweave.analysis import operating, sizing, smallsignal as ss
from sugiweave.cells.bias import Bias
from sugiweave.analysis import devices as dv

V7_POINT = Path(__file__).resolve().parent / "cases" / "lna_v7_point.toml"

GOOD = {"s11_max_db": -12.0, "gain_min_db": 18.0, "iip3_dbm": 5.0, "nf_max_db": 3.5,
        "idd_ma": 7.0, "m1_margin_v": 0.3, "m3_margin_v": 0.3}


# AIMS
@pytest.mark.parametrize("name, value", [
    ("s11_max_db", -10.99), ("gain_min_db", 16.99), ("iip3_dbm", 2.99), ("nf_max_db", 4.01),
    ("idd_ma", 7.61), ("m1_margin_v", 0.149), ("m3_margin_v", 0.149), ("nf_max_db", math.nan),
])
def test_just_past_an_aim_is_a_miss(name, value):
    assert sizing.misses({**GOOD, name: value}) == [name]


@pytest.mark.parametrize("name, value", [
    ("s11_max_db", -11.0), ("gain_min_db", 17.0), ("iip3_dbm", 3.0), ("nf_max_db", 4.0),
    ("idd_ma", 7.6), ("m1_margin_v", 0.15),
])
def test_on_an_aim_is_met(name, value):
    assert sizing.misses({**GOOD, name: value}) == []


# SIZES
@pytest.mark.parametrize("w_um, fingers", [(120, 16), (60, 8), (88, 16), (64, 8)])
def test_widths_that_split_into_four_units(w_um, fingers):
    assert sizing.fingers(w_um) == fingers


@pytest.mark.parametrize("w_um", [90, 100, 200, 30.25])
def test_widths_that_do_not_split_raise(w_um):
    with pytest.raises(ValueError, match="fingers"):
        sizing.fingers(w_um)


@pytest.mark.parametrize("c_pf, r_kohm", [(2.5, 25), (3.0, 25), (1.2, 75), (1.0, 100),
                                          (0.8, 150)])
def test_gate_resistor_is_the_least_step_that_keeps_rc_squared(c_pf, r_kohm):
    # 9e-20 / (2.5 pF)^2 = 14.4 kohm, 9e-20 / (1.2 pF)^2 = 62.5 kohm, 9e-20 / (1 pF)^2 = 90 kohm
    assert sizing.gate_kohm(c_pf) == r_kohm
    assert r_kohm * 1e3 * (c_pf * 1e-12) ** 2 >= sizing.RC2_MIN
    assert (r_kohm - 25) * 1e3 * (c_pf * 1e-12) ** 2 < sizing.RC2_MIN


@pytest.mark.parametrize("c_pf, options", [(2.5, [25, 50]), (3.0, [25]), (2.0, [25, 50]),
                                            (1.2, [75, 100]), (1.0, [100, 125]), (0.8, [150])])
def test_gate_options_hold_noise_and_settling(c_pf, options):
    # 125 ns / 2.5 pF = 50 kohm exactly, so the bound itself is allowed
    assert sizing.gate_options(c_pf) == options
    step = sizing.GATE_STEP_KOHM
    for r_kohm in options:
        assert r_kohm * c_pf <= sizing.GATE_TAU_MAX_NS + 1e-9
    assert (options[-1] + step) * c_pf > sizing.GATE_TAU_MAX_NS
    assert (options[0] - step) * 1e3 * (c_pf * 1e-12) ** 2 < sizing.RC2_MIN


def test_a_capacitor_no_resistor_fits_gets_no_candidate():
    # 0.5 pF needs 375 kohm for its noise and allows 250 kohm for its settling
    assert sizing.gate_options(0.5) == []
    assert all(knobs.cx_pf != 0.5 and knobs.cy_pf != 0.5 for knobs in sizing.grid())


def test_grid_takes_every_allowed_gate_resistor():
    grid = sizing.grid()
    pairs = {(knobs.cx_pf, knobs.rx_kohm) for knobs in grid}
    assert pairs == {(c, r) for c in sizing.CX_PF for r in sizing.gate_options(c)}
    assert len(grid) == len(sizing.W3_UM) * len(sizing.R5_OHM) * sum(
        len(sizing.gate_options(c)) for c in sizing.CX_PF) * sum(
        len(sizing.gate_options(c)) for c in sizing.CY_PF)


# NOISE FIGURE OVER THE BAND
def stand_in(edge: str) -> ss.Elements:
    """Matched pairs with their gates tied to AC ground. Gate resistors of 2 kohm behind 1 pF
    raise the noise at the band's low edge; pads of 5 pF shunting the input raise it at the
    top edge."""
    values = dict(g_m1=0.04, g_m2=0.04, g_m3=0.015, g_m4=0.015, c_1=1e-6, c_2=1e-6, r_3=1e6,
                  r_4=1e6, r_5=400.0, r_6=400.0, r_source=50.0)
    if edge == "low":
        values.update(c_3=1e-12, c_4=1e-12, r_1=2e3, r_2=2e3)
    else:
        values.update(r_1=1.0, r_2=1.0, c_pad_p=5e-12, c_pad_n=5e-12)
    base = {field.name: 0.0 for field in fields(ss.Elements)}
    return ss.Elements(**{**base, **values})


@pytest.mark.parametrize("edge, f_hz", [("low", 170e6), ("high", 1.7e9)])
def test_sizing_takes_the_highest_noise_figure_of_the_band(edge, f_hz):
    point = dataclasses.replace(sizing.at_corner(sizing.Knobs.from_design(V7_POINT), "tt"),
                                elements=stand_in(edge))
    nf_db = ss.nf(point.elements, ss.BAND_HZ, 27.0)["nf_db"]
    assert nf_db[0] != pytest.approx(nf_db[-1], abs=0.01)

    figures = sizing.small_signal(point)
    assert figures["nf_max_db"] == pytest.approx(max(nf_db), abs=1e-9)
    assert figures["nf_max_hz"] == f_hz
    assert figures["nf_max_db"] > min(nf_db[0], nf_db[-1]) + 0.01


# SEARCH
def fake_evaluate(figures_of):
    def evaluate(k, corner, iip3=True):
        f = dict(figures_of(k))
        if not iip3:
            f.pop("iip3_dbm")
        return f
    return evaluate


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_smallest_candidate_that_holds_everywhere(monkeypatch, order):
    grid = [sizing.knobs(120, 88, 225, cx, 1.2) for cx in (2.0, 2.5, 3.0)][::order]
    monkeypatch.setattr(sizing, "grid", lambda: grid)
    # the smallest misses S11 at ss_hot only; the middle one passes
    figures = lambda k: {**GOOD, "s11_max_db": -10.5 if k.cx_pf == 2.0 else -12.0}
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate(figures))
    monkeypatch.setattr(sizing, "intercept", lambda p: type("T", (), {"iip3_dbm": 5.0}))
    monkeypatch.setattr(sizing, "at_corner", lambda k, corner: None)
    best, seen = sizing.search(("tt", "ss_hot"))
    assert best.knobs.cx_pf == 2.5 and len(seen) == 3


def test_search_with_nothing_that_holds_fails(monkeypatch):
    monkeypatch.setattr(sizing, "grid", lambda: [sizing.knobs(120, 88, 225, 2.0, 1.2)])
    monkeypatch.setattr(sizing, "evaluate",
                        fake_evaluate(lambda k: {**GOOD, "nf_max_db": 4.2}))
    with pytest.raises(ValueError, match="no candidate"):
        sizing.search(("ss_hot",))


# DC POINT ON I-V CURVES
def test_dc_point_hand_value(monkeypatch):
    # I1 flat at 2 mA, I3 flat at 1 mA, R5 500 ohm: outp = 1 mA x 500 ohm = 0.5 V
    monkeypatch.setattr(operating, "bias_cell", lambda bias, corner, vdd:
                        {"vbp": 0.5, "vbn": 0.6, "bias_a": 4e-4})
    monkeypatch.setattr(dv, "iv", lambda m, corner, vgs, vds:
                        [2e-3 if m.kind == "pmos" else 1e-3 for _ in vds])
    p = operating.solve(dv.Mos("pmos", 120, 0.13, 16), dv.Mos("nmos", 60, 0.13, 8), 500.0,
                        1.0, Bias(), "tt")
    assert p.outp == pytest.approx(0.5, abs=1e-9)
    assert (p.i1_a, p.i3_a) == pytest.approx((2e-3, 1e-3))
    assert p.vsg1 == pytest.approx(0.7) and p.idd_a == pytest.approx(4.4e-3)


def test_dc_point_without_a_crossing_fails(monkeypatch):
    monkeypatch.setattr(operating, "bias_cell", lambda bias, corner, vdd:
                        {"vbp": 0.5, "vbn": 0.6, "bias_a": 4e-4})
    monkeypatch.setattr(dv, "iv", lambda m, corner, vgs, vds:
                        [1e-3 if m.kind == "pmos" else 2e-3 for _ in vds])
    with pytest.raises(ValueError, match="no outp"):
        operating.solve(dv.Mos("pmos", 120, 0.13, 16), dv.Mos("nmos", 60, 0.13, 8), 500.0,
                        1.0, Bias(), "tt")


# DESIGN FILES
V7_POINT = Path(__file__).resolve().parent / "cases" / "lna_v7_point.toml"


def test_knobs_from_a_design_file():
    assert sizing.Knobs.from_design(V7_POINT) == sizing.Knobs(120, 60, 500, 1.2, 1.2, 100, 100,
                                                              8, 6)


def test_a_design_file_with_other_fingers_fails(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(V7_POINT.read_text().replace("fingers = 8", "fingers = 16"))
    with pytest.raises(ValueError, match="m3.fingers"):
        sizing.Knobs.from_design(path)


def test_a_corner_without_every_aim_is_not_held():
    k = sizing.knobs(120, 88, 225, 2.5, 1.2)
    partial = {name: value for name, value in GOOD.items() if name != "iip3_dbm"}
    assert sizing.misses(partial) == []
    assert not sizing.Result(k, GOOD, {"tt": partial}).ok
    assert sizing.Result(k, GOOD, {"tt": GOOD}).ok


# AREA FIGURES
def test_area_figures_are_the_committed_lef_sizes():
    # pair_p_w7p5_l0p13_f4_u4_sep.lef: SIZE 26.480 BY 11.820
    assert sizing.lef_area_um2("pair_p_w7p5_l0p13_f4_u4_sep") == pytest.approx(26.48 * 11.82)
    assert sizing.PMOS_UM2_PER_UM == pytest.approx(26.48 * 11.82 / 240)


def test_a_cell_without_a_lef_view_fails():
    with pytest.raises(FileNotFoundError):
        sizing.lef_area_um2("nokit_cell")
