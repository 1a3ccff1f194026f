from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import sympy as sp

from . import derivation as d
from . import devices as dv

K_B = dv.K_B
T0 = 290.0
R_SOURCE = 50.0
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # cornerCAP.lib's cap_carea on a MIM


@lru_cache(maxsize=None)
def _numeric():
    t = d.general_transfers()
    args = d.GENERAL_SYMBOLS
    return {k: sp.lambdify(args, v, "cmath") for k, v in t.items()}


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


def evaluate(p: Point, q: Point, f_hz: float, temp_c: float, gate_noise: bool = True) -> dict:
    """The mid-band derivation's gain and noise factor. p is the outp side (M1, M3, R5,
    C3-R1 onto M1, C1-R3 onto M3), q the outn side. Noise: each device's PSP S_id at f_hz
    (white and flicker), 4kT/R5 for the loads and 4kT Re(Z_g) at each gate,
    Z_g = R || 1/(j w (C + C_gg)), R1-R4 (review O2); F = 1 + sum S_k |H_k|^2 /
    (4 k 290 K R_S |H_s|^2), the noise row's definition."""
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
