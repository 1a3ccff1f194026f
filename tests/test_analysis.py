"""The derivation against hand-derived limits, the noise model on hand cases, and the
single-device check's comparison code."""
import math

import pytest
import sympy as sp

from sugiweave.analysis import check, derivation as d, devices as dv, model, spice


def test_gain_and_cancellation_in_the_simple_limit():
    # g_o = 0, g_mb = 0: v(outp,outn)/v(rfin) = R5 G_m with G_m = (1 + A_x) g_m1 + A_y g_m3
    g = d.gain_rfin().subs({d.g_o1: 0, d.g_o3: 0, d.g_mb1: 0})
    assert sp.simplify(g - d.R_5 * ((1 + d.A_x) * d.g_m1 + d.A_y * d.g_m3)) == 0
    # the noise of M1 cancels at A_y g_m3 = 2 / R_S (hand: v_od = R5 (2 v_s / R_S
    # + v_r (A_y g_m3 - 2 / R_S)) once the source equation fixes i_1 - i_2)
    assert sp.simplify(d.cancellation_gm3() - 2 / (d.A_y * d.R_S)) == 0


def test_paper_3_and_4_against_the_derivation():
    rin = sp.simplify(d.r_in().subs({d.A_y: 0, d.g_mb1: 0}))
    assert sp.simplify(rin - d.paper(load=d.R_5)["r_in"]) == 0      # R5 where (3) prints R_S
    assert sp.simplify(rin - d.paper()["r_in"]) != 0                 # as printed it differs
    ratio = sp.simplify(d.paper(load=d.R_5)["gain"] / d.gain_emf().subs(d.g_mb1, 0))
    assert ratio == 2


def test_network_hand_values():
    # at w R (C + Cg) = 1 the gate gain is |A| = C / (C + Cg) / sqrt(2) and Re Z = R / 2
    c, cg, r = 1e-12, 1e-12, 1e5
    f = 1 / (2 * math.pi * r * (c + cg))
    a, re_z = model.network(c, r, cg, f)
    assert abs(a) == pytest.approx(0.5 / math.sqrt(2), rel=1e-9)
    assert re_z == pytest.approx(r / 2, rel=1e-9)
    a0, z0 = model.network(0.0, r, cg, f)          # an open coupling capacitor
    assert a0 == 0 and z0 == pytest.approx(r / (1 + 0.25), rel=1e-9)


def op(gm, gds, sid, sfl=0.0, cgg=0.0):
    return dv.OpPoint("tt", 27.0, 0.6, 1e-3, gm, 0.0, gds, cgg, 0.0, sid, sfl, 0.4, 0.1)


def test_noise_of_m1_cancels_at_the_derived_condition():
    # ideal networks (A_x = A_y = 1 when the coupling caps dwarf the gate: cgg = 0, huge R)
    gm3 = 2 / model.R_SOURCE                       # A_y g_m3 = 2 / R_S
    p = model.Point(op(0.02, 0.0, 1e-21), op(gm3, 0.0, 0.0), 500.0, 1e-9, 1e12, 1e-9, 1e12)
    r = model.evaluate(p, p, 700e6, 27.0)
    assert r["parts"]["i_n1"] < 1e-12 and r["parts"]["i_n2"] < 1e-12
    # off the condition M1's noise shows: at half g_m3 it is there
    q = model.Point(op(0.02, 0.0, 1e-21), op(gm3 / 2, 0.0, 0.0), 500.0, 1e-9, 1e12, 1e-9, 1e12)
    assert model.evaluate(q, q, 700e6, 27.0)["parts"]["i_n1"] > 1e-3


def test_load_noise_hand_value():
    # only R5, R6 noisy; at cancellation v_od = 2 R5 v_s / R_S (g_o = 0), so
    # F - 1 = 2 (4kT/R5) R5^2 / (4 k T0 R_S (2 R5 / R_S)^2) = (T / T0) R_S / (2 R5)
    gm3 = 2 / model.R_SOURCE
    p = model.Point(op(0.02, 0.0, 0.0), op(gm3, 0.0, 0.0), 500.0, 1e-9, 1e12, 1e-9, 1e12)
    r = model.evaluate(p, p, 700e6, 16.85, gate_noise=False)       # T = 290 K
    assert 10 ** (r["nf_db"] / 10) - 1 == pytest.approx(50 / (2 * 500), rel=1e-6)


def test_flicker_term():
    o = op(0.02, 0.0, 1e-21, sfl=1e-13)
    assert o.s_id(1e8) == pytest.approx(1e-21 + 1e-21)
    assert o.gamma_at(1e8) == pytest.approx(2 * o.gamma)


@pytest.mark.parametrize("figure", ["gm", "gds", "gamma"])
def test_check_tolerance_edges(figure):
    tol = check.TOL[figure]
    ref = 0.02
    assert check.compare("M1", figure, ref * (1 + 0.99 * tol), ref).ok
    assert check.compare("M1", figure, ref * (1 - 0.99 * tol), ref).ok
    assert not check.compare("M1", figure, ref * (1 + 1.01 * tol), ref).ok
    assert not check.compare("M1", figure, ref * (1 - 1.01 * tol), ref).ok
    assert not check.compare("M1", figure, 2 * ref, ref).ok            # a factor of 2
    assert not check.compare("M1", figure, ref / 2, ref).ok
    assert not check.compare("M1", figure, -ref, ref).ok               # a swapped sign
    assert not check.compare("M1", figure, ref, 0.0).ok                # no reference


def test_unreadable_ngspice_output_fails():
    with pytest.raises(spice.SpiceError, match="no value for gm"):
        spice.parse("vgs = 0.6\nid = 1e-3\n", ("vgs", "id", "gm"))
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse("gm = 0.0x2\n", ("gm",))
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse("gm = nan\n", ("gm",))
    with pytest.raises(spice.SpiceError, match="Error"):
        spice.parse("Error: no such vector gm\ngm = 1\n", ("gm",))
    assert spice.parse("gm = 2.5e-2\n", ("gm",)) == {"gm": 0.025}


def test_missing_or_garbled_design_point_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.toml")]) == 1
    assert "cannot read the design point" in capsys.readouterr().out
    bad = tmp_path / "bad.toml"
    bad.write_text("[m1]\nw = 120\n")
    assert check.main([str(bad)]) == 1
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[m1\nw = '120u'")
    assert check.main([str(garbled)]) == 1


def test_unknown_corner():
    with pytest.raises(ValueError, match="^corner:"):
        spice.corner("lukewarm")
