"""Predicted effect of the LNA's faults, at every corner, from the hand model.

m3_quarter: M3 alone at a quarter of its width, its gate at the same bias voltage. Its
current falls, so outp's DC level rises until M1's current (at its own gate bias) equals
M3's plus R5's: solved on the devices' I-V curves from ngspice. The small-signal figures then
take M1 and M3 at that DC point. c3_open: C3 left open, so M1's gate gets no signal
(A_x1 = 0) and keeps R1's noise; the DC point is unchanged.
"""
from __future__ import annotations

import numpy as np

from . import devices as dv
from . import model as m
from . import spice

V_STEP = 0.01


def dc_quarter(des: m.Design, corner: str) -> dict:
    """outp's DC level with M3 at a quarter width, and the devices there."""
    c = spice.corner(corner)
    nominal = m.side(des, corner)
    vsg1, vgs3 = nominal.op1.vgs, nominal.op3.vgs
    # a quarter of the width; the finger count is a quarter of the nominal, rounded down, at least 2,
    # so the fingers may be wider or narrower than the nominal device's
    q = dv.Mos("nmos", des.w3_um / 4, des.l3_um, max(2, des.ng3 // 4))
    v = [round(k * V_STEP, 4) for k in range(int(round(c.vdd / V_STEP)) + 1)]
    i1 = dv.iv(des.m1, corner, vsg1, [round(c.vdd - x, 4) for x in v])
    i3 = dv.iv(q, corner, vgs3, v)
    r5 = des.r5_ohm * m.r_factor(corner)
    excess = np.array(i1) - np.array(i3) - np.array(v) / r5     # falls as outp rises
    if not (excess[0] > 0 > excess[-1]):
        raise ValueError(f"m3_quarter at {corner}: no DC solution between 0 V and vdd")
    k = int(np.argmax(excess < 0))
    x0, x1, f0, f1 = v[k - 1], v[k], excess[k - 1], excess[k]
    outp = round(x0 + f0 * (x1 - x0) / (f0 - f1), 4)
    op1 = dv.at_vgs(des.m1, corner, vsg1, round(c.vdd - outp, 4))
    op3 = dv.at_vgs(q, corner, vgs3, outp)
    return {"outp": outp, "op1": op1, "op3": op3, "r5": r5, "nominal": nominal}


def m3_quarter(des: m.Design, corner: str, f_hz: float) -> dict:
    c = spice.corner(corner)
    s = dc_quarter(des, corner)
    n = s["nominal"]
    p = m.Point(s["op1"], s["op3"], n.r5, n.cx, n.rx, n.cy, n.ry)
    r = m.evaluate(p, n, f_hz, c.temp)
    return {"outp": s["outp"], "m1_margin": c.vdd - s["outp"] - s["op1"].vdsat,
            "m3_margin": s["outp"] - s["op3"].vdsat, "m1_id": s["op1"].id,
            "gain_db": r["gain_db"], "nf_db": r["nf_db"]}


def c3_open(des: m.Design, corner: str, f_hz: float) -> dict:
    c = spice.corner(corner)
    n = m.side(des, corner)
    p = m.Point(n.op1, n.op3, n.r5, 0.0, n.rx, n.cy, n.ry)
    r = m.evaluate(p, n, f_hz, c.temp)
    return {"gain_db": r["gain_db"], "nf_db": r["nf_db"]}
