from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Current, Length, count  # noqa: F401 (Length, Current: field types)
from .row import check_current, check_units, draw_row, plan_buses, unit_line


def _spread(n: int, room: int) -> list[int]:
    """n slots spread evenly over range(room)."""
    return [int((j + 0.5) * room / n) for j in range(n)]


def mirror_pattern(ref_units: int, ratio: int) -> str:
    """R for reference units, O for output units: the reference spread evenly and placed in
    mirror pairs about the row's centre where the counts allow it."""
    total = ref_units * (1 + ratio)
    if ref_units % 2 == 0:
        left = _spread(ref_units // 2, total // 2)
        slots = set(left) | {total - 1 - i for i in left}
    elif total % 2 == 1:
        left = _spread((ref_units - 1) // 2, total // 2)
        slots = set(left) | {total - 1 - i for i in left} | {total // 2}
    else:
        # An odd reference in an even row has no mirror-symmetric placement, so the
        # centroids differ by part of a unit pitch.
        slots = set(_spread(ref_units, total))
    return "".join("R" if i in slots else "O" for i in range(total))


@dataclass(frozen=True)
class Mirror(Cell):
    kind: str = "nmos"
    w: Length = field(default="5u")         # one finger's width
    l: Length = field(default="0.13u")
    fingers: int = 2                        # per unit, even count
    ref_units: int = 1
    ratio: int = 4                          # output units per reference unit
    ring_width: Length = field(default="0.36u")
    current: Current | None = None          # input current at the highest corner

    def __post_init__(self):
        count(self.ref_units, "ref_units", 1)
        count(self.ratio, "ratio", 1)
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
        return ["iin", "s", "iout"]

    @property
    def sources(self) -> tuple:
        return ("s",)

    def row_currents(self) -> dict:
        if self.current is None:
            return {"R": None, "O": None}
        return {"R": self.current, "O": Current(self.current.si * self.ratio)}

    def buses(self) -> dict:
        """(y1, y2) of each in-row bus over the Activ, sized for the declared current."""
        return plan_buses(self.kit, self.w, self.fingers, self.pattern, self.row_nets(),
                          self.bus_order, self.row_currents(), self.sources)

    def bus_currents(self) -> dict:
        """The DC current of each in-row bus."""
        self.buses()
        iin, iout = self.current.si, self.current.si * self.ratio
        return {"iin": Current(iin), "s": Current(iin + iout), "iout": Current(iout)}

    @property
    def pattern(self) -> str:
        return mirror_pattern(self.ref_units, self.ratio)

    def row_nets(self) -> dict:
        # diode-connected reference
        return {"R": ("s", "iin", "iin"), "O": ("s", "iout", "iin")}

    @property
    def common_centroid(self) -> bool:
        slots = self.pattern
        reference = [i for i, letter in enumerate(slots) if letter == "R"]
        output = [i for i, letter in enumerate(slots) if letter == "O"]
        return sum(reference) * len(output) == sum(output) * len(reference)

    def name(self) -> str:
        return (f"mirror_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}"
                f"_r{self.ref_units}x{self.ratio}")

    def ports(self):
        return ("iin", "iout", "s", "b")

    def body(self):
        out = []
        sides = (("XR", "iin", self.ref_units), ("XO", "iout", self.ref_units * self.ratio))
        for ref, drain, units in sides:
            out += [unit_line(self.kit, self.kind, f"{ref}{i + 1}", drain, "iin", "s", "b",
                              self.w, self.fingers, self.l) for i in range(units)]
        return out

    def substrate_ports(self):
        return ("b",) if self.kind == "nmos" else ()

    def draw_shapes(self, canvas):
        row = draw_row(canvas, self.kind, self.w, self.l, self.fingers, self.pattern,
                       self.row_nets(), self.bus_order, ["iin"], self.ring_width,
                       self.row_currents(), self.sources)
        canvas.label("M1", *row["ring"]["net_at"], "b")
