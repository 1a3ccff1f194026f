from __future__ import annotations

import dataclasses

from . import devices
from . import model
from . import operating
from . import sizing
from . import smallsignal
from . import spice


def quarter(design: sizing.Knobs) -> devices.Mos:
    """M3 as tests/faults/m3_quarter.patch leaves it: one device of a quarter of the fingers."""
    return devices.Mos("nmos", design.w3_um / 4, sizing.L_UM, design.ng3 // 4)


def m3_quarter(design: sizing.Knobs, corner: str) -> dict:
    """M3 alone at a quarter of its width, its gate on the same vbn. Its current falls, so
    outp rises until M1's current equals M3's plus R5's; the outn side stays as it was."""
    conditions = spice.corner(corner)
    nominal = sizing.at_corner(design, corner)
    narrow_m3 = quarter(design)

    # new DC point
    dc = operating.solve(design.m1, narrow_m3, design.r5_ohm, model.r_factor(corner),
                         design.cell.bias, corner)
    op1 = devices.at_vgs(nominal.unit1, corner, dc.vsg1, round(dc.vdd - dc.outp, 4))
    op3 = devices.at_vgs(narrow_m3, corner, dc.vgs3, round(dc.outp, 4))

    # outp side at that point
    elements = dataclasses.replace(nominal.elements,
                                   **smallsignal.mos_values(op1, nominal.units1, 1),
                                   **smallsignal.mos_values(op3, 1, 3))
    band = smallsignal.band(elements)
    return {"outp_v": dc.outp, "m1_margin_v": dc.vdd - dc.outp - op1.vdsat,
            "m3_margin_v": dc.outp - op3.vdsat, "gain_min_db": band["gain_min_db"],
            "nf_max_db": smallsignal.nf_band(elements, conditions.temp)["nf_max_db"]}


def c3_open(design: sizing.Knobs, corner: str) -> dict:
    """C3 left open: M1's gate keeps R1 to vbp and its own capacitances to its source, drain
    and body, so it follows inp in part instead of inn."""
    elements = sizing.at_corner(design, corner).elements.replace(c_3=0.0)
    band = smallsignal.band(elements)
    voltages = smallsignal.solve(elements, sizing.F_MID_HZ)
    return {"gain_min_db": band["gain_min_db"],
            "gain_db": smallsignal.figures(elements, sizing.F_MID_HZ)["gain_db"],
            "s11_max_db": band["s11_max_db"],
            "g1_per_inp": complex(voltages["g1"] / voltages["inp"])}
