from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import devices, spice

# COEFFICIENT NAMES

# A name's exponents (a, b, c) give its term K v_gs^a v_ds^b v_bs^c. A pmos is given in
# source-referred magnitudes, i_sd of (v_sg, v_sd, v_sb).
EXPONENTS = {
    "gm": (1, 0, 0), "gds": (0, 1, 0), "gmb": (0, 0, 1),
    "gm2": (2, 0, 0), "gds2": (0, 2, 0), "gmb2": (0, 0, 2),
    "gm_gds": (1, 1, 0), "gm_gmb": (1, 0, 1), "gds_gmb": (0, 1, 1),
    "gm3": (3, 0, 0), "gds3": (0, 3, 0), "gmb3": (0, 0, 3),
    "gm2_gds": (2, 1, 0), "gm_gds2": (1, 2, 0), "gm2_gmb": (2, 0, 1), "gm_gmb2": (1, 0, 2),
    "gds2_gmb": (0, 2, 1), "gds_gmb2": (0, 1, 2), "gm_gds_gmb": (1, 1, 1),
}
NAMES = {exponent: name for name, exponent in EXPONENTS.items()}
SPAN_V = 0.04
STEP_V = 0.01
DEGREE = 5
OP_TOLERANCE = 0.01      # fit against PSP's op values

# Tighten reltol, because at the default the kit pmos's sweep jitters by about 1e-6 A and
# swamps its cubic terms. An abstol under the default stops converging.
OPTIONS = ".option reltol=1e-6 vntol=1e-9"


@dataclass(frozen=True)
class Taylor:
    kind: str
    corner: str
    id: float            # fitted |Id| at the point
    vgs: float           # |VGS| at the point
    vds: float           # |VDS| at the point
    gm: float
    gds: float
    gmb: float
    gm2: float
    gds2: float
    gmb2: float
    gm_gds: float
    gm_gmb: float
    gds_gmb: float
    gm3: float
    gds3: float
    gmb3: float
    gm2_gds: float
    gm_gds2: float
    gm2_gmb: float
    gm_gmb2: float
    gds2_gmb: float
    gds_gmb2: float
    gm_gds_gmb: float

    def as_dict(self) -> dict[str, float]:
        """The coefficients by name."""
        return {name: getattr(self, name) for name in EXPONENTS}

    def by_exponent(self) -> dict[tuple[int, int, int], float]:
        return {exponent: getattr(self, name) for name, exponent in EXPONENTS.items()}


# NGSPICE SWEEP
def offsets(span: float = SPAN_V, step: float = STEP_V) -> np.ndarray:
    count = round(span / step)
    if count < 2 or abs(count * step - span) > 1e-9:
        raise ValueError(f"taylor: a span of {span} V is not at least two steps of {step} V")
    return np.arange(-count, count + 1) * step


def sweep(line: str, kind: str, corner: str, vgs: float, vds: float, name: str,
          span: float = SPAN_V, step: float = STEP_V) -> tuple[np.ndarray, np.ndarray]:
    """Grid of (v_gs, v_ds, v_bs) offsets around |VGS|, |VDS|, VSB = 0 and the magnitude
    current there. line is the device between nodes d, g, 0 (source) and b."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"taylor: kind {kind!r} is neither nmos nor pmos")
    sign = 1 if kind == "nmos" else -1
    steps = offsets(span, step)

    # Node voltages rise in each sweep, so a pmos's controls fall.
    gate = np.sort(sign * (vgs + steps))
    drain = np.sort(sign * (vds + steps))
    body = np.sort(sign * steps)

    # gate-drain sweep per body step
    blocks = []
    for j, vb in enumerate(body):
        prints = "\n".join(f"let i_{j}_{k} = current[{k}]\nprint i_{j}_{k}"
                           for k in range(len(gate) * len(drain)))
        blocks.append(f"alter vb dc = {vb:.12g}\n"
                      f"dc vg {gate[0]:.12g} {gate[-1]:.12g} {step:.12g} "
                      f"vd {drain[0]:.12g} {drain[-1]:.12g} {step:.12g}\n"
                      f"let current = {-sign} * i(vd)\nlet count_{j} = length(current)\n"
                      f"print count_{j}\n{prints}")
    conditions = spice.corner(corner)
    deck = f"""* {kind} sweep around vgs {vgs:g} V, vds {vds:g} V
{spice.header(conditions)}
{OPTIONS}
Vd d 0 {sign * vds:.12g}
Vg g 0 {sign * vgs:.12g}
Vb b 0 0
{line}
.control
set num_threads=1
set numdgt=15
{chr(10).join(blocks)}
.endc
.end
"""

    # run, every sweep complete
    names = tuple(f"i_{j}_{k}" for j in range(len(body)) for k in range(len(gate) * len(drain)))
    counts = tuple(f"count_{j}" for j in range(len(body)))
    figures = spice.run(name, deck, names + counts)
    short = [count for count in counts if figures[count] != len(gate) * len(drain)]
    if short:
        raise spice.SpiceError(f"{name}: a dc sweep gave {figures[short[0]]:g} points, not "
                               f"{len(gate) * len(drain)}")

    # In a nested dc sweep the first source (vg) steps fastest, so point k sits at gate
    # k % len(gate) and drain k // len(gate).
    points, currents = [], []
    for j, vb in enumerate(body):
        for k in range(len(gate) * len(drain)):
            vg, vd = gate[k % len(gate)], drain[k // len(gate)]
            points.append((sign * vg - vgs, sign * vd - vds, sign * vb))
            currents.append(figures[f"i_{j}_{k}"])
    return np.array(points), np.array(currents)


# POLYNOMIAL FIT
def monomials(degree: int) -> list[tuple[int, int, int]]:
    return [(a, b, c) for n in range(degree + 1)
            for a in range(n, -1, -1) for b in range(n - a, -1, -1) for c in [n - a - b]]


def _check(points, currents) -> tuple[np.ndarray, np.ndarray]:
    points, currents = np.asarray(points, float), np.asarray(currents, float)
    if points.ndim != 2 or points.shape[1] != 3 or len(points) != len(currents):
        raise ValueError("taylor: expected one current for each (v_gs, v_ds, v_bs) point")
    bad = ~np.isfinite(currents) | ~np.all(np.isfinite(points), axis=1)
    if bad.any():
        raise ValueError(f"taylor: {int(bad.sum())} sweep values are not finite "
                         f"(first at offsets {points[np.argmax(bad)]})")
    return points, currents


def fit(points, currents, degree: int = DEGREE) -> dict[tuple[int, int, int], float]:
    """Least-squares polynomial of total degree `degree` in the offsets, every coefficient by
    its exponents and the constant at (0, 0, 0)."""
    points, currents = _check(points, currents)
    terms = monomials(degree)
    if len(points) < 2 * len(terms):
        raise ValueError(f"taylor: {len(points)} points are too few for {len(terms)} terms")

    # fit on scaled offsets
    scale = np.max(np.abs(points), axis=0)
    if np.any(scale == 0):
        raise ValueError("taylor: a control is not swept")
    normalized = points / scale
    matrix = np.column_stack([np.prod(normalized ** np.array(term), axis=1) for term in terms])
    solution, *_ = np.linalg.lstsq(matrix, currents, rcond=None)
    return {term: float(value / np.prod(scale ** np.array(term)))
            for term, value in zip(terms, solution)}


def residual(points, currents, coefficients) -> float:
    """Largest misfit of a fitted polynomial over the sweep (A)."""
    points, currents = _check(points, currents)
    prediction = sum(k * np.prod(points ** np.array(term), axis=1)
                     for term, k in coefficients.items())
    return float(np.max(np.abs(currents - prediction)))


# CENTRAL DIFFERENCES
_STENCILS = {0: {0: 1.0}, 1: {1: 0.5, -1: -0.5}, 2: {1: 1.0, 0: -2.0, -1: 1.0},
             3: {2: 0.5, 1: -1.0, -1: 1.0, -2: -0.5}}


def difference(points, currents, exponent: tuple[int, int, int], step: float) -> float:
    """The coefficient of one term from central differences on a grid of `step`, the mixed
    derivative over the factorials."""
    points, currents = _check(points, currents)
    table = {tuple(int(round(v / step)) for v in point): current
             for point, current in zip(points, currents)}
    total = 0.0
    for choice in itertools.product(*(_STENCILS[n].items() for n in exponent)):
        index = tuple(offset for offset, _ in choice)
        if index not in table:
            raise ValueError(f"taylor: the grid has no point at {index} steps")
        total += math.prod(weight for _, weight in choice) * table[index]
    order = sum(exponent)
    return total / step ** order / math.prod(math.factorial(n) for n in exponent)


# DEVICE COEFFICIENTS
def device_line(mos: devices.Mos) -> str:
    line = devices._line(mos)
    if not line.startswith("XM1 d g 0 0 "):
        raise ValueError(f"taylor: cannot put a body node on {line!r}")
    return "XM1 d g 0 b " + line[len("XM1 d g 0 0 "):]


def from_fit(kind: str, corner: str, vgs: float, vds: float, coefficients) -> Taylor:
    values = {name: coefficients.get(exponent, 0.0) for name, exponent in EXPONENTS.items()}
    return Taylor(kind, corner, coefficients[(0, 0, 0)], vgs, vds, **values)


def coefficients(mos: devices.Mos, corner: str, id_a: float, vds: float,
                 span: float = SPAN_V, step: float = STEP_V, degree: int = DEGREE) -> Taylor:
    """The device's Taylor coefficients at |Id| = id_a, |VDS| = vds, VSB = 0."""
    op = devices.bias(mos, corner, id_a, vds, tag="_taylor")
    name = (f"taylor_{mos.kind}_{mos.w_um:g}_{mos.l_um:g}_{mos.ng}_{corner}_{id_a * 1e3:.4g}mA"
            f"_{vds:g}V_{span * 1e3:g}_{step * 1e3:g}mV")
    points, currents = sweep(device_line(mos), mos.kind, corner, op.vgs, vds, name, span, step)
    result = from_fit(mos.kind, corner, op.vgs, vds, fit(points, currents, degree))

    # first-order terms against PSP
    for fitted, psp in (("gm", op.gm), ("gds", op.gds), ("gmb", op.gmb)):
        value = getattr(result, fitted)
        if abs(value - abs(psp)) > OP_TOLERANCE * abs(psp):
            raise spice.SpiceError(f"{name}: fitted {fitted} {value:.5g} S is not PSP's "
                                   f"{abs(psp):.5g} S within {OP_TOLERANCE:.0%}")
    return result

