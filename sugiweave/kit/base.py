"""What a kit module states: layers, grid, the rules the generators use, model names."""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from functools import cached_property

from ..units import Length


@dataclass(frozen=True)
class Layer:
    name: str          # e.g. "Metal1.drawing", as the kit's layer map spells it
    layer: int
    datatype: int


@dataclass(frozen=True)
class Rule:
    """One design rule as a generator uses it, with the manual's section it comes from."""
    name: str          # the manual's rule name, e.g. "Cnt.a"
    nm: int
    section: str       # e.g. "SG13G2 Layout Rules 5.14 Cont"

    @property
    def length(self) -> Length:
        return Length(self.nm)


@dataclass(frozen=True)
class Device:
    """A MOS device kind: its model name, PCell and size bounds."""
    kind: str          # "nmos" or "pmos"
    model: str
    pcell: str
    w_min_nm: int
    l_min_nm: int
    finger_w_max_nm: int


@dataclass(frozen=True)
class ResistorKind:
    """A poly resistor: PCell, model subcircuit and the R its ngspice model gives a straight
    unit at typical sheet resistance and 27 C, R = rsh * l / (w + 2 dw) + 2 * rz / w."""
    kind: str
    model: str
    pcell: str
    rsh_ohm: float          # Rspec, ohm per square
    rz_ohm_m: float         # Rzspec, head resistance times width, ohm m
    dw_nm: int              # width bias (weff = w + dw in the model subcircuit)
    w_min_nm: int
    l_min_nm: int

    def unit_ohm(self, w_nm: int, l_nm: int) -> float:
        # The model subcircuit passes weff = w + dw to an r3_cmc model whose xw adds dw again,
        # so the body is taken 2 dw wider than drawn. The PCell's printed R counts dw once and
        # reads higher (6249 against 6178 ohm for a 0.5 x 11.89 um rppd unit).
        return self.rsh_ohm * l_nm / (w_nm + 2 * self.dw_nm) + 2 * self.rz_ohm_m / (w_nm * 1e-9)

    def length_nm(self, w_nm: int, ohm: float) -> float:
        """The unit length that unit_ohm gives ohm at width w_nm, off grid."""
        return (ohm - 2 * self.rz_ohm_m / (w_nm * 1e-9)) * (w_nm + 2 * self.dw_nm) / self.rsh_ohm


@dataclass(frozen=True)
class MimKind:
    """A MIM capacitor: PCell, model and the kit's nominal value formula
    C = carea w l + cperim 2 (w + l) (the model's CJ and CJSW, the PCell's own C)."""
    model: str
    pcell: str
    carea_f_um2: float
    cperim_f_um: float
    w_min_nm: int
    area_max_um2: float

    def unit_f(self, w_nm: int, l_nm: int) -> float:
        w, l = w_nm / 1000, l_nm / 1000
        return self.carea_f_um2 * w * l + self.cperim_f_um * 2 * (w + l)


@dataclass(frozen=True)
class Kit:
    name: str
    tech_name: str                 # KLayout technology name for the PCells
    pcell_library: str
    pdk_subdir: str                # under $PDK_ROOT
    layer_map: str                 # the kit's layer-properties file, relative to the kit root
    grid_nm: int
    finger_grid_nm: int            # finger widths under finger_grid_below_nm snap to this
    finger_grid_below_nm: int
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    layer_names: dict = field(default_factory=dict)   # generator's short name -> map name
    lef_names: dict = field(default_factory=dict)     # short name -> technology LEF name
    edge_rules: dict = field(default_factory=dict)    # short name -> (space rule, wide rule)
    resistors: dict = field(default_factory=dict)
    mim: MimKind | None = None

    @property
    def root(self) -> str:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ValueError(f"kit {self.name}: PDK_ROOT is not set")
        path = os.path.join(pdk_root, self.pdk_subdir)
        if not os.path.isdir(path):
            raise ValueError(f"kit {self.name}: {path} is not a folder")
        return path

    @cached_property
    def _map(self) -> dict:
        path = os.path.join(self.root, self.layer_map)
        try:
            tree = ET.parse(path)
        except (OSError, ET.ParseError) as err:
            raise ValueError(f"kit {self.name}: cannot read its layer map {path}: {err}")
        out = {}
        for prop in tree.getroot().iter("properties"):
            name, source = prop.findtext("name"), prop.findtext("source")
            if not name or not source or "/" not in source:
                continue
            lay, dt = source.split("@")[0].split("/")
            out[name.strip()] = Layer(name.strip(), int(lay), int(dt))
        return out

    def layer(self, short: str) -> Layer:
        """A layer by the generators' short name ("M1", "M1.text") or the map's own name."""
        mapped = self.layer_names.get(short, short)
        try:
            return self._map[mapped]
        except KeyError:
            raise ValueError(f"kit {self.name}: no layer {short!r} ({mapped!r}) in its layer map")

    def rule(self, name: str) -> int:
        """A rule value in nm."""
        try:
            return self.rules[name].nm
        except KeyError:
            raise ValueError(f"kit {self.name}: no rule {name!r}")

    def edge_margin_nm(self, short: str, wide: bool) -> int:
        """How far a layer's shapes stay inside the cell boundary; 0 for a layer without a
        space rule here (markers, implants the kit checks through other layers)."""
        if short not in self.edge_rules:
            return 0
        narrow_rule, wide_rule = self.edge_rules[short]
        narrow = -(-self.rule(narrow_rule) // (2 * self.grid_nm)) * self.grid_nm
        if wide and wide_rule:
            return max(narrow, self.rule(wide_rule) - narrow)
        return narrow

    def device(self, kind: str) -> Device:
        try:
            return self.devices[kind]
        except KeyError:
            raise ValueError(f"kind: unknown device kind {kind!r} "
                             f"(one of {', '.join(sorted(self.devices))})")

    def resistor(self, kind: str) -> ResistorKind:
        try:
            return self.resistors[kind]
        except KeyError:
            raise ValueError(f"kind: unknown resistor kind {kind!r} "
                             f"(one of {', '.join(sorted(self.resistors))})")

    def snap(self, length: Length) -> Length:
        return length.snap(self.grid_nm)

    def snap_finger(self, width: Length) -> Length:
        """Finger widths under the bound go to the coarser grid, where the PCells keep contacts."""
        snapped = width.snap(self.grid_nm)
        if snapped.nm < self.finger_grid_below_nm:
            snapped = width.snap(self.finger_grid_nm)
        return snapped
