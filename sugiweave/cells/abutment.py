from __future__ import annotations

from dataclasses import dataclass

from ..cell import METALS, Cell

SIDES = ("c", "e", "n", "w", "s")


@dataclass(frozen=True)
class Abutment(Cell):
    """Five cells abutted by their boundaries in a pinwheel, e, n, w and s on the east, north,
    west and south sides of the centre cell c."""
    tag: str = "cells"
    c: Cell = None
    e: Cell = None
    n: Cell = None
    w: Cell = None
    s: Cell = None

    def __post_init__(self):
        for side in SIDES:
            if not isinstance(getattr(self, side), Cell):
                raise ValueError(f"{side}: expected a cell, got {getattr(self, side)!r}")
        if not self.tag.isidentifier():
            raise ValueError(f"tag: {self.tag!r} is not a plain name")

    def name(self) -> str:
        return f"abut_{self.tag}"

    def children(self):
        return tuple(getattr(self, side) for side in SIDES)

    def net(self, side: str, port: str) -> str:
        # one substrate net
        child = getattr(self, side)
        return "sub" if port in child.substrate_ports() else f"{side}_{port}"

    def ports(self):
        out = []
        for side in SIDES:
            for port in getattr(self, side).ports():
                net = self.net(side, port)
                if net not in out:
                    out.append(net)
        return tuple(out)

    def body(self):
        return [f"X{side.upper()} "
                f"{' '.join(self.net(side, port) for port in getattr(self, side).ports())} "
                f"{getattr(self, side).name()}" for side in SIDES]

    def draw_shapes(self, canvas):
        db = canvas.db
        layout = canvas.layout
        cells = {side: getattr(self, side).draw(layout) for side in SIDES}
        size = {side: (cell.bbox().width(), cell.bbox().height()) for side, cell in cells.items()}
        width, height = size["c"]

        # pinwheel corners
        corners = {"c": (0, 0),
                   "e": (width, 0),
                   "n": (width - size["n"][0], height),
                   "w": (-size["w"][0], height - size["w"][1]),
                   "s": (0, -size["s"][1])}
        for side in SIDES:
            canvas.cell.insert(db.CellInstArray(cells[side].cell_index(),
                                                db.Trans(*corners[side])))

        # top-cell labels, prefixed
        labelled = set()
        for side in SIDES:
            move = db.Trans(*corners[side])
            for metal in METALS:
                index = canvas.index(metal + ".text")
                for shape in cells[side].shapes(index).each():
                    if not shape.is_text():
                        continue
                    net = self.net(side, shape.text.string)
                    if net in labelled:
                        continue
                    labelled.add(net)
                    point = move * db.Point(shape.text.x, shape.text.y)
                    canvas.label(metal, point.x, point.y, net)
        missing = [port for port in self.ports() if port not in labelled]
        if missing:
            raise ValueError(f"{self.name()}: no label for {', '.join(missing)}")
