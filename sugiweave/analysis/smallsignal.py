from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
import sympy as sp

from . import devices
from . import model
from . import spice
from ..cells.lna import GATE_RES_UNIT_OHM, LOAD_STRING_OHM
from ..cells.res_array import ResArray

K_B = devices.K_B
T0 = 290.0
R_REFERENCE = 50.0
BAND_HZ = 170e6 + 10e6 * np.arange(154)       # benches' 170-1700 MHz sweep

# KIT PARASITICS
RPPD_AREA_F_UM2 = 90e-18          # rppd ca
RPPD_PERIMETER_F_UM = 25e-18      # rppd cp
RPPD_HEAD_UM = 0.86               # rppd lhead

# SMALL-SIGNAL NETLIST

# vdd, vss, vbp and vbn are all node 0. The bias nodes are diode-connected replicas of a few
# hundred ohm against 100 kohm gate resistors, so R1-R4 end at AC ground.
# Each MOS takes its capacitances from PSP's gate row (cgs, cgd, cgb as the gate sees them).
# The gate current is exact, but the non-reciprocal source and drain rows are not.
NETLIST = """
Vs src 0 s emf
Rs src rfin r_source
Ea bal_a 0 rfin 0 0.5
Va bal_a inp s 0
Fa rfin 0 Va 0.5
Eb 0 bal_b rfin 0 0.5
Vb bal_b inn s 0
Fb rfin 0 Vb -0.5
Cpadp inp 0 c_pad_p
Cpadn inn 0 c_pad_n
Cloadp outp 0 c_load_p
Cloadn outn 0 c_load_n
Gm1 inp outp g1 inp g_m1
Gmb1 inp outp 0 inp g_mb1
Rds1 outp inp {1/g_ds1}
Cgs1 g1 inp c_gs1
Cgd1 g1 outp c_gd1
Cgb1 g1 0 c_gb1
Cjs1 inp 0 c_js1
Cjd1 outp 0 c_jd1
Gm2 inn outn g2 inn g_m2
Gmb2 inn outn 0 inn g_mb2
Rds2 outn inn {1/g_ds2}
Cgs2 g2 inn c_gs2
Cgd2 g2 outn c_gd2
Cgb2 g2 0 c_gb2
Cjs2 inn 0 c_js2
Cjd2 outn 0 c_jd2
Gm3 0 outp g3 0 g_m3
Rds3 outp 0 {1/g_ds3}
Cgs3 g3 0 c_gs3
Cgd3 g3 outp c_gd3
Cgb3 g3 0 c_gb3
Cjd3 outp 0 c_jd3
Gm4 0 outn g4 0 g_m4
Rds4 outn 0 {1/g_ds4}
Cgs4 g4 0 c_gs4
Cgd4 g4 outn c_gd4
Cgb4 g4 0 c_gb4
Cjd4 outn 0 c_jd4
R5 outp 0 r_5
Cr5 outp 0 c_r5
R6 outn 0 r_6
Cr6 outn 0 c_r6
C3 g1 inn c_3
C4 g2 inp c_4
C1 g3 inn c_1
C2 g4 inp c_2
R1 g1 0 r_1
Cr1 g1 0 c_r1
R2 g2 0 r_2
Cr2 g2 0 c_r2
R3 g3 0 r_3
Cr3 g3 0 c_r3
R4 g4 0 r_4
Cr4 g4 0 c_r4
"""
NODES = ("src", "rfin", "bal_a", "bal_b", "inp", "inn", "outp", "outn", "g1", "g2", "g3", "g4")
BRANCHES = {"IVs": "emf", "IVa": "i_a", "IVb": "i_b", "IEa": "i_ea", "IEb": "i_eb"}

# NOISE SOURCES
CHANNELS = {"m1": ("outp", "inp", 1), "m2": ("outn", "inn", 2), "m3": ("outp", "0", 3),
            "m4": ("outn", "0", 4)}                # drain, source, device
RESISTORS = {"r5": ("outp", "r_5"), "r6": ("outn", "r_6"), "r1": ("g1", "r_1"),
             "r2": ("g2", "r_2"), "r3": ("g3", "r_3"), "r4": ("g4", "r_4")}   # node, element


@dataclass(frozen=True)
class Elements:
    """Every element of the small-signal LNA in SI units, each half its own. c_r* are the
    resistors' substrate capacitances at their signal ends, s_id* (A^2/Hz) and s_fl* (at 1 Hz,
    A^2) the white and flicker channel noise. A resistor may be math.inf (open)."""
    g_m1: float = math.nan
    g_mb1: float = math.nan
    g_ds1: float = math.nan
    c_gs1: float = math.nan
    c_gd1: float = math.nan
    c_gb1: float = math.nan
    c_js1: float = math.nan
    c_jd1: float = math.nan
    g_m2: float = math.nan
    g_mb2: float = math.nan
    g_ds2: float = math.nan
    c_gs2: float = math.nan
    c_gd2: float = math.nan
    c_gb2: float = math.nan
    c_js2: float = math.nan
    c_jd2: float = math.nan
    g_m3: float = math.nan
    g_ds3: float = math.nan
    c_gs3: float = math.nan
    c_gd3: float = math.nan
    c_gb3: float = math.nan
    c_jd3: float = math.nan
    g_m4: float = math.nan
    g_ds4: float = math.nan
    c_gs4: float = math.nan
    c_gd4: float = math.nan
    c_gb4: float = math.nan
    c_jd4: float = math.nan
    r_5: float = math.nan
    r_6: float = math.nan
    c_r5: float = math.nan
    c_r6: float = math.nan
    c_3: float = math.nan        # inn to g1
    c_4: float = math.nan        # inp to g2
    c_1: float = math.nan        # inn to g3
    c_2: float = math.nan        # inp to g4
    r_1: float = math.nan
    r_2: float = math.nan
    r_3: float = math.nan
    r_4: float = math.nan
    c_r1: float = math.nan
    c_r2: float = math.nan
    c_r3: float = math.nan
    c_r4: float = math.nan
    s_id1: float = math.nan
    s_id2: float = math.nan
    s_id3: float = math.nan
    s_id4: float = math.nan
    s_fl1: float = math.nan
    s_fl2: float = math.nan
    s_fl3: float = math.nan
    s_fl4: float = math.nan
    r_source: float = 50.0
    c_pad_p: float = 300e-15
    c_pad_n: float = 300e-15
    c_load_p: float = 100e-15
    c_load_n: float = 100e-15

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"Elements: {field.name} is {value!r}, not a number")
            if math.isnan(value):
                raise ValueError(f"Elements: {field.name} is missing")
            if value < 0:
                raise ValueError(f"Elements: {field.name} = {value:g} is negative")
            if field.name.startswith("r_") and value == 0:
                raise ValueError(f"Elements: {field.name} is zero (a short)")
            if math.isinf(value) and not field.name.startswith("r_"):
                raise ValueError(f"Elements: {field.name} is infinite")
        if math.isinf(self.r_source):
            raise ValueError("Elements: r_source is infinite")

    def replace(self, **changes) -> "Elements":
        """A copy with some values changed, e.g. replace(c_3=0) for C3 open."""
        return dataclasses.replace(self, **changes)


# ELEMENT VALUES
def end_capacitance(array: ResArray) -> float:
    """Substrate capacitance an rppd array shows at one end while its other end is at AC
    ground. The kit's rppd subcircuit (resistors_mod.lib, postsim=0) puts ca a + cp p from
    each end of a unit to its bulk, with a = (l + lhead) w / 2 and p = l + lhead + w. Each
    node of the string counts with (1 - x)^2, x its place along the string, as in the
    low-frequency input admittance of the chain."""
    l_um, w_um = array.l.nm / 1e3, array.w.nm / 1e3
    end = (RPPD_AREA_F_UM2 * (l_um + RPPD_HEAD_UM) * w_um / 2
           + RPPD_PERIMETER_F_UM * (l_um + RPPD_HEAD_UM + w_um)) * array.parallel
    n = array.series
    nodes = [end] + [2 * end] * (n - 1) + [end]
    return sum(cap * (1 - k / n) ** 2 for k, cap in enumerate(nodes))


def load_array(r_ohm: float) -> ResArray:
    return ResArray(kind="rppd", value=f"{r_ohm:g}", w="2u",
                    parallel=max(1, round(LOAD_STRING_OHM / r_ohm)))


def gate_array(r_ohm: float) -> ResArray:
    return ResArray(kind="rppd", value=f"{r_ohm:g}", w="0.5u",
                    series=max(1, round(r_ohm / GATE_RES_UNIT_OHM)))


def mos_values(op: devices.OpPoint, units: int, index: int) -> dict:
    """Element values of device index (1-4) made of units alike, from one unit's point.
    c_gd is cgg - cgs - cgb, the signed gate-drain part of PSP's gate row."""
    values = {"g_m": op.gm, "g_ds": op.gds, "c_gs": op.cgs, "c_gd": op.cgg - op.cgs - op.cgb,
              "c_gb": op.cgb, "c_jd": op.cjd, "s_id": op.sid, "s_fl": op.sfl}
    if index in (1, 2):
        values.update(g_mb=op.gmb, c_js=op.cjs)
    return {f"{name}{index}": units * value for name, value in values.items()}


def assemble(op1: devices.OpPoint, units1: int, op3: devices.OpPoint, units3: int,
             r5_ohm: float, cx_f: float, rx_ohm: float, cy_f: float, ry_ohm: float,
             corner: str) -> Elements:
    """Both halves alike, M1 and M3 from one unit's operating point each. The resistors'
    substrate capacitance comes from the arrays that the cell draws for their values. The
    55 mohm series resistor of cap_cmim is left out."""
    # corner factors
    cap_factor = model.CAP_FACTOR[spice.corner(corner).cap]
    res_factor = model.r_factor(corner)

    # resistor substrate capacitance
    load = end_capacitance(load_array(r5_ohm))
    gate_x = end_capacitance(gate_array(rx_ohm))
    gate_y = end_capacitance(gate_array(ry_ohm))

    return Elements(
        **mos_values(op1, units1, 1), **mos_values(op1, units1, 2),
        **mos_values(op3, units3, 3), **mos_values(op3, units3, 4),
        r_5=r5_ohm * res_factor, r_6=r5_ohm * res_factor, c_r5=load, c_r6=load,
        c_3=cx_f * cap_factor, c_4=cx_f * cap_factor, c_1=cy_f * cap_factor,
        c_2=cy_f * cap_factor, r_1=rx_ohm * res_factor, r_2=rx_ohm * res_factor,
        r_3=ry_ohm * res_factor, r_4=ry_ohm * res_factor,
        c_r1=gate_x, c_r2=gate_x, c_r3=gate_y, c_r4=gate_y)


# MNA ASSEMBLY
@dataclass(frozen=True)
class Compiled:
    """A = G + s C, G and C functions of the element values, rhs the source's column."""
    conductance: object
    capacitance: object
    names: tuple[str, ...]
    index: dict
    rhs: np.ndarray


def compile_netlist(netlist: str, names: tuple[str, ...], source: str = "emf") -> Compiled:
    """lcapy's Laplace-domain MNA of a netlist whose values are the symbols in names, split
    into its s^0 and s^1 parts and lambdified. The netlist must hold no inductor."""
    # Import lcapy here, because it takes about a second to load and only this step needs it.
    from lcapy import Circuit

    # lcapy keeps the MNA matrix and the source vector in private attributes (_A, _Z), so a
    # new lcapy version can break this.
    mna = Circuit(netlist).laplace(ics=False).modified_nodal_analysis()
    a, z = sp.Matrix(mna._A), sp.Matrix(mna._Z)
    s = next((x for x in a.free_symbols if x.name == "s"), None)
    symbols = {x.name: x for x in a.free_symbols | z.free_symbols if x.name != "s"}
    unknown = set(symbols) - set(names) - {source}
    if unknown:
        raise ValueError(f"netlist: symbols {sorted(unknown)} have no element value")
    args = [symbols.get(name, sp.Symbol(name)) for name in names]

    # split into G and C
    conductance, capacitance = a, sp.zeros(*a.shape)
    if s is not None:
        conductance = a.subs(s, 0)
        capacitance = a.diff(s)
        if capacitance.diff(s) != sp.zeros(*a.shape):
            raise ValueError("netlist: the MNA matrix is not first order in s")

    # node and branch rows
    index = {}
    for row, x in enumerate(mna.X):
        name = x.func.__name__
        if name.startswith("Vn"):
            index[name[2:]] = row
        else:
            index[BRANCHES.get(name, name[1:])] = row
    rhs = np.array([complex(v.subs(symbols.get(source, sp.Symbol(source)), 1)) for v in z])
    return Compiled(sp.lambdify(args, conductance, "numpy"),
                    sp.lambdify(args, capacitance, "numpy"), tuple(names), index, rhs)


@lru_cache(maxsize=None)
def compiled() -> Compiled:
    names = tuple(field.name for field in dataclasses.fields(Elements))
    return compile_netlist(NETLIST, names)


def _matrices(net: Compiled, values: dict) -> tuple[np.ndarray, np.ndarray]:
    args = [values[name] for name in net.names]
    return (np.array(net.conductance(*args), dtype=float),
            np.array(net.capacitance(*args), dtype=float))


def _system(elements: Elements, f_hz) -> tuple[np.ndarray, Compiled]:
    """The MNA matrix at each frequency, shape (n, size, size)."""
    net = compiled()
    conductance, capacitance = _matrices(net, dataclasses.asdict(elements))
    w = 2 * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
    return conductance[None] + 1j * w[:, None, None] * capacitance[None], net


def _unpack(x: np.ndarray, index: dict, scalar: bool) -> dict:
    return {name: (x[0, row] if scalar else x[:, row]) for name, row in index.items()}


def matrix(elements: Elements, f_hz: float) -> tuple[np.ndarray, dict]:
    """The numeric MNA matrix at one frequency and the row of each node. A KCL row takes the
    current injected into its node. index["emf"] is the source's row, and index["i_a"] and
    index["i_b"] hold the balun currents into inp and inn."""
    a, net = _system(elements, f_hz)
    return a[0], dict(net.index)


def solve(elements: Elements, f_hz) -> dict:
    """Complex node voltages and balun currents i_a, i_b for a unit EMF, arrays when f_hz is
    an array."""
    a, net = _system(elements, f_hz)
    rhs = np.broadcast_to(net.rhs, a.shape[:2])
    x = np.linalg.solve(a, rhs[..., None])[..., 0]
    return _unpack(x, net.index, np.ndim(f_hz) == 0)


def inject(elements: Elements, f_hz, node_a: str, node_b: str) -> dict:
    """Node voltages for a unit current that leaves node_a and enters node_b through an
    external source, the EMF at zero. Node "0" is AC ground."""
    a, net = _system(elements, f_hz)
    rhs = np.zeros(a.shape[:2], dtype=complex)
    for node, sign in ((node_a, -1.0), (node_b, 1.0)):
        if node != "0":
            if node not in NODES:
                raise ValueError(f"inject: no node {node!r}")
            rhs[:, net.index[node]] += sign
    x = np.linalg.solve(a, rhs[..., None])[..., 0]
    return _unpack(x, net.index, np.ndim(f_hz) == 0)


# BAND FIGURES
def _from_voltages(elements: Elements, f_hz, v: dict) -> dict:
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    y_in = (v["i_a"] - 1j * w * elements.c_pad_p * v["inp"]) / v["inp"]
    z_in = v["rfin"] * elements.r_source / (v["src"] - v["rfin"])
    return {
        "gain_db": 20 * np.log10(np.abs((v["outp"] - v["outn"]) / v["rfin"])),
        "s11_db": 20 * np.log10(np.abs((z_in - R_REFERENCE) / (z_in + R_REFERENCE))),
        "r_in_ohm": 1 / np.real(y_in),
        "a_x": np.abs(v["g1"] / v["inn"]),
        "a_y": np.abs(v["g3"] / v["inn"]),
    }


def figures(elements: Elements, f_hz) -> dict:
    """gain_db over v(rfin), s11_db at rfin in 50 ohm, r_in_ohm of one side into inp,
    a_x = |v(g1)/v(inn)| and a_y = |v(g3)/v(inn)|."""
    # The pad's admittance is taken off R_IN, as op_proof does on the schematic.
    out = _from_voltages(elements, f_hz, solve(elements, f_hz))
    return {name: float(value) for name, value in out.items()} if np.ndim(f_hz) == 0 else out


def band(elements: Elements) -> dict:
    """The figures over the benches' 154 points of 170-1700 MHz, with the worst gain and S11
    and where they fall."""
    out = figures(elements, BAND_HZ)
    low, high = int(np.argmin(out["gain_db"])), int(np.argmax(out["s11_db"]))
    out.update(f_hz=BAND_HZ, gain_min_db=float(out["gain_db"][low]),
               gain_min_hz=float(BAND_HZ[low]), s11_max_db=float(out["s11_db"][high]),
               s11_max_hz=float(BAND_HZ[high]))
    return out


# NOISE FIGURE
def nf(elements: Elements, f_hz, temp_c: float) -> dict:
    """Noise figure on v(outp, outn), F = 1 + sum S_k |H_k|^2 / (4 k T0 R_S |H_s|^2), with
    channel noise from drain to source and 4kT/R at temp_c. parts holds each source's share of
    F - 1."""
    a, net = _system(elements, f_hz)
    output = np.zeros(a.shape[1], dtype=complex)
    output[net.index["outp"]], output[net.index["outn"]] = 1.0, -1.0

    # One transposed solve gives the transfer from every injection point to the output.
    adjoint = np.linalg.solve(np.swapaxes(a, 1, 2),
                              np.broadcast_to(output, a.shape[:2])[..., None])[..., 0]

    def transfer(node_a: str, node_b: str) -> np.ndarray:
        response = np.zeros(a.shape[0], dtype=complex)
        if node_b != "0":
            response += adjoint[:, net.index[node_b]]
        if node_a != "0":
            response -= adjoint[:, net.index[node_a]]
        return response

    # source reference
    f = np.atleast_1d(np.asarray(f_hz, dtype=float))
    kt = K_B * (temp_c + 273.15)
    reference = 4 * K_B * T0 * R_REFERENCE * np.abs(adjoint[:, net.index["emf"]]) ** 2

    # channel and resistor noise
    parts = {}
    for name, (drain, source, k) in CHANNELS.items():
        density = getattr(elements, f"s_id{k}") + getattr(elements, f"s_fl{k}") / f
        parts[name] = density * np.abs(transfer(drain, source)) ** 2 / reference
    for name, (node, field) in RESISTORS.items():
        density = 4 * kt / getattr(elements, field)
        parts[name] = density * np.abs(transfer(node, "0")) ** 2 / reference

    factor = 1 + sum(parts.values())
    if np.ndim(f_hz) == 0:
        return {"nf_db": float(10 * np.log10(factor[0])),
                "parts": {name: float(part[0]) for name, part in parts.items()}}
    return {"nf_db": 10 * np.log10(factor), "parts": parts}


def nf_band(elements: Elements, temp_c: float) -> dict:
    """The highest noise figure over the benches' band and where it falls."""
    nf_db = nf(elements, BAND_HZ, temp_c)["nf_db"]
    worst = int(np.argmax(nf_db))
    return {"nf_max_db": float(nf_db[worst]), "nf_max_hz": float(BAND_HZ[worst])}
