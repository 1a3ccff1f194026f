from __future__ import annotations

import dataclasses
import itertools
import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import devices as dv
from . import model
from . import operating
from . import smallsignal as ss
from . import spice
from . import taylor
from . import volterra
from ..cells.lna import Lna, split_fingers
from ..units import Length

L_UM = 0.13
FINGER_NM = (5000, 8000, 500)   # finger widths allowed: 5 to 8 um on a 0.5 um grid
R_REF = "3.9k"
REPLICA = 16            # bias replicas at 1/16 of M1's and M3's width and current
F1_HZ, F2_HZ = 708e6, 720e6
F_MID_HZ, F_TOP_HZ = 700e6, 1.7e9
IDD_VDD = 1.2           # the idd row's supply

# AIMS
# Each is applied to the analysis's figure at every corner, a margin inside the row.
AIMS = {"s11_max_db": ("max", -11.0), "gain_min_db": ("min", 17.0), "iip3_dbm": ("min", 3.0),
        "nf_max_db": ("max", 4.0), "idd_ma": ("max", 7.6), "m1_margin_v": ("min", 0.15),
        "m3_margin_v": ("min", 0.15)}

# AREA FIGURES
# reports/prims.md: MIM 779 um2/pF (mim_1p2p_u4_r2), rppd 3.6 um2/kohm (50 kohm array),
# pmos pair 274.24 um2 for 2 x 120 um, nmos pair 80.64 um2 for 2 x 16 um (its ring weighs
# more in so small a cell, so this overstates the larger pairs)
MIM_UM2_PER_PF = 779.0
RPPD_UM2_PER_KOHM = 3.6
PMOS_UM2_PER_UM = 274.24 / 240
NMOS_UM2_PER_UM = 80.64 / 32

# SEARCH GRID
W1_UM = 120
W3_UM = (88, 96, 120)
R5_OHM = (225, 250)
SOURCE_RATIO = 4                # I3 = 16 x ratio x Ib, about 1.7 mA
SINK_RATIO = 8                  # I1 about 3.4 mA, the most the supply budget allows
CX_PF = (2.0, 2.5, 3.0)
CY_PF = (0.8, 1.0, 1.2)
RC2_MIN = 9e-20                 # R C^2 of each gate network, over review O2's 7e-20 ohm F^2
GATE_STEP_KOHM = 25


@dataclass(frozen=True)
class Knobs:
    w1_um: float
    w3_um: float
    r5_ohm: float
    cx_pf: float
    cy_pf: float
    rx_kohm: float
    ry_kohm: float
    sink_ratio: int
    source_ratio: int

    @property
    def ng1(self) -> int:
        return fingers(self.w1_um)

    @property
    def ng3(self) -> int:
        return fingers(self.w3_um)

    @property
    def m1(self) -> dv.Mos:
        return dv.Mos("pmos", self.w1_um, L_UM, self.ng1)

    @property
    def m3(self) -> dv.Mos:
        return dv.Mos("nmos", self.w3_um, L_UM, self.ng3)

    def tables(self) -> dict:
        """design/lna.toml's sizing tables, as Lna.from_mapping reads them."""
        return {
            "m1": {"w": f"{self.w1_um:g}u", "l": f"{L_UM:g}u", "fingers": self.ng1},
            "m3": {"w": f"{self.w3_um:g}u", "l": f"{L_UM:g}u", "fingers": self.ng3},
            "loads": {"r5_ohm": self.r5_ohm},
            "gates": {"cx_pf": self.cx_pf, "rx_kohm": self.rx_kohm, "cy_pf": self.cy_pf,
                      "ry_kohm": self.ry_kohm},
            "bias": {"pmos_replica_w": f"{self.w1_um / REPLICA:g}u",
                     "nmos_replica_w": f"{self.w3_um / REPLICA:g}u",
                     "sink_ratio": self.sink_ratio, "source_ratio": self.source_ratio,
                     "r_ref": R_REF},
        }

    @classmethod
    def from_design(cls, path: Path) -> "Knobs":
        """The knobs of a design point file; its finger counts must be the ones fingers()
        gives."""
        d = tomllib.loads(Path(path).read_text())
        w1, w3 = (Length.parse(d[key]["w"], f"{key}.w").nm / 1e3 for key in ("m1", "m3"))
        k = cls(w1, w3, float(d["loads"]["r5_ohm"]), float(d["gates"]["cx_pf"]),
                float(d["gates"]["cy_pf"]), float(d["gates"]["rx_kohm"]),
                float(d["gates"]["ry_kohm"]), d["bias"]["sink_ratio"], d["bias"]["source_ratio"])
        for key, n in (("m1", k.ng1), ("m3", k.ng3)):
            if d[key]["fingers"] != n:
                raise ValueError(f"{key}.fingers: {d[key]['fingers']}, where the sizing draws {n}")
        return k

    @property
    def cell(self) -> Lna:
        return Lna.from_mapping(self.tables())

    @property
    def area_um2(self) -> float:
        """Coupling capacitors, gate resistors and both pairs by the prims' area figures. The
        loads and the bias cell are left out, being alike in every candidate."""
        caps = 2 * (self.cx_pf + self.cy_pf) * MIM_UM2_PER_PF
        res = 2 * (self.rx_kohm + self.ry_kohm) * RPPD_UM2_PER_KOHM
        pairs = 2 * self.w1_um * PMOS_UM2_PER_UM + 2 * self.w3_um * NMOS_UM2_PER_UM
        return caps + res + pairs


def fingers(w_um: float) -> int:
    """8 or 16 fingers of 5 to 8 um: four units a side of an even number of fingers, as the
    op bench reads them."""
    w_nm = round(w_um * 1000)
    low, high, step = FINGER_NM
    for n in (8, 16):
        if w_nm % n == 0 and low <= w_nm // n <= high and (w_nm // n) % step == 0:
            return n
    raise ValueError(f"fingers: {w_um:g} um is not 8 or 16 fingers of 5 to 8 um on a "
                     f"0.5 um grid")


def unit(m: dv.Mos) -> tuple[int, dv.Mos]:
    """(units, one unit) as the pair cell draws a side."""
    units, per_unit = split_fingers(m.ng, "fingers")
    return units, dv.Mos(m.kind, m.w_um / units, m.l_um, per_unit)


# ONE CORNER
@dataclass(frozen=True)
class Corner:
    knobs: Knobs
    corner: str
    dc: operating.DcPoint
    elements: ss.Elements
    units1: int
    unit1: dv.Mos
    op1: dv.OpPoint
    units3: int
    unit3: dv.Mos
    op3: dv.OpPoint


@lru_cache(maxsize=None)
def at_corner(k: Knobs, corner: str) -> Corner:
    """The DC point from the bias cell, then both devices at it and the small-signal
    elements."""
    dc = operating.solve(k.m1, k.m3, k.r5_ohm, model.r_factor(corner), k.cell.bias, corner)
    n1, u1 = unit(k.m1)
    n3, u3 = unit(k.m3)
    op1 = dv.at_vgs(u1, corner, dc.vsg1, round(dc.vdd - dc.outp, 4))
    op3 = dv.at_vgs(u3, corner, dc.vgs3, round(dc.outp, 4))
    el = ss.assemble(op1, n1, op3, n3, k.r5_ohm, k.cx_pf * 1e-12, k.rx_kohm * 1e3,
                     k.cy_pf * 1e-12, k.ry_kohm * 1e3, corner)
    return Corner(k, corner, dc, el, n1, u1, op1, n3, u3, op3)


def small_signal(p: Corner) -> dict:
    """Band figures, the figures at 700 MHz and S11 at the band's top, NF over the band, the
    saturation margins from the devices' own Vdsat."""
    c = spice.corner(p.corner)
    band = ss.band(p.elements)
    mid = ss.figures(p.elements, F_MID_HZ)
    top = ss.figures(p.elements, F_TOP_HZ)
    noise = ss.nf(p.elements, ss.BAND_HZ, c.temp)
    return {
        "gain_min_db": band["gain_min_db"], "gain_min_hz": band["gain_min_hz"],
        "s11_max_db": band["s11_max_db"], "s11_max_hz": band["s11_max_hz"],
        "nf_max_db": float(np.max(noise["nf_db"])),
        "nf_max_hz": float(ss.BAND_HZ[int(np.argmax(noise["nf_db"]))]),
        "gain_db": mid["gain_db"], "r_in_ohm": mid["r_in_ohm"], "a_x": mid["a_x"],
        "a_y": mid["a_y"], "s11_1700mhz_db": top["s11_db"],
        "m1_margin_v": p.dc.vdd - p.dc.outp - p.op1.vdsat,
        "m3_margin_v": p.dc.outp - p.op3.vdsat,
        "i1_ma": p.dc.i1_a * 1e3, "i3_ma": p.dc.i3_a * 1e3, "outp_v": p.dc.outp,
        "r5_ohm": p.dc.r5_ohm, "vsg1_v": p.dc.vsg1, "vgs3_v": p.dc.vgs3,
    }


class LnaNetwork:
    """smallsignal's MNA in the form volterra.two_tone takes."""

    def __init__(self, el: ss.Elements):
        self.el = el
        self.matrices = {}
        self.index = ss.matrix(el, F_MID_HZ)[1]

    def solve(self, f_hz: float, rhs):
        if f_hz not in self.matrices:
            self.matrices[f_hz] = ss.matrix(self.el, f_hz)[0]
        return np.linalg.solve(self.matrices[f_hz], np.asarray(rhs, complex))

    def rhs_current(self, node_a: str, node_b: str, amps: complex):
        rhs = np.zeros(len(self.index), complex)
        for node, value in ((node_a, -amps), (node_b, amps)):
            if node != "0":
                rhs[self.row(node)] += value
        return rhs

    def rhs_source(self, amplitude: complex):
        return ss.compiled().rhs * amplitude

    def voltage(self, x, node: str) -> complex:
        return 0j if node == "0" else complex(x[self.row(node)])

    def row(self, node: str) -> int:
        if node not in ss.NODES:
            raise ValueError(f"network: no node {node!r}")
        return self.index[node]


def scaled(t: taylor.Taylor, units: int) -> dict:
    return {name: units * value for name, value in t.as_dict().items()}


@lru_cache(maxsize=None)
def coefficients(p: Corner) -> tuple[dict, dict]:
    """M1's and M3's Taylor coefficients at the DC point, one unit's times the units."""
    t1 = taylor.coefficients(p.unit1, p.corner, p.dc.i1_a / p.units1,
                             round(p.dc.vdd - p.dc.outp, 4))
    t3 = taylor.coefficients(p.unit3, p.corner, p.dc.i3_a / p.units3, round(p.dc.outp, 4))
    return scaled(t1, p.units1), scaled(t3, p.units3)


def intercept(p: Corner) -> volterra.TwoTone:
    """Two-tone IM3 on paper: each device's Taylor coefficients at the DC point on the
    small-signal network, tones at 708 and 720 MHz, -30 dBm a tone."""
    c1, c3 = coefficients(p)
    parts = [volterra.Device("M1", "outp", "g1", "inp", "0", "pmos", c1),
             volterra.Device("M2", "outn", "g2", "inn", "0", "pmos", c1),
             volterra.Device("M3", "outp", "g3", "0", "0", "nmos", c3),
             volterra.Device("M4", "outn", "g4", "0", "0", "nmos", c3)]
    return volterra.two_tone(LnaNetwork(p.elements), parts, ("outp", "outn"), F1_HZ, F2_HZ)


def idd_ma(k: Knobs, corner: str) -> float:
    """The idd row's figure: the whole supply current at 1.2 V at the corner's process and
    temperature."""
    if spice.corner(corner).vdd == IDD_VDD:
        return at_corner(k, corner).dc.idd_a * 1e3
    dc = operating.solve(k.m1, k.m3, k.r5_ohm, model.r_factor(corner), k.cell.bias, corner,
                         vdd=IDD_VDD)
    return dc.idd_a * 1e3


def evaluate(k: Knobs, corner: str, iip3: bool = True) -> dict:
    p = at_corner(k, corner)
    out = small_signal(p)
    out["idd_ma"] = idd_ma(k, corner)
    if iip3:
        out["iip3_dbm"] = intercept(p).iip3_dbm
    return out


def misses(figures: dict) -> list[str]:
    """The aims a corner's figures miss (figures not evaluated are not judged)."""
    out = []
    for name, (sense, bound) in AIMS.items():
        if name not in figures:
            continue
        value = figures[name]
        if not math.isfinite(value) or (value > bound if sense == "max" else value < bound):
            out.append(name)
    return out


# SEARCH
def gate_kohm(c_pf: float) -> int:
    """The smallest gate resistor, on 25 kohm steps and at least 100 kohm, with R C^2 over
    RC2_MIN."""
    r = max(100, GATE_STEP_KOHM * math.ceil(RC2_MIN / (c_pf * 1e-12) ** 2 / 1e3 / GATE_STEP_KOHM))
    return int(r)


def knobs(w1_um, w3_um, r5_ohm, cx_pf, cy_pf, source_ratio=SOURCE_RATIO) -> Knobs:
    return Knobs(w1_um, w3_um, r5_ohm, cx_pf, cy_pf, gate_kohm(cx_pf), gate_kohm(cy_pf),
                 SINK_RATIO, source_ratio)


def grid() -> list[Knobs]:
    return [knobs(W1_UM, w3, r5, cx, cy)
            for w3, r5, cx, cy in itertools.product(W3_UM, R5_OHM, CX_PF, CY_PF)]


@dataclass(frozen=True)
class Result:
    knobs: Knobs
    ss_hot: dict            # every figure at ss_hot, the corner that binds
    corners: dict | None    # every corner's figures, for the chosen point and those tried

    @property
    def ok(self) -> bool:
        if self.corners is None:
            return False
        return all(set(AIMS) <= set(f) and not misses(f) for f in self.corners.values())


def search(corners: tuple[str, ...]) -> tuple[Result, list[Result]]:
    """Every candidate at ss_hot, small-signal figures first and the intercept only where
    those meet their aims; then, smallest area first, the candidates that meet every aim at
    ss_hot are taken to every corner until one holds there too."""
    seen = []
    for k in grid():
        f = evaluate(k, "ss_hot", iip3=False)
        if not misses(f):
            f["iip3_dbm"] = intercept(at_corner(k, "ss_hot")).iip3_dbm
        seen.append(Result(k, f, None))
    for i, r in sorted(enumerate(seen), key=lambda x: x[1].knobs.area_um2):
        if "iip3_dbm" not in r.ss_hot or misses(r.ss_hot):
            continue
        full = {cn: (r.ss_hot if cn == "ss_hot" else evaluate(r.knobs, cn)) for cn in corners}
        seen[i] = dataclasses.replace(r, corners=full)
        if seen[i].ok:
            return seen[i], seen
    raise ValueError("sizing: no candidate meets every aim at every corner")
