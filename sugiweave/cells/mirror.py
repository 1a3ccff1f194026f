from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Length, count  # noqa: F401 (Length: field types)
from .row import check_units, draw_row, unit_line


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

    def __post_init__(self):
        count(self.ref_units, "ref_units", 1)
        count(self.ratio, "ratio", 1)
        w, l, ring_width = check_units(self.kit, self.kind, self.fingers, self.w, self.l,
                                       self.ring_width, 3)
        for name, value in (("w", w), ("l", l), ("ring_width", ring_width)):
            object.__setattr__(self, name, value)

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
                       self.row_nets(), ["iin", "s", "iout"], ["iin"], self.ring_width)
        canvas.label("M1", *row["ring"]["net_at"], "b")
