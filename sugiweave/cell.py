"""Cell: the frozen-dataclass base every primitive derives from.

A cell states its parameters (checked at construction), derives its name from them, and
writes three views: spice() the .subckt text, draw(layout) the klayout.db cell (run under
`klayout -zz -r`, where the kit's SG13_dev PCells load), and lef(layout, cell) the abstract.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import kit as kits
from .units import Length


def tag(length: Length) -> str:
    """A length for a cell name: 7500 nm -> '7p5', 130 nm -> '0p13' (um, 'p' for the point)."""
    text = f"{length.nm / 1000:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


@dataclass(frozen=True)
class Cell:
    kit_name: str = "ihp-sg13g2"

    @property
    def kit(self):
        return kits.get(self.kit_name)

    def name(self) -> str:
        raise NotImplementedError

    def ports(self) -> tuple[str, ...]:
        raise NotImplementedError

    def body(self) -> list[str]:
        """Element lines of the subcircuit."""
        raise NotImplementedError

    def spice(self) -> str:
        lines = [f"* {self.name()}: written by sugiweave from {type(self).__name__}",
                 f".subckt {self.name()} {' '.join(self.ports())}"]
        lines += self.body()
        lines += [f".ends {self.name()}", ""]
        return "\n".join(lines)

    def draw(self, layout):
        """Draws the cell in layout and returns the klayout.db cell, lower-left at (0, 0)."""
        raise NotImplementedError

    def lef(self, layout, cell) -> str:
        return lef_text(self, layout, cell)


def place_origin(cell) -> None:
    """Moves everything so that the cell's box starts at (0, 0): LEF ORIGIN 0 0."""
    import klayout.db as db
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))


def lef_text(c: Cell, layout, cell) -> str:
    """LEF MACRO: SIZE from the drawn box; each port's PIN on the labelled metal shape;
    OBS over all other metal of Metal1-Metal5."""
    import klayout.db as db
    kit = c.kit
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{c.name()}: the cell box {box} does not start at (0, 0)")
    um = layout.dbu

    def f(v):
        return f"{v * um:.3f}"

    metals = [m for m in ("M1", "M2", "M3", "M4", "M5")]
    regions, pins = {}, {}
    for m in metals:
        lay = kit.layer(m)
        regions[m] = db.Region(cell.begin_shapes_rec(
            layout.layer(db.LayerInfo(lay.layer, lay.datatype)))).merged()
    for m in metals:
        t = kit.layer(m + ".text")
        li = layout.find_layer(db.LayerInfo(t.layer, t.datatype))
        if li is None:
            continue
        for shape in cell.shapes(li).each():
            if not shape.is_text():
                continue
            text = shape.text
            probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            hit = regions[m].interacting(probe)
            if hit.is_empty():
                raise ValueError(f"{c.name()}: label {text.string!r} on {m} lies on no {m} shape")
            pins.setdefault(text.string, []).append((m, hit))
    missing = [p for p in c.ports() if p not in pins]
    if missing:
        raise ValueError(f"{c.name()}: ports without a labelled shape: {', '.join(missing)}")

    def rects(region):
        out = []
        for poly in region.decompose_trapezoids_to_region().each():
            b = poly.bbox()
            if poly.is_box():
                out.append(b)
            else:
                raise ValueError(f"{c.name()}: non-rectangular metal {poly}")
        return sorted(out, key=lambda b: (b.left, b.bottom, b.right, b.top))

    lines = [f"MACRO {c.name()}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {f(box.width())} BY {f(box.height())} ;"]
    for port in c.ports():
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for m, hit in pins[port]:
            lines.append(f"      LAYER {kit.lef_names[m]} ;")
            for b in rects(hit):
                lines.append(f"        RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for m in metals:
        rest = regions[m]
        for pm, hit in (x for v in pins.values() for x in v):
            if pm == m:
                rest = rest - hit
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {kit.lef_names[m]} ;")
        for b in rects(rest):
            lines.append(f"      RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;")
    lines += ["  END", f"END {c.name()}", ""]
    return "\n".join(lines)
