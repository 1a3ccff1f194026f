from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Current, Length, count  # noqa: F401 (Length, Current: field types)
from .row import check_current, check_units, draw_row, plan_buses, unit_line


def pattern(units: int) -> str:
    """Row order of the units, units per side given.

    A multiple of 4 takes ABBABAAB repeated: the two sides share their centroid and their
    second moment, and each holds one row end, so the end strips beside the dummies load A
    and B alike. Otherwise ABBA repeated, where A holds both ends."""
    if units % 4 == 0:
        return "ABBABAAB" * (units // 4)
    return "ABBA" * (units // 2)


@dataclass(frozen=True)
class Pair(Cell):
    kind: str = "pmos"
    w: Length = field(default="7.5u")       # one finger's width
    l: Length = field(default="0.13u")
    fingers: int = 4                        # per unit, even count
    units: int = 4                          # units per side; even: ABBA
    shared_source: bool = False
    ring_width: Length = field(default="0.36u")
    current: Current | None = None          # DC current of one side at the highest corner

    def __post_init__(self):
        units = count(self.units, "units", 2)
        if units % 2:
            raise ValueError(f"units: {units} per side is odd; the ABBA pattern needs an even "
                             f"count")
        if not isinstance(self.shared_source, bool):
            raise ValueError(f"shared_source: {self.shared_source!r} is not True or False")
        w, l, ring_width = check_units(self.kit, self.kind, self.fingers, self.w, self.l,
                                       self.ring_width)
        current = check_current(self.current)
        for name, value in (("w", w), ("l", l), ("ring_width", ring_width),
                            ("current", current)):
            object.__setattr__(self, name, value)
        if current is not None:
            self.buses()

    @property
    def bus_order(self) -> list:
        # Mirrored about the row's centre line, so units of A and B see the same strip
        # resistance and wiring capacitance.
        return ["da", "s", "db"] if self.shared_source else ["sa", "da", "db", "sb"]

    @property
    def sources(self) -> tuple:
        return ("s",) if self.shared_source else ("sa", "sb")

    def row_currents(self) -> dict:
        return {"A": self.current, "B": self.current}

    def buses(self) -> dict:
        """(y1, y2) of each in-row bus over the Activ, sized for the declared current."""
        return plan_buses(self.kit, self.w, self.fingers, self.pattern, self.row_nets(),
                          self.bus_order, self.row_currents(), self.sources)

    def bus_currents(self) -> dict:
        """The DC current of each in-row bus."""
        self.buses()
        out = {}
        for letter, (source, drain, _) in self.row_nets().items():
            for net in (source, drain):
                out[net] = Current(out.get(net, Current(0.0)).si + self.current.si)
        return out

    @property
    def pattern(self) -> str:
        return pattern(self.units)

    def row_nets(self) -> dict:
        if self.shared_source:
            return {"A": ("s", "da", "ga"), "B": ("s", "db", "gb")}
        return {"A": ("sa", "da", "ga"), "B": ("sb", "db", "gb")}

    def name(self) -> str:
        source = "sh" if self.shared_source else "sep"
        return (f"pair_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}"
                f"_u{self.units}_{source}")

    def ports(self):
        if self.shared_source:
            return ("da", "db", "ga", "gb", "s", "b")
        return ("da", "db", "ga", "gb", "sa", "sb", "b")

    def body(self):
        out = []
        for side in ("a", "b"):
            source = "s" if self.shared_source else f"s{side}"
            out += [unit_line(self.kit, self.kind, f"X{side.upper()}{i + 1}", f"d{side}",
                              f"g{side}", source, "b", self.w, self.fingers, self.l)
                    for i in range(self.units)]
        return out

    def substrate_ports(self):
        return ("b",) if self.kind == "nmos" else ()

    def draw_shapes(self, canvas):
        # ga lies next to sb, which drives it in the LNA
        row = draw_row(canvas, self.kind, self.w, self.l, self.fingers, self.pattern,
                       self.row_nets(), self.bus_order, ["ga", "gb"], self.ring_width,
                       self.row_currents(), self.sources)
        canvas.label("M1", *row["ring"]["net_at"], "b")
