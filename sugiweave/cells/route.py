"""Drawing helpers on the kit grid: rectangles, contact and via arrays, labels.

All coordinates are integer nm (the layout's database unit is 1 nm). klayout.db is imported
by the caller's run (`klayout -zz -r`); nothing here runs in plain python3 without it.
"""
from __future__ import annotations

from dataclasses import dataclass

# Cut layers: (short name, width rule, space rule, space rule for big arrays, array size that
# needs the big-array space). Layout Rules 5.14 Cont, 5.19 Via1, 5.20 Via(n).
CUTS = {
    "Cont": ("Cnt.a", "Cnt.b", "Cnt.b1", 4),
    "V1": ("V1.a", "V1.b", "V1.b1", 3),
    "V2": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "V3": ("Vn.a", "Vn.b", "Vn.b1", 3),
    "V4": ("Vn.a", "Vn.b", "Vn.b1", 3),
}


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"box: inverted {self}")

    @property
    def w(self) -> int:
        return self.x2 - self.x1

    @property
    def h(self) -> int:
        return self.y2 - self.y1

    @property
    def cx(self) -> int:
        return (self.x1 + self.x2) // 2

    @property
    def cy(self) -> int:
        return (self.y1 + self.y2) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def intersect(self, other: "Box") -> "Box | None":
        x1, y1 = max(self.x1, other.x1), max(self.y1, other.y1)
        x2, y2 = min(self.x2, other.x2), min(self.y2, other.y2)
        return Box(x1, y1, x2, y2) if x2 > x1 and y2 > y1 else None


def _down(v: int, grid: int) -> int:
    return (v // grid) * grid


class Canvas:
    """One top cell being drawn: shapes by the kit's short layer names."""

    def __init__(self, layout, cell, kit):
        import klayout.db as db
        self.db = db
        self.layout = layout
        self.cell = cell
        self.kit = kit

    def index(self, short: str) -> int:
        lay = self.kit.layer(short)
        return self.layout.layer(self.db.LayerInfo(lay.layer, lay.datatype))

    def rect(self, short: str, box: Box) -> Box:
        g = self.kit.grid_nm
        for v in (box.x1, box.y1, box.x2, box.y2):
            if v % g:
                raise ValueError(f"{short}: {box} is off the {g} nm grid")
        self.cell.shapes(self.index(short)).insert(self.db.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def label(self, metal: str, x: int, y: int, text: str) -> None:
        self.cell.shapes(self.index(metal + ".text")).insert(self.db.Text(text, x, y))

    def cuts(self, cut: str, box: Box, enc_x: int, enc_y: int) -> int:
        """An array of cut squares centred in box, enc_x / enc_y inside its edges. Returns the
        count; raises if not one fits (a connection that would silently be open)."""
        a_rule, b_rule, b1_rule, big = CUTS[cut]
        a, b, b1 = (self.kit.rule(r) for r in (a_rule, b_rule, b1_rule))
        g = self.kit.grid_nm
        room_x, room_y = box.w - 2 * enc_x, box.h - 2 * enc_y
        if room_x < a or room_y < a:
            raise ValueError(f"{cut}: no room for a cut in {box} with enclosure "
                             f"{enc_x}/{enc_y} nm")

        def fit(room, space):
            return (room - a) // (a + space) + 1

        nx, ny = fit(room_x, b), fit(room_y, b)
        sx = sy = b
        if nx > big and ny > big:          # the big-array space is needed in one direction
            sy = b1
            ny = fit(room_y, b1)
        x0 = box.x1 + _down((box.w - (nx * a + (nx - 1) * sx)) // 2, g)
        y0 = box.y1 + _down((box.h - (ny * a + (ny - 1) * sy)) // 2, g)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (a + sx), y0 + j * (a + sy)
                self.rect(cut, Box(x, y, x + a, y + a))
        return nx * ny

    def region(self, short: str):
        return self.db.Region(self.cell.begin_shapes_rec(self.index(short)))
