from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from functools import cached_property

from ..units import Current, Length


# LAYERS AND RULES
@dataclass(frozen=True)
class Layer:
    name: str          # layer-map name (Metal1.drawing)
    layer: int
    datatype: int


@dataclass(frozen=True)
class Rule:
    name: str          # the manual's rule name (Cnt.a)
    nm: int
    section: str       # manual section (5.14 Cont)

    @property
    def length(self) -> Length:
        return Length(self.nm)


@dataclass(frozen=True)
class DcLimit:
    layer: str         # short name (M3, V2)
    ma: float          # average DC current, mA per um of width or mA per cut
    cut: bool


# DEVICE KINDS
@dataclass(frozen=True)
class Device:
    kind: str          # "nmos" or "pmos"
    model: str
    pcell: str
    w_min_nm: int
    l_min_nm: int
    finger_w_max_nm: int


@dataclass(frozen=True)
class ResistorKind:
    """A poly resistor valued as its ngspice model gives a straight unit at typical sheet
    resistance and 27 C."""
    kind: str
    model: str
    pcell: str
    rsh_ohm: float          # Rspec, ohm per square
    rz_ohm_m: float         # Rzspec (head R times width)
    dw_nm: int              # model width bias
    w_min_nm: int
    l_min_nm: int

    def unit_ohm(self, w_nm: int, l_nm: int) -> float:
        # The model subcircuit passes weff = w + dw to an r3_cmc model whose xw adds dw again,
        # so the body is taken 2 dw wider than drawn. The PCell's printed R counts dw once and
        # reads higher (6249 against 6178 ohm for a 0.5 x 11.89 um rppd unit).
        return self.rsh_ohm * l_nm / (w_nm + 2 * self.dw_nm) + 2 * self.rz_ohm_m / (w_nm * 1e-9)

    def length_nm(self, w_nm: int, ohm: float) -> float:
        """The unit length, off grid, at which unit_ohm gives ohm."""
        return (ohm - 2 * self.rz_ohm_m / (w_nm * 1e-9)) * (w_nm + 2 * self.dw_nm) / self.rsh_ohm


@dataclass(frozen=True)
class MimKind:
    model: str
    pcell: str
    carea_f_um2: float
    cperim_f_um: float
    w_min_nm: int
    area_max_um2: float

    def unit_f(self, w_nm: int, l_nm: int) -> float:
        # the PCell's own nominal C
        w, l = w_nm / 1000, l_nm / 1000
        return self.carea_f_um2 * w * l + self.cperim_f_um * 2 * (w + l)


# THE KIT
@dataclass(frozen=True)
class Kit:
    name: str
    tech_name: str                 # KLayout technology name
    pcell_library: str
    pdk_subdir: str                # under $PDK_ROOT
    layer_map: str                 # .lyp file under the root
    grid_nm: int
    finger_grid_nm: int            # grid for narrow fingers
    finger_grid_below_nm: int
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    layer_names: dict = field(default_factory=dict)   # short name to map name
    lef_names: dict = field(default_factory=dict)     # short name to LEF name
    edge_rules: dict = field(default_factory=dict)    # short name to (space, wide space)
    resistors: dict = field(default_factory=dict)
    mim: MimKind | None = None
    dc_limits: dict = field(default_factory=dict)     # short name to DcLimit
    dc_source: str = ""                               # kit file the limits come from
    wide_space: dict = field(default_factory=dict)    # metal to (space, (rule, wider, run)...)
    drc_values: str = ""                              # rule values of the kit's DRC deck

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

        # entries whose source is "layer/datatype@..."
        layers = {}
        for entry in tree.getroot().iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer_number, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = Layer(name.strip(), int(layer_number), int(datatype))
        return layers

    def layer(self, short: str) -> Layer:
        """A layer by the generators' short name (M1, M1.text) or by the map's own name."""
        mapped = self.layer_names.get(short, short)
        try:
            return self._map[mapped]
        except KeyError:
            raise ValueError(f"kit {self.name}: no layer {short!r} ({mapped!r}) in its layer map")

    def rule(self, name: str) -> int:
        try:
            return self.rules[name].nm
        except KeyError:
            raise ValueError(f"kit {self.name}: no rule {name!r}")

    def edge_margin_nm(self, short: str, wide: bool) -> int:
        """Margin from the cell boundary, 0 for a layer without a space rule (markers)."""
        if short not in self.edge_rules:
            return 0
        narrow_rule, wide_rule = self.edge_rules[short]
        narrow = -(-self.rule(narrow_rule) // (2 * self.grid_nm)) * self.grid_nm
        if wide and wide_rule:
            return max(narrow, self.rule(wide_rule) - narrow)
        return narrow

    def space_nm(self, short: str, width_nm: int, run_nm: int) -> int:
        """Space beside a metal line width_nm wide, facing another over run_nm."""
        try:
            base, *wide_rules = self.wide_space[short]
        except KeyError:
            raise ValueError(f"kit {self.name}: no wide-line space rules for layer {short!r}")
        space = self.rule(base)
        for name, wider_nm, run_over_nm in wide_rules:
            if width_nm > wider_nm and run_nm > run_over_nm:
                space = max(space, self.rule(name))
        return space

    def wide_line_nm(self, short: str) -> int | None:
        """Width above which a line keeps the layer's widest space rule, None without one."""
        if short not in self.wide_space:
            return None
        return self.wide_space[short][-1][1]

    def dc_limit(self, short: str) -> DcLimit:
        try:
            return self.dc_limits[short]
        except KeyError:
            raise ValueError(f"kit {self.name}: no DC current limit for layer {short!r}")

    def width_for(self, short: str, current: Current) -> int:
        """The narrowest wire on the grid, in nm, that carries current on a metal."""
        limit = self.dc_limit(short)
        if limit.cut:
            raise ValueError(f"{short}: a cut layer has no width limit")
        nm = abs(current.si) * 1e3 / limit.ma * 1000
        # a float hair over a grid step must not cost a whole step
        return -(-round(nm * 1000) // (1000 * self.grid_nm)) * self.grid_nm

    def cuts_for(self, short: str, current: Current) -> int:
        """The fewest cuts of a via layer that carry current, at least one."""
        limit = self.dc_limit(short)
        if not limit.cut:
            raise ValueError(f"{short}: a metal has no cut limit")
        return max(1, -(-round(abs(current.si) * 1e3 * 1e6) // round(limit.ma * 1e6)))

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
        # Narrow fingers go to the coarser grid, because off it the PCells drop their contacts.
        snapped = width.snap(self.grid_nm)
        if snapped.nm < self.finger_grid_below_nm:
            snapped = width.snap(self.finger_grid_nm)
        return snapped
