from __future__ import annotations

import dataclasses
import itertools
import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import devices
from . import model
from . import operating
from . import smallsignal
from . import spice
from . import taylor
from . import volterra
from ..cells.lna import Lna, split_fingers
from ..checks import lef_size
from ..units import Length

L_UM = 0.13
FINGER_NM = (5000, 8000, 500)   # 5-8 um, 0.5 um grid
R_REF = "3.9k"
REPLICA = 16            # replicas at 1/16 size
F1_HZ, F2_HZ = 708e6, 720e6
F_MID_HZ, F_TOP_HZ = 700e6, 1.7e9
IDD_VDD = 1.2           # the idd row's supply

# DESIGN AIMS
AIMS = {"s11_max_db": ("max", -11.0), "gain_min_db": ("min", 17.0), "iip3_dbm": ("min", 3.0),
        "nf_max_db": ("max", 4.0), "idd_ma": ("max", 7.6), "m1_margin_v": ("min", 0.15),
        "m3_margin_v": ("min", 0.15)}

# AREA FIGURES
LEF = Path(__file__).resolve().parents[2] / "lef"


def lef_area_um2(name: str) -> float:
    """A catalog cell's area, the SIZE of its committed LEF view (lef/, make update-lef)."""
    w_nm, h_nm = lef_size.lef_size_nm((LEF / f"{name}.lef").read_text(), name)
    return w_nm * h_nm / 1e6


MIM_UM2_PER_PF = lef_area_um2("mim_1p2p_u4_r2") / 1.2
RPPD_UM2_PER_KOHM = lef_area_um2("res_rppd_50k_w0p5_s8_p1") / 50
PMOS_UM2_PER_UM = lef_area_um2("pair_p_w7p5_l0p13_f4_u4_sep") / 240     # 2 x 120 um
NMOS_UM2_PER_UM = lef_area_um2("pair_n_w5p5_l0p13_f4_u4_sh") / 176      # 2 x 88 um

# SEARCH GRID
W1_UM = 120
W3_UM = (88, 96, 120)
R5_OHM = (225, 250)
SOURCE_RATIO = 4                # 16 x 4 x Ib (1.7 mA) at the replica's VDS, I3 1.46 mA at tt
SINK_RATIO = 8                  # I1 about 3.4 mA, the most the supply budget allows
CX_PF = (2.0, 2.5, 3.0)
CY_PF = (0.8, 1.0, 1.2)
GATE_STEP_KOHM = 25

# Every gate network needs R C^2 of at least 7e-20 ohm F^2, because R1-R4 add noise at the
# gates. The sizing asks a margin more.
RC2_MIN = 9e-20

# After the supply ramp M1's gate settles through R1 on C3. The start-up bench reads about
# 0.02 us + 4.9 R1 C3 at ss_cold_lo (0.33, 0.63 and 1.25 us at 62.5, 125 and 250 ns), so
# 125 ns keeps both start-up rows near 0.63 us against their 1 us. R3 C1 takes the same bound.
GATE_TAU_MAX_NS = 125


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
    def m1(self) -> devices.Mos:
        return devices.Mos("pmos", self.w1_um, L_UM, self.ng1)

    @property
    def m3(self) -> devices.Mos:
        return devices.Mos("nmos", self.w3_um, L_UM, self.ng3)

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
        """The knobs of a design point file, whose finger counts must be the ones fingers()
        gives."""
        table = tomllib.loads(Path(path).read_text())
        w1, w3 = (Length.parse(table[key]["w"], f"{key}.w").nm / 1e3 for key in ("m1", "m3"))
        result = cls(w1, w3, float(table["loads"]["r5_ohm"]), float(table["gates"]["cx_pf"]),
                     float(table["gates"]["cy_pf"]), float(table["gates"]["rx_kohm"]),
                     float(table["gates"]["ry_kohm"]), table["bias"]["sink_ratio"],
                     table["bias"]["source_ratio"])
        for key, n in (("m1", result.ng1), ("m3", result.ng3)):
            if table[key]["fingers"] != n:
                raise ValueError(f"{key}.fingers: {table[key]['fingers']}, where the sizing "
                                 f"draws {n}")
        return result

    @property
    def cell(self) -> Lna:
        return Lna.from_mapping(self.tables())

    @property
    def area_um2(self) -> float:
        """Coupling capacitors, gate resistors and both pairs by the LEF areas of the catalog
        cells. The loads and the bias cell are left out, because they are alike in
        every candidate. The nmos figure comes from the 2 x 88 um pair, so it overstates a
        wider pair a little, whose ring weighs less."""
        caps = 2 * (self.cx_pf + self.cy_pf) * MIM_UM2_PER_PF
        res = 2 * (self.rx_kohm + self.ry_kohm) * RPPD_UM2_PER_KOHM
        pairs = 2 * self.w1_um * PMOS_UM2_PER_UM + 2 * self.w3_um * NMOS_UM2_PER_UM
        return caps + res + pairs


def fingers(w_um: float) -> int:
    """8 or 16 fingers of 5 to 8 um, so that a side is four units of an even number of
    fingers, as the op bench reads them."""
    w_nm = round(w_um * 1000)
    low, high, step = FINGER_NM
    for n in (8, 16):
        if w_nm % n == 0 and low <= w_nm // n <= high and (w_nm // n) % step == 0:
            return n
    raise ValueError(f"fingers: {w_um:g} um is not 8 or 16 fingers of 5 to 8 um on a "
                     f"0.5 um grid")


def unit(mos: devices.Mos) -> tuple[int, devices.Mos]:
    """(units, one unit) as the pair cell draws a side."""
    units, per_unit = split_fingers(mos.ng, "fingers")
    return units, devices.Mos(mos.kind, mos.w_um / units, mos.l_um, per_unit)


# ONE CORNER
@dataclass(frozen=True)
class Corner:
    knobs: Knobs
    corner: str
    dc: operating.DcPoint
    elements: smallsignal.Elements
    units1: int
    unit1: devices.Mos
    op1: devices.OpPoint
    units3: int
    unit3: devices.Mos
    op3: devices.OpPoint


@lru_cache(maxsize=None)
def at_corner(design: Knobs, corner: str) -> Corner:
    """The DC point from the bias cell, then both devices at it and the small-signal
    elements."""
    dc = operating.solve(design.m1, design.m3, design.r5_ohm, model.r_factor(corner),
                         design.cell.bias, corner)

    # unit devices at DC point
    units1, unit1 = unit(design.m1)
    units3, unit3 = unit(design.m3)
    op1 = devices.at_vgs(unit1, corner, dc.vsg1, round(dc.vdd - dc.outp, 4))
    op3 = devices.at_vgs(unit3, corner, dc.vgs3, round(dc.outp, 4))

    elements = smallsignal.assemble(op1, units1, op3, units3, design.r5_ohm,
                                    design.cx_pf * 1e-12, design.rx_kohm * 1e3,
                                    design.cy_pf * 1e-12, design.ry_kohm * 1e3, corner)
    return Corner(design, corner, dc, elements, units1, unit1, op1, units3, unit3, op3)


def small_signal(point: Corner) -> dict:
    """Band figures, the figures at 700 MHz and S11 at the band's top, NF over the band, the
    saturation margins from the devices' own Vdsat."""
    conditions = spice.corner(point.corner)
    band = smallsignal.band(point.elements)
    mid = smallsignal.figures(point.elements, F_MID_HZ)
    top = smallsignal.figures(point.elements, F_TOP_HZ)
    noise = smallsignal.nf_band(point.elements, conditions.temp)
    dc = point.dc
    return {
        "gain_min_db": band["gain_min_db"], "gain_min_hz": band["gain_min_hz"],
        "s11_max_db": band["s11_max_db"], "s11_max_hz": band["s11_max_hz"],
        "nf_max_db": noise["nf_max_db"], "nf_max_hz": noise["nf_max_hz"],
        "gain_db": mid["gain_db"], "r_in_ohm": mid["r_in_ohm"], "a_x": mid["a_x"],
        "a_y": mid["a_y"], "s11_1700mhz_db": top["s11_db"],
        "m1_margin_v": dc.vdd - dc.outp - point.op1.vdsat,
        "m3_margin_v": dc.outp - point.op3.vdsat,
        "i1_ma": dc.i1_a * 1e3, "i3_ma": dc.i3_a * 1e3, "outp_v": dc.outp,
        "r5_ohm": dc.r5_ohm, "vsg1_v": dc.vsg1, "vgs3_v": dc.vgs3,
    }


# TWO-TONE INTERCEPT
class LnaNetwork:
    """smallsignal's MNA in the form volterra.two_tone takes."""

    def __init__(self, elements: smallsignal.Elements):
        self.elements = elements
        self.matrices = {}
        self.index = smallsignal.matrix(elements, F_MID_HZ)[1]

    def solve(self, f_hz: float, rhs):
        if f_hz not in self.matrices:
            self.matrices[f_hz] = smallsignal.matrix(self.elements, f_hz)[0]
        return np.linalg.solve(self.matrices[f_hz], np.asarray(rhs, complex))

    def rhs_current(self, node_a: str, node_b: str, amps: complex):
        rhs = np.zeros(len(self.index), complex)
        for node, value in ((node_a, -amps), (node_b, amps)):
            if node != "0":
                rhs[self.row(node)] += value
        return rhs

    def rhs_source(self, amplitude: complex):
        return smallsignal.compiled().rhs * amplitude

    def voltage(self, x, node: str) -> complex:
        return 0j if node == "0" else complex(x[self.row(node)])

    def row(self, node: str) -> int:
        if node not in smallsignal.NODES:
            raise ValueError(f"network: no node {node!r}")
        return self.index[node]


def scaled(series: taylor.Taylor, units: int) -> dict:
    return {name: units * value for name, value in series.as_dict().items()}


@lru_cache(maxsize=None)
def coefficients(point: Corner) -> tuple[dict, dict]:
    """M1's and M3's Taylor coefficients at the DC point, one unit's times the units."""
    dc = point.dc
    taylor1 = taylor.coefficients(point.unit1, point.corner, dc.i1_a / point.units1,
                                  round(dc.vdd - dc.outp, 4))
    taylor3 = taylor.coefficients(point.unit3, point.corner, dc.i3_a / point.units3,
                                  round(dc.outp, 4))
    return scaled(taylor1, point.units1), scaled(taylor3, point.units3)


def intercept(point: Corner) -> volterra.TwoTone:
    """Two-tone IM3 on paper, each device's Taylor coefficients at the DC point on the
    small-signal network, at -30 dBm a tone."""
    terms1, terms3 = coefficients(point)
    nonlinear = [volterra.Device("M1", "outp", "g1", "inp", "0", "pmos", terms1),
                 volterra.Device("M2", "outn", "g2", "inn", "0", "pmos", terms1),
                 volterra.Device("M3", "outp", "g3", "0", "0", "nmos", terms3),
                 volterra.Device("M4", "outn", "g4", "0", "0", "nmos", terms3)]
    return volterra.two_tone(LnaNetwork(point.elements), nonlinear, ("outp", "outn"),
                             F1_HZ, F2_HZ)


# FIGURES AND AIMS
def idd_ma(design: Knobs, corner: str) -> float:
    """The idd row's figure, the whole supply current at 1.2 V at the corner's process and
    temperature."""
    if spice.corner(corner).vdd == IDD_VDD:
        return at_corner(design, corner).dc.idd_a * 1e3
    dc = operating.solve(design.m1, design.m3, design.r5_ohm, model.r_factor(corner),
                         design.cell.bias, corner, vdd=IDD_VDD)
    return dc.idd_a * 1e3


def evaluate(design: Knobs, corner: str, iip3: bool = True) -> dict:
    point = at_corner(design, corner)
    out = small_signal(point)
    out["idd_ma"] = idd_ma(design, corner)
    if iip3:
        out["iip3_dbm"] = intercept(point).iip3_dbm
    return out


def misses(figures: dict) -> list[str]:
    """The aims a corner's figures miss. Each aim lies a margin inside its specification row,
    and a figure that was not evaluated is not judged."""
    out = []
    for name, (sense, bound) in AIMS.items():
        if name not in figures:
            continue
        value = figures[name]
        if not math.isfinite(value) or (value > bound if sense == "max" else value < bound):
            out.append(name)
    return out


# CANDIDATE SEARCH
def gate_kohm(c_pf: float) -> int:
    """The smallest gate resistor on 25 kohm steps with R C^2 at least RC2_MIN."""
    return GATE_STEP_KOHM * math.ceil(RC2_MIN / (c_pf * 1e-12) ** 2 / 1e3 / GATE_STEP_KOHM)


def gate_options(c_pf: float) -> list[int]:
    """The gate resistors on 25 kohm steps from gate_kohm up to the largest with R C at most
    GATE_TAU_MAX_NS (kohm times pF is ns). Empty where no step meets both."""
    steps = math.floor(GATE_TAU_MAX_NS / c_pf / GATE_STEP_KOHM + 1e-9)
    return list(range(gate_kohm(c_pf), GATE_STEP_KOHM * steps + 1, GATE_STEP_KOHM))


def knobs(w1_um, w3_um, r5_ohm, cx_pf, cy_pf, source_ratio=SOURCE_RATIO, rx_kohm=None,
          ry_kohm=None) -> Knobs:
    """A candidate; a gate resistor left out is the smallest that gate_kohm allows."""
    return Knobs(w1_um, w3_um, r5_ohm, cx_pf, cy_pf,
                 gate_kohm(cx_pf) if rx_kohm is None else rx_kohm,
                 gate_kohm(cy_pf) if ry_kohm is None else ry_kohm, SINK_RATIO, source_ratio)


def grid() -> list[Knobs]:
    return [knobs(W1_UM, w3, r5, cx, cy, rx_kohm=rx, ry_kohm=ry)
            for w3, r5, cx, cy in itertools.product(W3_UM, R5_OHM, CX_PF, CY_PF)
            for rx in gate_options(cx) for ry in gate_options(cy)]


@dataclass(frozen=True)
class Result:
    knobs: Knobs
    ss_hot: dict            # figures at binding ss_hot
    corners: dict | None    # all corners, if taken there

    @property
    def ok(self) -> bool:
        if self.corners is None:
            return False
        return all(set(AIMS) <= set(figures) and not misses(figures)
                   for figures in self.corners.values())


def search(corners: tuple[str, ...]) -> tuple[Result, list[Result]]:
    """Every candidate at ss_hot, then the ones that meet every aim there at every corner,
    smallest area first, until one holds everywhere."""
    # ss_hot, intercept where aims hold
    seen = []
    for candidate in grid():
        figures = evaluate(candidate, "ss_hot", iip3=False)
        if not misses(figures):
            figures["iip3_dbm"] = intercept(at_corner(candidate, "ss_hot")).iip3_dbm
        seen.append(Result(candidate, figures, None))

    # every corner, smallest area first
    for index, result in sorted(enumerate(seen), key=lambda item: item[1].knobs.area_um2):
        if "iip3_dbm" not in result.ss_hot or misses(result.ss_hot):
            continue
        full = {name: (result.ss_hot if name == "ss_hot" else evaluate(result.knobs, name))
                for name in corners}
        seen[index] = dataclasses.replace(result, corners=full)
        if seen[index].ok:
            return seen[index], seen
    raise ValueError("sizing: no candidate meets every aim at every corner")
