import math
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

from sugiweave.analysis import sizing, smallsignal as ss

V7_POINT = Path(__file__).resolve().parent / "cases" / "lna_v7_point.toml"


# THE MID-BAND ANALYSIS'S FAILED CASE
@pytest.fixture(scope="module")
def tt():
    return sizing.at_corner(sizing.Knobs.from_design(V7_POINT), "tt").elements


def test_coupling_gain_at_700mhz(tt):
    assert ss.figures(tt, 700e6)["a_x"] == pytest.approx(0.445, rel=0.05)


def test_input_resistance_at_the_band_low_edge(tt):
    # the review's 47.4 ohm has no stated frequency, so it is held at 170 MHz
    assert ss.figures(tt, 170e6)["r_in_ohm"] == pytest.approx(47.4, rel=0.05)


# HAND CASES
def bare(**values) -> ss.Elements:
    """Every capacitance and conductance zero, the gate resistors all but open."""
    base = {f.name: 0.0 for f in fields(ss.Elements)}
    base.update(r_source=50.0, r_1=1e15, r_2=1e15, r_3=1e15, r_4=1e15, r_5=400.0, r_6=400.0)
    base.update(values)
    return ss.Elements(**base)


def test_common_gate_with_common_source_hand_values():
    # M1 common gate (g1 at AC ground), M3 driven from inn through a huge C1, v(inn) = -v(inp):
    # v(outp) (Y_L + g_ds) = (g_m + g_mb + g_ds + g_m3) v(inp), v(inp) = v(rfin) / 2,
    # i_a = (g_m + g_mb + g_ds) v(inp) - g_ds v(outp)
    gm, gmb, gds, gm3, c_load, f = 0.02, 0.004, 0.002, 0.015, 200e-15, 1e9
    el = bare(g_m1=gm, g_m2=gm, g_mb1=gmb, g_mb2=gmb, g_ds1=gds, g_ds2=gds, g_m3=gm3, g_m4=gm3,
              c_1=1e-6, c_2=1e-6, c_load_p=c_load, c_load_n=c_load, c_pad_p=300e-15,
              c_pad_n=300e-15)
    w = 2 * math.pi * f
    y_load = 1 / 400.0 + 1j * w * c_load
    out = (gm + gmb + gds + gm3) / (y_load + gds)
    y_in = gm + gmb + gds - gds * out
    z_rfin = 2 / (y_in + 1j * w * 300e-15)
    s11 = 20 * math.log10(abs((z_rfin - 50) / (z_rfin + 50)))

    got = ss.figures(el, f)
    assert got["r_in_ohm"] == pytest.approx(1 / y_in.real, rel=1e-6)
    assert got["s11_db"] == pytest.approx(s11, abs=1e-6)
    assert got["gain_db"] == pytest.approx(20 * math.log10(abs(out)), abs=1e-6)
    assert got["a_y"] == pytest.approx(1.0, rel=1e-6)

    a, index = ss.matrix(el, f)
    b = np.zeros(len(a), dtype=complex)
    b[index["emf"]] = 1.0
    x = np.linalg.solve(a, b)
    assert x[index["outp"]] == pytest.approx(ss.solve(el, f)["outp"], rel=1e-9)


def test_gate_divider_hand_value():
    # C3 from inn, R1 and C_gb1 to ground: A_x = j w C3 R1 / (1 + j w R1 (C3 + C_gb1))
    c3, r1, cgb, f = 1.2e-12, 1e5, 0.3e-12, 300e6
    el = bare(g_m1=0.02, g_m2=0.02, c_3=c3, c_4=c3, r_1=r1, r_2=r1, c_gb1=cgb, c_gb2=cgb)
    w = 2 * math.pi * f
    a_x = abs(1j * w * c3 * r1 / (1 + 1j * w * r1 * (c3 + cgb)))
    assert ss.figures(el, f)["a_x"] == pytest.approx(a_x, rel=1e-6)


def test_load_noise_hand_value():
    # matched (2 / g_m = R_S), g_ds = 0, at 290 K: v_od = R5 i_n5 and v_od / v_s =
    # R5 (g_m + g_m3) / 2, so R5 and R6 give F - 1 = 2 (4kT / R5) / (4 k T0 R_S (g_m + g_m3)^2 / 4)
    gm, gm3, r5 = 2 / 50.0, 0.015, 400.0
    el = bare(g_m1=gm, g_m2=gm, g_m3=gm3, g_m4=gm3, c_1=1e-6, c_2=1e-6, r_5=r5, r_6=r5)
    expected = 2 * (4 / r5) / (4 * 50.0 * (gm + gm3) ** 2 / 4)
    parts = ss.nf(el, 700e6, 290.0 - 273.15)["parts"]
    assert parts["r5"] + parts["r6"] == pytest.approx(expected, rel=1e-6)
    assert parts["m1"] == parts["m3"] == 0


# GARBLED INPUT
def test_negative_or_missing_value_fails(tt):
    with pytest.raises(ValueError, match="c_3"):
        tt.replace(c_3=-1e-12)
    values = {f.name: getattr(tt, f.name) for f in fields(ss.Elements)}
    del values["g_m2"]
    with pytest.raises(ValueError, match="g_m2 is missing"):
        ss.Elements(**values)
    with pytest.raises(ValueError, match="r_5"):
        tt.replace(r_5=None)
