from __future__ import annotations

import functools
import itertools
import math
import operator
from dataclasses import dataclass
from typing import Mapping, Protocol

import numpy as np

from .taylor import EXPONENTS, NAMES, Taylor

R_SOURCE = 50.0
EMF_V = 0.02             # -30 dBm available a tone, the iip3 bench's upper level
GROUND = "0"
CLASSES = ("gm", "gds", "gmb", "cross")


class LinearNetwork(Protocol):
    """A real linear network. rhs vectors add and scale, solve returns every unknown at one
    frequency, and voltage reads one node of a solution (ground "0" reads 0).
    rhs_current(a, b, I) is I leaving node a through an outside source and entering node b,
    and rhs_source sets the input EMF. An unknown node raises. Responses at negative
    frequencies are taken as the conjugates, so solve is only called at f > 0."""

    def solve(self, f_hz: float, rhs): ...

    def rhs_current(self, node_a: str, node_b: str, amps: complex): ...

    def rhs_source(self, amplitude: complex): ...

    def voltage(self, x, node: str) -> complex: ...


# MNA NETWORK
class Network:
    """Small MNA network for stand-ins and tests. A current element's current leaves its first
    node through the element and enters its second, as in SPICE."""

    def __init__(self):
        self.nodes: dict[str, int] = {}
        self.branches: dict[str, int] = {}
        self.elements: list[tuple] = []
        self.emf: str | None = None

    def _node(self, name: str) -> int | None:
        if not isinstance(name, str) or not name:
            raise ValueError(f"network: a node name must be a non-empty string, not {name!r}")
        if name == GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def _branch(self, name: str) -> str:
        if name in self.branches:
            raise ValueError(f"network: branch {name!r} is already placed")
        self.branches[name] = len(self.branches)
        return name

    def resistor(self, a: str, b: str, ohm: float):
        if not ohm > 0:
            raise ValueError(f"network: resistor {a}-{b} of {ohm} ohm")
        self.elements.append(("admittance", self._node(a), self._node(b), lambda w: 1 / ohm))

    def capacitor(self, a: str, b: str, farad: float):
        self.elements.append(("admittance", self._node(a), self._node(b),
                              lambda w: 1j * w * farad))

    def inductor(self, a: str, b: str, henry: float, name: str | None = None):
        branch = self._branch(name or f"L{len(self.branches)}")
        self.elements.append(("inductor", self._node(a), self._node(b), branch, henry))

    def transconductance(self, a: str, b: str, control_p: str, control_n: str, siemens: float):
        self.elements.append(("vccs", self._node(a), self._node(b), self._node(control_p),
                              self._node(control_n), siemens))

    def vcvs(self, a: str, b: str, control_p: str, control_n: str, gain: float,
             name: str | None = None):
        branch = self._branch(name or f"E{len(self.branches)}")
        self.elements.append(("vcvs", self._node(a), self._node(b), branch,
                              self._node(control_p), self._node(control_n), gain))

    def ammeter(self, name: str, a: str, b: str):
        """A zero-volt source carrying current from a to b, for cccs."""
        self.elements.append(("vcvs", self._node(a), self._node(b), self._branch(name),
                              None, None, 0.0))

    def cccs(self, a: str, b: str, ammeter: str, gain: float):
        self.elements.append(("cccs", self._node(a), self._node(b), ammeter, gain))

    def source(self, a: str, b: str):
        """The input EMF, v(a) - v(b), set by rhs_source."""
        if self.emf is not None:
            raise ValueError("network: the EMF is already placed")
        self.emf = self._branch("emf")
        self.elements.append(("vcvs", self._node(a), self._node(b), self.emf, None, None, 0.0))

    def mos(self, drain: str, gate: str, source: str, body: str, polarity: str, gm: float,
            gds: float, gmb: float):
        """A MOS's linear part; a pmos's in source-referred magnitudes."""
        if polarity == "nmos":
            output = (drain, source)
            controls = ((gate, source), (drain, source), (body, source))
        elif polarity == "pmos":
            output = (source, drain)
            controls = ((source, gate), (source, drain), (source, body))
        else:
            raise ValueError(f"network: polarity {polarity!r} is neither nmos nor pmos")
        for (positive, negative), value in zip(controls, (gm, gds, gmb)):
            self.transconductance(*output, positive, negative, value)

    @property
    def size(self) -> int:
        return len(self.nodes) + len(self.branches)

    def matrix(self, f_hz: float) -> np.ndarray:
        w = 2 * math.pi * f_hz
        node_count = len(self.nodes)
        mna = np.zeros((self.size, self.size), complex)

        def add(row, column, value):
            if row is not None and column is not None:
                mna[row, column] += value

        # element stamps
        for kind, *args in self.elements:
            if kind == "admittance":
                a, b, admittance = args
                y = admittance(w)
                add(a, a, y), add(b, b, y), add(a, b, -y), add(b, a, -y)
            elif kind == "vccs":
                a, b, p, q, siemens = args
                add(a, p, siemens), add(a, q, -siemens), add(b, p, -siemens), add(b, q, siemens)
            elif kind in ("vcvs", "inductor"):
                a, b, branch = args[:3]
                row = node_count + self.branches[branch]
                add(a, row, 1), add(b, row, -1), add(row, a, 1), add(row, b, -1)
                if kind == "inductor":
                    mna[row, row] -= 1j * w * args[3]
                else:
                    p, q, gain = args[3:]
                    add(row, p, -gain), add(row, q, gain)
            elif kind == "cccs":
                a, b, ammeter, gain = args
                if ammeter not in self.branches:
                    raise ValueError(f"network: no ammeter {ammeter!r}")
                row = node_count + self.branches[ammeter]
                add(a, row, gain), add(b, row, -gain)
        return mna

    # LINEAR NETWORK INTERFACE
    def solve(self, f_hz: float, rhs) -> np.ndarray:
        return np.linalg.solve(self.matrix(f_hz), np.asarray(rhs, complex))

    def rhs_current(self, node_a: str, node_b: str, amps: complex) -> np.ndarray:
        """amps leaving node_a through an outside source and entering node_b."""
        rhs = np.zeros(self.size, complex)
        for node, value in ((node_a, -amps), (node_b, amps)):
            if node != GROUND:
                rhs[self._index(node)] += value
        return rhs

    def rhs_source(self, amplitude: complex) -> np.ndarray:
        if self.emf is None:
            raise ValueError("network: no EMF is placed")
        rhs = np.zeros(self.size, complex)
        rhs[len(self.nodes) + self.branches[self.emf]] = amplitude
        return rhs

    def voltage(self, x, node: str) -> complex:
        if node == GROUND:
            return 0j
        return complex(x[self._index(node)])

    def _index(self, node: str) -> int:
        if node not in self.nodes:
            raise ValueError(f"network: no node {node!r}")
        return self.nodes[node]


# NONLINEAR DEVICES
@dataclass(frozen=True)
class Device:
    """A memoryless nonlinear MOS whose linear part is already in the network. coefficients is
    a Taylor or a mapping of its names, source-referred for a pmos (i_sd of v_sg, v_sd, v_sb)."""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    polarity: str
    coefficients: Taylor | Mapping[str, float] | None

    def __post_init__(self):
        if self.polarity not in ("nmos", "pmos"):
            raise ValueError(f"{self.name}: polarity {self.polarity!r} is neither nmos nor pmos")
        for node in (self.drain, self.gate, self.source, self.body):
            if not isinstance(node, str) or not node:
                raise ValueError(f"{self.name}: a node name must be a non-empty string")
        self.nonlinear()

    def nonlinear(self) -> dict[tuple[int, int, int], float]:
        """The second- and third-order terms by exponents (v_gs, v_ds, v_bs)."""
        values = self.coefficients
        if isinstance(values, Taylor):
            if values.kind != self.polarity:
                raise ValueError(f"{self.name}: {values.kind} coefficients on a {self.polarity}")
            values = values.as_dict()
        if not values:
            raise ValueError(f"{self.name}: no Taylor coefficients")
        unknown = sorted(set(values) - set(EXPONENTS))
        if unknown:
            raise ValueError(f"{self.name}: unknown coefficients {', '.join(map(str, unknown))}")
        bad = [name for name, value in values.items() if not math.isfinite(float(value))]
        if bad:
            raise ValueError(f"{self.name}: coefficients {', '.join(bad)} are not finite")
        return {EXPONENTS[name]: float(value) for name, value in values.items()
                if sum(EXPONENTS[name]) > 1}

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "nmos" else -1


def term_class(exponent: tuple[int, int, int]) -> str:
    nonzero = [k for k, n in enumerate(exponent) if n]
    return CLASSES[nonzero[0]] if len(nonzero) == 1 else "cross"


def _factors(exponent) -> list[int]:
    return [k for k, n in enumerate(exponent) for _ in range(n)]


# TWO-TONE RESULTS
@dataclass(frozen=True)
class Product:
    """One IM3 product, as peak output phasors (V) at the EMF of the run.

    shares splits the whole exactly by the device whose third-order current carries it, its
    second-order terms acting on the whole circuit's second-order response. solo runs the
    circuit with every other device linear, so the solo runs leave out the second order of one
    device mixed in another (interaction_v)."""
    name: str                                  # 2f1-f2 or 2f2-f1
    f_hz: float
    tone_hz: float                             # tone its intercept uses
    output_v: complex
    iip3_dbm: float
    shares: dict[str, complex]
    terms: dict[str, dict[str, complex]]       # each device's share by term
    solo: dict[str, complex]                   # only that device nonlinear

    @property
    def interaction_v(self) -> complex:
        """The whole less the solo runs: second order of one device mixed in another."""
        return self.output_v - sum(self.solo.values())

    def classes(self, device: str) -> dict[str, complex]:
        out = dict.fromkeys(CLASSES, 0j)
        for name, value in self.terms[device].items():
            out[term_class(EXPONENTS[name])] += value
        return out


@dataclass(frozen=True)
class TwoTone:
    emf_v: float
    f1_hz: float
    f2_hz: float
    source_ohm: float
    tones: dict[str, complex]                  # f1, f2
    second: dict[str, complex]                 # f1+f2, 2f1, 2f2, f1-f2
    products: dict[str, Product]

    @property
    def iip3_dbm(self) -> float:
        return min(product.iip3_dbm for product in self.products.values())


def available_dbm(emf_v: float, source_ohm: float = R_SOURCE) -> float:
    return 10 * math.log10(emf_v ** 2 / (8 * source_ohm) / 1e-3)


# VOLTERRA KERNELS
class _Kernels:
    """First- and second-order responses per unit EMF, keyed by signed tone indices
    (1 = f1, -2 = -f2). Negative frequencies are the conjugates of a real network's."""

    def __init__(self, network, active, tones):
        self.network, self.active, self.tones = network, active, tones
        self.first = {k: self.solve(tones[k], network.rhs_source(1.0)) for k in (1, 2)}
        self.second: dict[tuple[int, int], np.ndarray] = {}

    def frequency(self, indices) -> float:
        return sum(math.copysign(self.tones[abs(k)], k) for k in indices)

    def solve(self, f_hz, rhs):
        if f_hz < 0:
            return np.conj(self.network.solve(-f_hz, np.conj(rhs)))
        return self.network.solve(f_hz, rhs)

    def _controls(self, device, x) -> np.ndarray:
        v = {node: self.network.voltage(x, node)
             for node in (device.gate, device.drain, device.body)}
        vs = self.network.voltage(x, device.source)
        return device.sign * np.array([v[device.gate] - vs, v[device.drain] - vs,
                                       v[device.body] - vs])

    def control1(self, device, k) -> np.ndarray:
        u = self._controls(device, self.first[abs(k)])
        return u if k > 0 else np.conj(u)

    def control2(self, device, pair) -> np.ndarray:
        return self._controls(device, self.response2(pair))

    def injection(self, device, amps) -> np.ndarray:
        return self.network.rhs_current(device.drain, device.source, device.sign * amps)

    def current2(self, device, pair) -> complex:
        a, b = pair
        ua, ub = self.control1(device, a), self.control1(device, b)
        total = 0j
        for exponent, k in device.nonlinear().items():
            if sum(exponent) == 2:
                p, q = _factors(exponent)
                total += k * 0.5 * (ua[p] * ub[q] + ub[p] * ua[q])
        return total

    def response2(self, pair) -> np.ndarray:
        key = tuple(sorted(pair))
        if key not in self.second:
            rhs = functools.reduce(operator.add,
                                   (self.injection(device, self.current2(device, key))
                                    for device in self.active))
            self.second[key] = self.solve(self.frequency(key), rhs)
        return self.second[key]

    def currents3(self, device, triple) -> dict[str, complex]:
        """Third-order current of one device by term, symmetrized over the triple."""
        u1 = {k: self.control1(device, k) for k in set(triple)}
        orders = list(itertools.permutations(triple))
        out = {}
        for exponent, k in device.nonlinear().items():
            factors = _factors(exponent)
            total = 0j
            for a, b, c in orders:
                if len(factors) == 3:
                    total += u1[a][factors[0]] * u1[b][factors[1]] * u1[c][factors[2]]
                else:
                    p, q = factors
                    total += (u1[a][p] * self.control2(device, (b, c))[q]
                              + self.control2(device, (a, b))[p] * u1[c][q])
            out[NAMES[exponent]] = k * total / len(orders)
        return out


# TWO TONES
def _check_nodes(network, devices, output, x):
    for node in output:
        try:
            network.voltage(x, node)
        except (KeyError, IndexError, ValueError):
            raise ValueError(f"volterra: output node {node!r} is not in the network") from None
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.body):
            try:
                network.voltage(x, node)
                network.rhs_current(node, GROUND, 0.0)
            except (KeyError, IndexError, ValueError):
                raise ValueError(f"volterra: {device.name}'s node {node!r} is not in the "
                                 f"network") from None


def two_tone(network: LinearNetwork, devices: list[Device], output: tuple[str, str],
             f1_hz: float, f2_hz: float, emf_v: float = EMF_V,
             source_ohm: float = R_SOURCE) -> TwoTone:
    """Two tones of emf_v peak each: the small-signal output at the tones, their second-order
    products and both IM3 products, with each product's intercept and each device's share."""
    # argument checks
    if not devices:
        raise ValueError("volterra: no nonlinear device")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"volterra: device names repeat ({', '.join(names)})")
    if not (0 < f1_hz < f2_hz and emf_v > 0 and source_ohm > 0):
        raise ValueError("volterra: tones need 0 < f1 < f2, and the EMF and source must be "
                         "positive")
    for device in devices:
        device.nonlinear()

    # first-order responses
    tones = {1: f1_hz, 2: f2_hz}
    whole = _Kernels(network, devices, tones)
    _check_nodes(network, devices, output, whole.first[1])

    def out(x) -> complex:
        return network.voltage(x, output[0]) - network.voltage(x, output[1])

    def product_h3(kernels, triple) -> tuple[complex, dict]:
        """Output per EMF cubed, and its parts by device and term."""
        f3 = kernels.frequency(triple)
        parts = {}
        for device in kernels.active:
            transfer = out(kernels.solve(f3, kernels.injection(device, 1.0)))
            parts[device.name] = {name: transfer * i for name, i in
                                  kernels.currents3(device, triple).items()}
        return sum(sum(part.values()) for part in parts.values()), parts

    h1 = {k: out(whole.first[k]) for k in (1, 2)}

    # second-order products, weight 1/2 where a tone mixes with itself
    second = {"f1+f2": (1, 2, 1.0), "2f1": (1, 1, 0.5), "2f2": (2, 2, 0.5),
              "f1-f2": (1, -2, 1.0)}

    # IM3 products and intercepts
    alone = {device.name: _Kernels(network, [device], tones) for device in devices}
    scale = 0.75 * emf_v ** 3
    products = {}
    for name, triple, tone in (("2f1-f2", (1, 1, -2), 1), ("2f2-f1", (2, 2, -1), 2)):
        h3, parts = product_h3(whole, triple)
        solo = {device: scale * product_h3(kernels, triple)[0]
                for device, kernels in alone.items()}
        iip3 = math.inf
        if h3 != 0:
            iip3 = (available_dbm(emf_v, source_ohm)
                    + 10 * math.log10(abs(h1[tone] * emf_v) / abs(h3 * scale)))
        products[name] = Product(
            name, whole.frequency(triple), tones[tone], complex(h3 * scale), iip3,
            {device: complex(scale * sum(part.values())) for device, part in parts.items()},
            {device: {term: complex(scale * value) for term, value in part.items()}
             for device, part in parts.items()},
            {device: complex(value) for device, value in solo.items()})
    return TwoTone(emf_v, f1_hz, f2_hz, source_ohm,
                   {"f1": complex(h1[1] * emf_v), "f2": complex(h1[2] * emf_v)},
                   {name: complex(weight * emf_v ** 2 * out(whole.response2((a, b))))
                    for name, (a, b, weight) in second.items()},
                   products)
