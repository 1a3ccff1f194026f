"""The derivation evaluated with device data: gain, input resistance, noise factor, DC point.

Device figures (g_m, g_mb, g_ds, C_gg, S_id) come from single-device ngspice runs at the
design's currents (devices.py); the resistors' corner factor from an rppd run; a MIM's from
the kit's corner sections (cap_wcs 1.1, cap_bcs 0.9 of typical, cornerCAP.lib).
Noise: S_id of each device as ngspice's PSP gives it at the frequency (white plus flicker,
devices.OpPoint.s_id), 4kT/R5 for the loads, and at each gate
4kT Re(Z_g), Z_g = R || 1/(j w (C + C_gg)): the gate-bias resistors R1-R4 (design review O2).
F = 1 + sum S_k |H_k|^2 / (4 k 290 K R_S |H_s|^2), the noise row's definition.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import sympy as sp

from . import derivation as d
from . import devices as dv
from . import spice

K_B = dv.K_B
T0 = 290.0
R_SOURCE = 50.0
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # cornerCAP.lib's cap_carea


@dataclass(frozen=True)
class Design:
    i1_a: float          # M1 (and M2) drain current
    w1_um: float
    l1_um: float
    ng1: int
    i3_a: float          # M3 (and M4) drain current
    w3_um: float
    l3_um: float
    ng3: int
    r5_ohm: float        # R5 = R6
    cx_f: float          # C3 = C4 (M1/M2 gates)
    rx_ohm: float        # R1 = R2
    cy_f: float          # C1 = C2 (M3/M4 gates)
    ry_ohm: float        # R3 = R4

    @property
    def m1(self) -> dv.Mos:
        return dv.Mos("pmos", self.w1_um, self.l1_um, self.ng1)

    @property
    def m3(self) -> dv.Mos:
        return dv.Mos("nmos", self.w3_um, self.l3_um, self.ng3)


@lru_cache(maxsize=None)
def _numeric():
    t = d.general_transfers()
    args = d.GENERAL_SYMBOLS
    return {k: sp.lambdify(args, v, "cmath") for k, v in t.items()}


@lru_cache(maxsize=None)
def _r_in():
    return sp.lambdify((d.g_m1, d.g_mb1, d.g_o1, d.g_m3, d.g_o3, d.R_5, d.A_x, d.A_y),
                       d.r_in())


@lru_cache(maxsize=None)
def bias(m: dv.Mos, corner: str, i_a: float, vds: float) -> dv.OpPoint:
    return dv.bias(m, corner, i_a, round(vds, 4))


@lru_cache(maxsize=None)
def r_factor(corner: str) -> float:
    return dv.rppd_factor(corner)


def network(c_f: float, r_ohm: float, cg_f: float, f_hz: float) -> tuple[complex, float]:
    """Gain of a coupling network onto a gate and the gate noise voltage density (V^2/Hz
    per kelvin over 4k): A = j w C R / (1 + j w R (C + C_g)); Re(Z_g) = R / (1 + (w R Ct)^2)."""
    w = 2 * math.pi * f_hz
    ct = c_f + cg_f
    a = 1j * w * c_f * r_ohm / (1 + 1j * w * r_ohm * ct)
    re_z = r_ohm / (1 + (w * r_ohm * ct) ** 2)
    return a, re_z


@dataclass(frozen=True)
class Point:
    """One side's devices and networks, as evaluate() takes them."""
    op1: dv.OpPoint
    op3: dv.OpPoint
    r5: float
    cx: float
    rx: float
    cy: float
    ry: float


def dc(des: Design, corner: str) -> dict:
    c = spice.corner(corner)
    r5 = des.r5_ohm * r_factor(corner)
    outp = (des.i1_a - des.i3_a) * r5
    return {"vdd": c.vdd, "r5": r5, "outp": outp, "vsd1": c.vdd - outp, "vds3": outp}


def side(des: Design, corner: str) -> Point:
    c = spice.corner(corner)
    v = dc(des, corner)
    op1 = bias(des.m1, corner, des.i1_a, v["vsd1"])
    op3 = bias(des.m3, corner, des.i3_a, v["vds3"])
    k = CAP_FACTOR[c.cap]
    rk = r_factor(corner)
    return Point(op1, op3, v["r5"], des.cx_f * k, des.rx_ohm * rk, des.cy_f * k,
                 des.ry_ohm * rk)


def evaluate(p: Point, q: Point, f_hz: float, temp_c: float, gate_noise: bool = True) -> dict:
    """p: the outp side (M1, M3, R5, C3-R1 onto M1, C1-R3 onto M3); q: the outn side."""
    ax1, zx1 = network(p.cx, p.rx, p.op1.cgg, f_hz)
    ax2, zx2 = network(q.cx, q.rx, q.op1.cgg, f_hz)
    ay3, zy3 = network(p.cy, p.ry, p.op3.cgg, f_hz)
    ay4, zy4 = network(q.cy, q.ry, q.op3.cgg, f_hz)
    args = (R_SOURCE, p.r5, q.r5, p.op1.gm, p.op1.gmb, p.op1.gds, q.op1.gm, q.op1.gmb,
            q.op1.gds, p.op3.gm, p.op3.gds, q.op3.gm, q.op3.gds, ax1, ax2, ay3, ay4)
    h = {k: f(*args) for k, f in _numeric().items()}
    kt = K_B * (temp_c + 273.15)
    g = 1.0 if gate_noise else 0.0
    noise = {
        "i_n1": p.op1.s_id(f_hz), "i_n2": q.op1.s_id(f_hz), "i_n3": p.op3.s_id(f_hz),
        "i_n4": q.op3.s_id(f_hz),
        "i_n5": 4 * kt / p.r5, "i_n6": 4 * kt / q.r5,
        "v_g1": g * 4 * kt * zx1, "v_g2": g * 4 * kt * zx2,
        "v_g3": g * 4 * kt * zy3, "v_g4": g * 4 * kt * zy4,
    }
    ref = 4 * K_B * T0 * R_SOURCE * abs(h["v_s"]) ** 2
    parts = {k: s * abs(h[k]) ** 2 / ref for k, s in noise.items()}
    f = 1 + sum(parts.values())
    return {"gain_db": 20 * math.log10(abs(h["gain_rfin"])), "nf_db": 10 * math.log10(f),
            "parts": parts, "a_x": abs(ax1), "a_y": abs(ay3)}


def r_in(p: Point) -> float:
    """Mid-band input resistance of one side (coupling networks at their mid-band gain)."""
    ax = p.cx / (p.cx + p.op1.cgg)
    ay = p.cy / (p.cy + p.op3.cgg)
    return float(_r_in()(p.op1.gm, p.op1.gmb, p.op1.gds, p.op3.gm, p.op3.gds, p.r5, ax, ay))


def cancellation(p: Point) -> float:
    """A_y g_m3 R_S / 2: 1 where M1's channel noise cancels (the derived form of (6))."""
    ay = p.cy / (p.cy + p.op3.cgg)
    return ay * p.op3.gm * R_SOURCE / 2
