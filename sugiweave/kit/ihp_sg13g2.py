from __future__ import annotations

from .base import DcLimit, Device, Kit, MimKind, ResistorKind, Rule

_DRM = "SG13G2 Layout Rules"


def _rules(*rows):
    return {name: Rule(name, nm, f"{_DRM} {section}") for name, nm, section in rows}


# SG13G2 Layout Rules Rev. 0.4 (libs.doc/doc/SG13G2_os_layout_rules.pdf in the kit)
RULES = _rules(
    ("NW.c", 310, "5.1 NWell: enclosure of P+Activ"),
    ("NW.e", 240, "5.1 NWell: enclosure of an NWell tie"),
    ("NW.f", 240, "5.1 NWell: space to a substrate tie"),
    ("NW.d", 310, "5.1 NWell: space to external N+Activ"),
    ("NW.a", 620, "5.1 NWell: min width"),
    ("NW.b1", 1800, "5.1 NWell: PWell width between NWell regions of different nets"),
    ("NBL.a", 1000, "5.3 nBuLay: min width"),
    ("Act.a", 150, "5.5 Activ: min width"),
    ("Act.b", 210, "5.5 Activ: min space"),
    ("Gat.a", 130, "5.8 GatPoly: min width"),
    ("Gat.b", 180, "5.8 GatPoly: min space"),
    ("Gat.c", 180, "5.8 GatPoly: end cap over Activ"),
    ("Gat.d", 70, "5.8 GatPoly: space to Activ"),
    ("pSD.b", 310, "5.10 pSD: min space"),
    ("pSD.c", 180, "5.10 pSD: enclosure of P+Activ"),
    ("pSD.c1", 30, "5.10 pSD: enclosure of P+Activ in PWell (substrate tie)"),
    ("pSD.d", 180, "5.10 pSD: space to N+Activ in PWell"),
    ("pSD.d1", 30, "5.10 pSD: space to N+Activ in NWell"),
    ("pSD.i", 300, "5.10 pSD: enclosure of a PFET gate"),
    ("pSD.j", 300, "5.10 pSD: space to an NFET gate"),
    ("Cnt.a", 160, "5.14 Cont: width"),
    ("Cnt.b", 180, "5.14 Cont: min space"),
    ("Cnt.b1", 200, "5.14 Cont: space in an array of more than 4 x 4, in one direction"),
    ("Cnt.c", 70, "5.14 Cont: Activ enclosure"),
    ("Cnt.d", 70, "5.14 Cont: GatPoly enclosure"),
    ("Cnt.e", 140, "5.14 Cont: on GatPoly, space to Activ"),
    ("Cnt.f", 110, "5.14 Cont: on Activ, space to GatPoly"),
    ("Cnt.g2", 90, "5.14 Cont: pSD overlap of Cont on pSD-Activ"),
    ("M1.a", 160, "5.16 Metal1: min width"),
    ("M1.b", 180, "5.16 Metal1: min space"),
    ("M1.c1", 50, "5.16 Metal1: endcap enclosure of Cont"),
    ("M1.e", 220, "5.16 Metal1: space where a line is wider than 0.3 um, run over 1 um"),
    ("M1.f", 600, "5.16 Metal1: space where a line is wider than 10 um, run over 10 um"),
    ("Mn.a", 200, "5.17 Metal(n=2-5): min width"),
    ("Mn.b", 210, "5.17 Metal(n=2-5): min space"),
    ("Mn.e", 240, "5.17 Metal(n=2-5): space where a line is wider than 0.39 um, run over 1 um"),
    ("Mn.f", 600, "5.17 Metal(n=2-5): space where a line is wider than 10 um, run over 10 um"),
    ("V1.a", 190, "5.19 Via1: width"),
    ("V1.b", 220, "5.19 Via1: min space"),
    ("V1.b1", 290, "5.19 Via1: space in an array of more than 3 x 3, in one direction"),
    ("V1.c", 10, "5.19 Via1: Metal1 enclosure"),
    ("V1.c1", 50, "5.19 Via1: Metal1 endcap enclosure"),
    ("EXTB.b", 310, "5.12 EXTBlock: min space"),
    ("EXTB.c", 310, "5.12 EXTBlock: space to pSD"),
    ("Sal.b", 420, "5.13 SalBlock: min space"),
    ("Sal.c", 200, "5.13 SalBlock: extension over GatPoly"),
    ("MIM.a", 1140, "6.11 MIM: min width"),
    ("MIM.b", 600, "6.11 MIM: min space"),
    ("MIM.c", 600, "6.11 MIM: Metal5 enclosure"),
    ("TV1.b", 420, "5.21 TopVia1: min space"),
    ("TM1.a", 1640, "5.22 TopMetal1: min width"),
    ("TM1.b", 1640, "5.22 TopMetal1: min space"),
    ("Mn.c", 5, "5.17 Metal(n): enclosure of Via(n-1)"),
    ("Mn.c1", 50, "5.17 Metal(n): endcap enclosure of Via(n-1)"),
    ("Vn.a", 190, "5.20 Via(n=2-4): width"),
    ("Vn.b", 220, "5.20 Via(n=2-4): min space"),
    ("Vn.b1", 290, "5.20 Via(n=2-4): space in an array of more than 3 x 3, in one direction"),
    ("Vn.c", 5, "5.20 Via(n): Metal(n) enclosure"),
    ("Vn.c1", 50, "5.20 Via(n): Metal(n) endcap enclosure"),
)

# generator names to layer-map names
LAYER_NAMES = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "pSD": "pSD.drawing", "nSD": "nSD.drawing", "NWell": "NWell.drawing",
    "nBuLay": "nBuLay.drawing",
    "M1": "Metal1.drawing", "M2": "Metal2.drawing", "M3": "Metal3.drawing",
    "M4": "Metal4.drawing", "M5": "Metal5.drawing",
    "M1.text": "Metal1.text", "M2.text": "Metal2.text", "M3.text": "Metal3.text",
    "M4.text": "Metal4.text", "M5.text": "Metal5.text",
    "V1": "Via1.drawing", "V2": "Via2.drawing", "V3": "Via3.drawing", "V4": "Via4.drawing",
    "boundary": "prBoundary.boundary",
    "PolyRes": "PolyRes.drawing",
    "M1.pin": "Metal1.pin", "M2.pin": "Metal2.pin", "M3.pin": "Metal3.pin",
    "TM1": "TopMetal1.drawing", "TM1.text": "TopMetal1.text", "TV1": "TopVia1.drawing",
    "MIM": "MIM.drawing", "Vmim": "Vmim.drawing",
    "EXTBlock": "EXTBlock.drawing", "SalBlock": "SalBlock.drawing",
}

# Each layer keeps half of its space rule from the cell's boundary, so two cells abutted on
# any side keep the whole rule. A layer holding a line wider than 10 um keeps the wide-line
# space less the narrow half, which also clears a narrow line of the neighbour.
EDGE_RULES = {
    "NWell": ("NW.b1", None), "Activ": ("Act.b", None), "pSD": ("pSD.b", None),
    "EXTBlock": ("EXTB.b", None), "SalBlock": ("Sal.b", None), "GatPoly": ("Gat.b", None),
    "Cont": ("Cnt.b", None), "M1": ("M1.e", "M1.f"), "M2": ("Mn.e", "Mn.f"),
    "M3": ("Mn.e", "Mn.f"), "M4": ("Mn.e", "Mn.f"), "M5": ("Mn.e", "Mn.f"),
    "V1": ("V1.b", None), "V2": ("Vn.b", None), "V3": ("Vn.b", None), "V4": ("Vn.b", None),
    "TV1": ("TV1.b", None), "TM1": ("TM1.b", None), "MIM": ("MIM.b", None),
}

# Space of Metal1 to Metal5 beside a line wider than a width over a run longer than a length.
# The kit's DRC deck (drc_values) holds the same figures.
WIDE_SPACE = {
    "M1": ("M1.b", ("M1.e", 300, 1000), ("M1.f", 10000, 10000)),
    **{metal: ("Mn.b", ("Mn.e", 390, 1000), ("Mn.f", 10000, 10000))
       for metal in ("M2", "M3", "M4", "M5")},
}
DRC_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

LEF_NAMES = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
             "TM1": "TopMetal1"}

DEVICES = {
    # sg13g2_tech.json minW, minL, maxW
    "nmos": Device("nmos", "sg13_lv_nmos", "nmos", 150, 130, 10000),
    "pmos": Device("pmos", "sg13_lv_pmos", "pmos", 150, 130, 10000),
}

RESISTORS = {
    # Rspec, Rzspec and the width bias come from the PCell CDF and from
    # libs.tech/ngspice/models/resistors_mod.lib (weff = w + 0.006u for rppd, + 0.01u for
    # rsil). The r3_cmc model's xw adds the same bias once more.
    "rppd": ResistorKind("rppd", "rppd", "rppd", 260.0, 35e-6, 6, 500, 500),
    "rsil": ResistorKind("rsil", "rsil", "rsil", 7.0, 4.5e-6, 10, 500, 500),
}

# capacitors_mod.lib cmim_core (typical), MIM.a, MIM.g
MIM = MimKind("cap_cmim", "cmim", 1.5e-15, 40e-18, 1140, 5625.0)

# DCCURRENTDENSITY AVERAGE of the technology LEF, in mA/um for metals and mA a cut for vias
DC_SOURCE = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DC_LIMITS = {
    short: DcLimit(short, ma, short.startswith(("V", "TV")))
    for short, ma in (("M1", 1.0), ("M2", 2.0), ("M3", 2.0), ("M4", 2.0), ("M5", 2.0),
                      ("V1", 0.4), ("V2", 0.4), ("V3", 0.4), ("V4", 0.4), ("TV1", 1.4),
                      ("TM1", 15.0))
}

KIT = Kit(
    name="ihp-sg13g2",
    tech_name="sg13g2",
    pcell_library="SG13_dev",
    pdk_subdir="ihp-sg13g2",
    layer_map="libs.tech/klayout/tech/sg13g2.lyp",
    grid_nm=5,                 # Layout Rules 3.1
    finger_grid_nm=10,         # fingers under 0.3 um off the 10 nm grid lose their contacts
    finger_grid_below_nm=300,  # PCell behaviour, no rule
    rules=RULES,
    devices=DEVICES,
    layer_names=LAYER_NAMES,
    lef_names=LEF_NAMES,
    edge_rules=EDGE_RULES,
    resistors=RESISTORS,
    mim=MIM,
    dc_limits=DC_LIMITS,
    dc_source=DC_SOURCE,
    wide_space=WIDE_SPACE,
    drc_values=DRC_VALUES,
)
