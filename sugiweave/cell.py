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

    def substrate_ports(self) -> tuple[str, ...]:
        """Ports tied to the substrate: two such cells in one layout share that net."""
        return ()

    def children(self) -> tuple:
        """The cells that body() instantiates."""
        return ()

    def netlist(self) -> str:
        """This cell's subcircuit after those of every cell below it, each written once."""
        done, out = {}, []

        def walk(c):
            for child in c.children():
                walk(child)
            name = c.name()
            if name in done:
                if done[name] != c:
                    raise ValueError(f"{self.name()}: two different cells are named {name}")
                return
            done[name] = c
            out.append(c.spice())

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
        from .cells.route import Canvas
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


_DRAWN: dict = {}     # id(layout) -> (layout, {name: the Cell drawn under it})

WIDE_NM = 10000       # lines wider than this take the wide-line space (M1.f, Mn.f)
FEED_METALS = ("M1", "M2", "M3")
FEED_NM = 2000        # length of a bus's feed pin, centred on the bus
BODY_METALS = ("M1", "M2", "M3", "M4")   # kept off resistor bodies and MIM plates
CLOSE_NM = 1000       # gaps between bodies under twice this are blocked too


def place_origin(cell) -> None:
    """Moves everything so that the cell's box starts at (0, 0): LEF ORIGIN 0 0."""
    import klayout.db as db
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))


def draw_feed(canvas, metal: str, bus) -> None:
    """Marks the centre of a current-carrying bus as its pin: fed there, each half of the bus
    carries half the current of an end-fed one."""
    from .cells.route import Box
    grid = canvas.kit.grid_nm
    cx = bus.cx // grid * grid
    canvas.rect(metal + ".pin", Box(max(bus.x1, cx - FEED_NM // 2), bus.y1,
                                    min(bus.x2, cx + FEED_NM // 2), bus.y2))


def short_names(kit, layout) -> dict:
    """Layer index -> the kit's short name, for the layers of layout that the kit names."""
    out = {}
    for short in kit.layer_names:
        lay = kit.layer(short)
        index = layout.find_layer(lay.layer, lay.datatype)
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
        wide = not region.merged().sized(-(WIDE_NM // 2)).is_empty()
        grown = region.bbox().enlarged(kit.edge_margin_nm(short, wide))
        outline = grown if outline is None else outline + grown
    if outline is None:
        raise ValueError(f"{canvas.cell.name}: nothing drawn")
    canvas.cell.shapes(canvas.index("boundary")).insert(outline)


def lef_text(c: Cell, layout, cell) -> str:
    """LEF MACRO: SIZE from the boundary; each port's PIN on its labelled metal, cut to the
    feed shape where one is drawn; OBS as described in the cell family docs."""
    import klayout.db as db
    kit = c.kit
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{c.name()}: the cell box {box} does not start at (0, 0)")
    um = layout.dbu

    def f(v):
        return f"{v * um:.3f}"

    def recursive(short):
        index = layout.find_layer(kit.layer(short).layer, kit.layer(short).datatype)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    def local(short):
        index = layout.find_layer(kit.layer(short).layer, kit.layer(short).datatype)
        return db.Region() if index is None else db.Region(cell.shapes(index))

    # metal and labelled pins
    metals = ["M1", "M2", "M3", "M4", "M5", "TM1"]
    regions = {m: recursive(m).merged() for m in metals}
    pins = {}
    for m in metals:
        text_layer = kit.layer(m + ".text")
        index = layout.find_layer(text_layer.layer, text_layer.datatype)
        if index is None:
            continue
        feeds = local(m + ".pin") if m in FEED_METALS else db.Region()
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            hit = regions[m].interacting(probe)
            if hit.is_empty():
                raise ValueError(f"{c.name()}: label {text.string!r} on {m} lies on no {m} shape")
            feed = feeds.interacting(probe)
            if not feed.is_empty():
                hit = hit & feed
            pins.setdefault(text.string, []).append((m, hit))
    missing = [p for p in c.ports() if p not in pins]
    if missing:
        raise ValueError(f"{c.name()}: ports without a labelled shape: {', '.join(missing)}")

    def rects(region):
        out = []
        for poly in region.merged().decompose_trapezoids_to_region().each():
            if not poly.is_box():
                raise ValueError(f"{c.name()}: non-rectangular metal {poly}")
            out.append(poly.bbox())
        return sorted(out, key=lambda b: (b.left, b.bottom, b.right, b.top))

    # obstructions
    # A layer the cell draws is blocked over the whole box except above the pins of its own
    # and lower layers, so a router reaches every pin from above. Resistor bodies and MIM
    # plates block Metal1 to Metal4 even above a pin.
    pin_metal = {m: db.Region() for m in metals}
    for port in pins.values():
        for m, hit in port:
            pin_metal[m] += hit
    bodies = recursive("PolyRes") + recursive("MIM").sized(kit.rule("MIM.c"))
    bodies = bodies.merged().sized(CLOSE_NM).sized(-CLOSE_NM)
    whole = db.Region(box)
    access = db.Region()
    obs = {}
    for m in metals:
        access += pin_metal[m]
        blocked = whole - access if not regions[m].is_empty() else db.Region()
        blocked += regions[m]
        if m in BODY_METALS:
            blocked += bodies
        obs[m] = (blocked - pin_metal[m]).merged()

    lines = [f"# generated by sugiweave/draw.py from {type(c).__module__}.{type(c).__name__}; "
             f"do not edit (make update-lef)",
             f"MACRO {c.name()}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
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
        if obs[m].is_empty():
            continue
        lines.append(f"    LAYER {kit.lef_names[m]} ;")
        for b in rects(obs[m]):
            lines.append(f"      RECT {f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)} ;")
    lines += ["  END", f"END {c.name()}", ""]
    return "\n".join(lines)
