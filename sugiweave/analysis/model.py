from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import sympy as sp

from . import derivation
from . import devices

K_B = devices.K_B
T0 = 290.0
R_SOURCE = 50.0
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # cornerCAP.lib's cap_carea on a MIM


# Lambdify with cmath, because the gate gains are complex in band.
@lru_cache(maxsize=None)
def _numeric():
    transfers = derivation.general_transfers()
    args = derivation.GENERAL_SYMBOLS
    return {name: sp.lambdify(args, expr, "cmath") for name, expr in transfers.items()}


@lru_cache(maxsize=None)
def r_factor(corner: str) -> float:
    return devices.rppd_factor(corner)


def network(c_f: float, r_ohm: float, cg_f: float, f_hz: float) -> tuple[complex, float]:
    """Gain A = j w C R / (1 + j w R (C + C_g)) of a coupling network onto a gate, and
    Re(Z_g) = R / (1 + (w R (C + C_g))^2), the gate noise density over 4kT."""
    w = 2 * math.pi * f_hz
    c_total = c_f + cg_f
    a = 1j * w * c_f * r_ohm / (1 + 1j * w * r_ohm * c_total)
    re_z = r_ohm / (1 + (w * r_ohm * c_total) ** 2)
    return a, re_z


@dataclass(frozen=True)
class Point:
    """One side's devices and networks, as evaluate() takes them."""
    op1: devices.OpPoint
    op3: devices.OpPoint
    r5: float
    cx: float
    rx: float
    cy: float
    ry: float


def evaluate(p: Point, q: Point, f_hz: float, temp_c: float, gate_noise: bool = True) -> dict:
    """Mid-band gain and noise figure, p the outp side (M1, M3, R5, C3-R1, C1-R3) and q the
    outn side. F = 1 + sum S_k |H_k|^2 / (4 k 290 K R_S |H_s|^2), as the noise row defines it."""
    # gate networks
    ax1, zx1 = network(p.cx, p.rx, p.op1.cgg, f_hz)
    ax2, zx2 = network(q.cx, q.rx, q.op1.cgg, f_hz)
    ay3, zy3 = network(p.cy, p.ry, p.op3.cgg, f_hz)
    ay4, zy4 = network(q.cy, q.ry, q.op3.cgg, f_hz)

    # transfers to v(outp, outn)
    args = (R_SOURCE, p.r5, q.r5, p.op1.gm, p.op1.gmb, p.op1.gds, q.op1.gm, q.op1.gmb,
            q.op1.gds, p.op3.gm, p.op3.gds, q.op3.gm, q.op3.gds, ax1, ax2, ay3, ay4)
    transfer = {name: function(*args) for name, function in _numeric().items()}

    # Count R1-R4 as gate noise, 4kT Re(Z_g) at each gate. The paper's (5) leaves them out,
    # though they are far from small.
    kt = K_B * (temp_c + 273.15)
    gate_weight = 1.0 if gate_noise else 0.0
    noise = {
        "i_n1": p.op1.s_id(f_hz), "i_n2": q.op1.s_id(f_hz), "i_n3": p.op3.s_id(f_hz),
        "i_n4": q.op3.s_id(f_hz),
        "i_n5": 4 * kt / p.r5, "i_n6": 4 * kt / q.r5,
        "v_g1": gate_weight * 4 * kt * zx1, "v_g2": gate_weight * 4 * kt * zx2,
        "v_g3": gate_weight * 4 * kt * zy3, "v_g4": gate_weight * 4 * kt * zy4,
    }

    # noise factor
    reference = 4 * K_B * T0 * R_SOURCE * abs(transfer["v_s"]) ** 2
    parts = {name: density * abs(transfer[name]) ** 2 / reference
             for name, density in noise.items()}
    factor = 1 + sum(parts.values())
    return {"gain_db": 20 * math.log10(abs(transfer["gain_rfin"])),
            "nf_db": 10 * math.log10(factor), "parts": parts, "a_x": abs(ax1), "a_y": abs(ay3)}
