"""Current mirror, ratio 1:N, in one row with dummies and a guard ring (row.py).

The reference has ref_units units and the output N times as many, all of `fingers` fingers.
Reference units are spread evenly along the row and centred, so that the pattern is
mirror-symmetric (common centroid) wherever the counts allow it: always when ref_units is
even, or when ref_units is odd and N even. Otherwise (odd ref_units, odd N) the centroids
differ by part of a unit pitch and common_centroid is False.

Nets: iin is the reference's drain and every gate (diode connection, Metal4 straps at both
row ends join its drain bus to its gate bus); iout the output drain; s the shared source;
b the body (the ring). In-row buses from the bottom: iin, s, iout.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Length, count  # noqa: F401 (Length: field types)
from .route import Canvas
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
        # odd reference in an even row: no mirror-symmetric placement exists
        slots = set(_spread(ref_units, total))
    return "".join("R" if i in slots else "O" for i in range(total))


@dataclass(frozen=True)
class Mirror(Cell):
    kind: str = "nmos"
    w: Length = field(default="5u")         # one finger's width
    l: Length = field(default="0.13u")
    fingers: int = 2                        # fingers per unit; even: sources at both ends
    ref_units: int = 1
    ratio: int = 4                          # N: the output has N times the reference's units
    ring_width: Length = field(default="0.36u")

    def __post_init__(self):
        count(self.ref_units, "ref_units", 1)
        count(self.ratio, "ratio", 1)
        w, l, rw = check_units(self.kit, self.kind, self.fingers, self.w, self.l,
                               self.ring_width, 3)
        for name, value in (("w", w), ("l", l), ("ring_width", rw)):
            object.__setattr__(self, name, value)

    @property
    def pattern(self) -> str:
        return mirror_pattern(self.ref_units, self.ratio)

    def row_nets(self) -> dict:
        """Each pattern letter's (source, drain, gate) nets."""
        return {"R": ("s", "iin", "iin"), "O": ("s", "iout", "iin")}

    @property
    def common_centroid(self) -> bool:
        p = self.pattern
        r = [i for i, c in enumerate(p) if c == "R"]
        o = [i for i, c in enumerate(p) if c == "O"]
        return sum(r) * len(o) == sum(o) * len(r)

    def name(self) -> str:
        return (f"mirror_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}"
                f"_r{self.ref_units}x{self.ratio}")

    def ports(self):
        return ("iin", "iout", "s", "b")

    def body(self):
        out = []
        for ref, d, n in (("XR", "iin", self.ref_units), ("XO", "iout", self.ref_units * self.ratio)):
            out += [unit_line(self.kit, self.kind, f"{ref}{i + 1}", d, "iin", "s", "b", self.w,
                              self.fingers, self.l) for i in range(n)]
        return out

    def substrate_ports(self):
        return ("b",) if self.kind == "nmos" else ()

    def draw_shapes(self, cv):
        row = draw_row(cv, self.kind, self.w, self.l, self.fingers, self.pattern,
                       self.row_nets(), ["iin", "s", "iout"], ["iin"], self.ring_width)
        cv.label("M1", *row["ring"]["net_at"], "b")
