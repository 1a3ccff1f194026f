from __future__ import annotations

import dataclasses

import numpy as np

from . import devices as dv
from . import model
from . import operating
from . import sizing
from . import smallsignal as ss
from . import spice


def quarter(k: sizing.Knobs) -> dv.Mos:
    """M3 as tests/faults/m3_quarter.patch leaves it: one device of a quarter of the fingers."""
    return dv.Mos("nmos", k.w3_um / 4, sizing.L_UM, k.ng3 // 4)


def m3_quarter(k: sizing.Knobs, corner: str) -> dict:
    """M3 alone at a quarter of its width, its gate on the same vbn. Its current falls, so
    outp rises until M1's current equals M3's plus R5's, on the devices' I-V curves; the outp
    side then takes M1 and M3 at that point, the outn side stays as it was."""
    c = spice.corner(corner)
    nominal = sizing.at_corner(k, corner)
    m3q = quarter(k)
    dc = operating.solve(k.m1, m3q, k.r5_ohm, model.r_factor(corner), k.cell.bias, corner)
    op1 = dv.at_vgs(nominal.unit1, corner, dc.vsg1, round(dc.vdd - dc.outp, 4))
    op3 = dv.at_vgs(m3q, corner, dc.vgs3, round(dc.outp, 4))
    el = dataclasses.replace(nominal.elements, **ss.mos_values(op1, nominal.units1, 1),
                             **ss.mos_values(op3, 1, 3))
    band = ss.band(el)
    noise = ss.nf(el, ss.BAND_HZ, c.temp)
    return {"outp_v": dc.outp, "m1_margin_v": dc.vdd - dc.outp - op1.vdsat,
            "m3_margin_v": dc.outp - op3.vdsat, "gain_min_db": band["gain_min_db"],
            "nf_max_db": float(np.max(noise["nf_db"]))}


def c3_open(k: sizing.Knobs, corner: str) -> dict:
    """C3 left open: M1's gate keeps R1 to vbp and its own capacitances to its source, drain
    and body, so it follows inp in part instead of inn."""
    el = sizing.at_corner(k, corner).elements.replace(c_3=0.0)
    band = ss.band(el)
    v = ss.solve(el, sizing.F_MID_HZ)
    return {"gain_min_db": band["gain_min_db"],
            "gain_db": ss.figures(el, sizing.F_MID_HZ)["gain_db"],
            "s11_max_db": band["s11_max_db"], "g1_per_inp": complex(v["g1"] / v["inp"])}
