from __future__ import annotations

from dataclasses import dataclass

from . import kit as kits
from .canvas import Box, Canvas
from .units import Length


def tag(length: Length) -> str:
    """A length for a cell name: 7500 nm -> '7p5', 130 nm -> '0p13' (um, 'p' for the point)."""
    text = f"{length.nm / 1000:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


# BASE CLASS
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
        raise NotImplementedError

    def spice(self) -> str:
        lines = [f"* {self.name()}: written by sugiweave from {type(self).__name__}",
                 f".subckt {self.name()} {' '.join(self.ports())}"]
        lines += self.body()
        lines += [f".ends {self.name()}", ""]
        return "\n".join(lines)

    def substrate_ports(self) -> tuple[str, ...]:
        """Ports tied to the substrate, which two such cells in one layout share."""
        return ()

    def children(self) -> tuple:
        """The cells that body() instantiates."""
        return ()

    def netlist(self) -> str:
        """This cell's subcircuit after those of every cell below it, each written once."""
        done, out = {}, []

        def walk(cell):
            for child in cell.children():
                walk(child)
            name = cell.name()
            if name in done:
                if done[name] != cell:
                    raise ValueError(f"{self.name()}: two different cells are named {name}")
                return
            done[name] = cell
            out.append(cell.spice())

        walk(self)
        return "".join(out)

    def draw(self, layout):
        """The klayout.db cell of this name in layout, drawn on the first call only."""
        cell = layout.cell(self.name())
        if cell is not None:
            drawn = _DRAWN.get(id(layout), (None, {}))[1].get(self.name())
            if drawn != self:
                raise ValueError(f"{self.name()}: the layout holds a different cell of this name")
            return cell

        cell = layout.create_cell(self.name())
        canvas = Canvas(layout, cell, self.kit)
        self.draw_shapes(canvas)
        draw_boundary(canvas)
        place_origin(cell)
        _DRAWN.setdefault(id(layout), (layout, {}))[1][self.name()] = self
        return cell

    def draw_shapes(self, canvas) -> None:
        raise NotImplementedError

    def lef(self, layout, cell) -> str:
        return lef_text(self, layout, cell)


# DRAW CACHE AND CONSTANTS
_DRAWN: dict = {}     # drawn cells by layout id

METALS = ("M1", "M2", "M3", "M4", "M5", "TM1")
FEED_NM = 2000        # feed pin length, bus centre
BODY_METALS = ("M1", "M2", "M3", "M4")   # blocked over resistor bodies
CLOSE_NM = 1000       # gaps between bodies under twice this are blocked too


# BOUNDARY AND FEED PINS
def place_origin(cell) -> None:
    """Moves everything so that the cell's box starts at (0, 0), the LEF ORIGIN."""
    import klayout.db as db
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))


def draw_feed(canvas, metal: str, bus) -> None:
    """Draws the pin shape at the centre of a current-carrying bus.

    Fed there, each half of the bus carries half the current of an end-fed one."""
    grid = canvas.kit.grid_nm
    cx = bus.cx // grid * grid
    canvas.rect(metal + ".pin", Box(max(bus.x1, cx - FEED_NM // 2), bus.y1,
                                    min(bus.x2, cx + FEED_NM // 2), bus.y2))


def short_names(kit, layout) -> dict:
    """Layer index -> the kit's short name, for the layers of layout that the kit names."""
    out = {}
    for short in kit.layer_names:
        layer = kit.layer(short)
        index = layout.find_layer(layer.layer, layer.datatype)
        if index is not None:
            out[index] = short
    return out


def draw_boundary(canvas) -> None:
    """prBoundary around every shape, each layer its edge margin inside it."""
    db = canvas.db
    kit = canvas.kit
    names = short_names(kit, canvas.layout)
    outline = None
    for index in canvas.layout.layer_indexes():
        region = db.Region(canvas.cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        short = names.get(index, "")
        wide_nm = kit.wide_line_nm(short)
        wide = wide_nm is not None and not region.merged().sized(-(wide_nm // 2)).is_empty()
        grown = region.bbox().enlarged(kit.edge_margin_nm(short, wide))
        outline = grown if outline is None else outline + grown
    if outline is None:
        raise ValueError(f"{canvas.cell.name}: nothing drawn")
    canvas.cell.shapes(canvas.index("boundary")).insert(outline)


# LEF ABSTRACT
def lef_text(source: Cell, layout, cell) -> str:
    """LEF MACRO of a drawn cell: SIZE from the boundary, a PIN a port, OBS a metal."""
    import klayout.db as db
    kit = source.kit
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{source.name()}: the cell box {box} does not start at (0, 0)")
    dbu = layout.dbu

    def um(value):
        return f"{value * dbu:.3f}"

    def layer_index(short):
        return layout.find_layer(kit.layer(short).layer, kit.layer(short).datatype)

    def recursive(short):
        index = layer_index(short)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    # labelled pins
    regions = {metal: recursive(metal).merged() for metal in METALS}
    pins = {}
    for metal in METALS:
        index = layer_index(metal + ".text")
        if index is None:
            continue

        # feed shapes of the top cell only
        feed_index = layer_index(metal + ".pin") if metal + ".pin" in kit.layer_names else None
        feeds = db.Region() if feed_index is None else db.Region(cell.shapes(feed_index))
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            hit = regions[metal].interacting(probe)
            if hit.is_empty():
                raise ValueError(f"{source.name()}: label {text.string!r} on {metal} lies on no "
                                 f"{metal} shape")
            # feed shape is the pin
            feed = feeds.interacting(probe)
            if not feed.is_empty():
                hit = hit & feed
            pins.setdefault(text.string, []).append((metal, hit))
    missing = [port for port in source.ports() if port not in pins]
    if missing:
        raise ValueError(f"{source.name()}: ports without a labelled shape: {', '.join(missing)}")

    def rects(region):
        out = []
        for poly in region.merged().decompose_trapezoids_to_region().each():
            if not poly.is_box():
                raise ValueError(f"{source.name()}: non-rectangular metal {poly}")
            out.append(poly.bbox())
        return sorted(out, key=lambda rect: (rect.left, rect.bottom, rect.right, rect.top))

    # obstructions per metal
    pin_metal = {metal: db.Region() for metal in METALS}
    for port in pins.values():
        for metal, hit in port:
            pin_metal[metal] += hit

    # Resistor bodies and MIM plates block Metal1 to Metal4 even above a pin.
    bodies = recursive("PolyRes") + recursive("MIM").sized(kit.rule("MIM.c"))
    bodies = bodies.merged().sized(CLOSE_NM).sized(-CLOSE_NM)
    whole = db.Region(box)
    access = db.Region()
    obs = {}
    for metal in METALS:
        # A drawn layer is blocked except above the pins of its own and lower layers, so a
        # router reaches every pin from above.
        access += pin_metal[metal]
        blocked = whole - access if not regions[metal].is_empty() else db.Region()
        blocked += regions[metal]
        if metal in BODY_METALS:
            blocked += bodies
        obs[metal] = (blocked - pin_metal[metal]).merged()

    # macro text
    origin = f"{type(source).__module__}.{type(source).__name__}"
    lines = [f"# generated by sugiweave/draw.py from {origin}; do not edit (make update-lef)",
             f"MACRO {source.name()}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;"]
    for port in source.ports():
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for metal, hit in pins[port]:
            lines.append(f"      LAYER {kit.lef_names[metal]} ;")
            for rect in rects(hit):
                lines.append(f"        RECT {um(rect.left)} {um(rect.bottom)} {um(rect.right)} "
                             f"{um(rect.top)} ;")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        if obs[metal].is_empty():
            continue
        lines.append(f"    LAYER {kit.lef_names[metal]} ;")
        for rect in rects(obs[metal]):
            lines.append(f"      RECT {um(rect.left)} {um(rect.bottom)} {um(rect.right)} "
                         f"{um(rect.top)} ;")
    lines += ["  END", f"END {source.name()}", ""]
    return "\n".join(lines)
