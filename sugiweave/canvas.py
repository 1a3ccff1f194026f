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
    x1: int               # integer nm (dbu 1 nm)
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


def fit_cuts(kit, cut: str, width: int, height: int, enc_x: int, enc_y: int) -> tuple:
    """(columns, rows, x space, y space) of the cut array that Canvas.cuts draws in a box of
    that size, (0, 0, ...) where not one cut fits. The big-array space goes in y only."""
    size_rule, space_rule, big_space_rule, big_count = CUTS[cut]
    size, space, big_space = (kit.rule(r) for r in (size_rule, space_rule, big_space_rule))
    room_x, room_y = width - 2 * enc_x, height - 2 * enc_y
    if room_x < size or room_y < size:
        return 0, 0, space, space

    def fit(room, gap):
        return (room - size) // (size + gap) + 1

    nx, ny = fit(room_x, space), fit(room_y, space)
    if nx > big_count and ny > big_count:
        return nx, fit(room_y, big_space), space, big_space
    return nx, ny, space, space


class Canvas:
    """One top cell being drawn, with shapes named by the kit's short layer names."""

    def __init__(self, layout, cell, kit):
        import klayout.db as db
        self.db = db
        self.layout = layout
        self.cell = cell
        self.kit = kit

    def index(self, short: str) -> int:
        layer = self.kit.layer(short)
        return self.layout.layer(self.db.LayerInfo(layer.layer, layer.datatype))

    def rect(self, short: str, box: Box) -> Box:
        grid = self.kit.grid_nm
        for v in (box.x1, box.y1, box.x2, box.y2):
            if v % grid:
                raise ValueError(f"{short}: {box} is off the {grid} nm grid")
        self.cell.shapes(self.index(short)).insert(self.db.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def label(self, metal: str, x: int, y: int, text: str) -> None:
        self.cell.shapes(self.index(metal + ".text")).insert(self.db.Text(text, x, y))

    def cuts(self, cut: str, box: Box, enc_x: int, enc_y: int) -> int:
        """Draws an array of cuts centred in box and returns the count.

        It raises when not one cut fits, because such a connection would be silently open."""
        size = self.kit.rule(CUTS[cut][0])
        grid = self.kit.grid_nm
        nx, ny, sx, sy = fit_cuts(self.kit, cut, box.w, box.h, enc_x, enc_y)
        if not nx * ny:
            raise ValueError(f"{cut}: no room for a cut in {box} with enclosure "
                             f"{enc_x}/{enc_y} nm")
        x0 = box.x1 + _down((box.w - (nx * size + (nx - 1) * sx)) // 2, grid)
        y0 = box.y1 + _down((box.h - (ny * size + (ny - 1) * sy)) // 2, grid)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + sx), y0 + j * (size + sy)
                self.rect(cut, Box(x, y, x + size, y + size))
        return nx * ny

    def region(self, short: str):
        return self.db.Region(self.cell.begin_shapes_rec(self.index(short)))
