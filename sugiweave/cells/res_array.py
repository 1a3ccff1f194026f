from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, draw_feed, tag
from ..units import Length, Resistance, count
from .guard_ring import draw_ring, min_width
from ..canvas import Box

# DIMENSIONS AND CLEARANCES
BUS_NM = 1000           # wide, for low values


def unit_space(kit) -> int:
    """Poly to poly: each unit's SalBlock (Sal.c beyond its poly) then touches the next."""
    return 2 * kit.rule("Sal.c")


# ARRAY CELL
@dataclass(frozen=True)
class ResArray(Cell):
    kind: str = "rppd"
    value: Resistance = field(default="50k")       # asked for; value_ohm is what is stated
    w: Length = field(default="0.5u")
    series: int = 1
    parallel: int = 1
    ring_width: Length = field(default="0.36u")

    def __post_init__(self):
        kit = self.kit
        resistor = kit.resistor(self.kind)
        count(self.series, "series", 1)
        count(self.parallel, "parallel", 1)
        value = Resistance.parse(self.value, "value")
        if value.si <= 0:
            raise ValueError(f"value: {value} is not positive")
        w = kit.snap(Length.parse(self.w, "w"))
        if w.nm < resistor.w_min_nm:
            raise ValueError(f"w: {w} is under the kit's minimum {Length(resistor.w_min_nm)} "
                             f"for {self.kind}")
        ring_width = kit.snap(Length.parse(self.ring_width, "ring_width"))
        if ring_width.nm < min_width(kit):
            raise ValueError(f"ring_width: {ring_width} is under the minimum "
                             f"{Length(min_width(kit))}")

        # unit length on grid
        l_nm = resistor.length_nm(w.nm, value.si * self.parallel / self.series)
        l_nm = max(0, int(round(l_nm / kit.grid_nm)) * kit.grid_nm)
        if l_nm < resistor.l_min_nm:
            raise ValueError(f"value: {value} needs units of {Length(l_nm)}, under the kit's "
                             f"minimum length {Length(resistor.l_min_nm)}; use more in series or "
                             f"fewer in parallel")
        got = resistor.unit_ohm(w.nm, l_nm) * self.series / self.parallel
        if abs(got - value.si) > 0.01 * value.si:
            raise ValueError(f"value: {value} is not reached within 1 % on the grid "
                             f"({got:.4g} ohm)")
        for name, snapped in (("value", value), ("w", w), ("ring_width", ring_width)):
            object.__setattr__(self, name, snapped)
        object.__setattr__(self, "_l_nm", l_nm)

    @property
    def l(self) -> Length:
        return Length(self._l_nm)

    @property
    def value_ohm(self) -> float:
        """The value the cell states, from the kit's ngspice model at the drawn size.

        The model counts the width bias dw twice, so this is lower than the R the PCell prints."""
        return self.kit.resistor(self.kind).unit_ohm(self.w.nm, self.l.nm) * \
            self.series / self.parallel

    def name(self) -> str:
        value = self.value.si
        text = f"{value / 1e3:g}k" if value >= 1e3 else f"{value:g}"
        return (f"res_{self.kind}_{text.replace('.', 'p')}_w{tag(self.w)}"
                f"_s{self.series}_p{self.parallel}")

    def ports(self):
        return ("a", "r", "b")

    def nodes(self):
        """(start, end) node of every unit, string by string."""
        out = []
        for j in range(self.parallel):
            prev = "a"
            for i in range(self.series):
                nxt = "r" if i == self.series - 1 else f"n{j + 1}_{i + 1}"
                out.append((prev, nxt))
                prev = nxt
        return out

    def body(self):
        # Units are straight (b = 0), which keeps clear of the PCell's broken cases (an even b
        # with ps >= 0.4 um, overlapping segments). LVS does not compare resistor bodies, so
        # the bench benches/prims/res.sp holds R.
        model = self.kit.resistor(self.kind).model
        return [f"XR{i + 1} {start} {end} b {model} w={self.w} l={self.l} b=0 m=1"
                for i, (start, end) in enumerate(self.nodes())]

    def substrate_ports(self):
        return ("b",)

    def draw_shapes(self, canvas):
        kit = self.kit
        resistor = kit.resistor(self.kind)
        params = {"w": self.w.pcell(), "l": self.l.pcell(), "b": "0"}
        pcell = canvas.layout.create_cell(resistor.pcell, kit.pcell_library, params)
        if pcell is None:
            raise ValueError(f"kit {kit.name}: PCell {resistor.pcell} not found (is "
                             f"KLAYOUT_PATH set?)")
        db = canvas.db
        heads = sorted((poly.bbox() for poly in
                        db.Region(pcell.begin_shapes_rec(canvas.index("M1"))).merged().each()),
                       key=lambda box: box.bottom)
        if len(heads) != 2:
            raise ValueError(f"{resistor.pcell} {params}: expected two Metal1 heads, found "
                             f"{len(heads)}")

        # dummy, units, dummy
        pitch = self.w.nm + unit_space(kit)
        unit_count = self.series * self.parallel
        units = []
        for i in range(unit_count + 2):
            x = i * pitch
            canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, 0)))
            bottom = Box(heads[0].left + x, heads[0].bottom, heads[0].right + x, heads[0].top)
            top = Box(heads[1].left + x, heads[1].bottom, heads[1].right + x, heads[1].top)
            units.append((bottom, top))

        # One EXTBlock and one pSD cover the whole row, because the units' own boxes leave
        # notches under EXTB.b and pSD.b (0.31 um) between them.
        for short in ("EXTBlock", "pSD"):
            region = db.Region(pcell.begin_shapes_rec(canvas.index(short)))
            if not region.is_empty():
                box = region.bbox()
                canvas.rect(short, Box(box.left, box.bottom,
                                       box.right + (unit_count + 1) * pitch, box.top))

        # dummy plates
        dummies, live = [units[0], units[-1]], units[1:-1]
        plates = [canvas.rect("M1", Box(bottom.x1, bottom.y1, top.x2, top.y2))
                  for bottom, top in dummies]
        zone = Box(units[0][0].x1, units[0][0].y1, units[-1][1].x2, units[-1][1].y2)

        # serpentine straps
        for j in range(self.parallel):
            for i in range(self.series - 1):
                first, second = live[j * self.series + i], live[j * self.series + i + 1]
                side = 1 if i % 2 == 0 else 0         # alternating top, bottom
                canvas.rect("M1", Box(first[side].x1, first[side].y1, second[side].x2,
                                      second[side].y2))

        # a bus
        starts = [live[j * self.series][0] for j in range(self.parallel)]
        last = [live[(j + 1) * self.series - 1] for j in range(self.parallel)]
        ends = [unit[1] if self.series % 2 else unit[0] for unit in last]
        space = kit.rule("M1.e")
        x1, x2 = live[0][0].x1, live[-1][0].x2
        y_a2 = starts[0].y1 - space
        a_bus = canvas.rect("M1", Box(x1, y_a2 - BUS_NM, x2, y_a2))
        for head in starts:
            canvas.rect("M1", Box(head.x1, a_bus.y1, head.x2, head.y2))

        # r bus
        if self.series % 2:
            # odd count, Metal1 bus above
            y_r1 = ends[0].y2 + space
            r_bus = canvas.rect("M1", Box(x1, y_r1, x2, y_r1 + BUS_NM))
            for head in ends:
                canvas.rect("M1", Box(head.x1, head.y1, head.x2, r_bus.y2))
            r_metal = "M1"
        else:
            # even count, Metal2 bus below
            y_r2 = a_bus.y1 - kit.rule("Mn.e")
            r_bus = canvas.rect("M2", Box(x1, y_r2 - BUS_NM, x2, y_r2))
            for head in ends:
                canvas.rect("M2", Box(head.x1, r_bus.y1, head.x2, head.y2))
                canvas.cuts("V1", Box(head.x1, head.y1, head.x2, head.y2), kit.rule("V1.c1"),
                            kit.rule("V1.c1"))
            r_metal = "M2"

        # ring, labels, feed pins
        zone = zone.union(a_bus).union(r_bus) if r_metal == "M1" else zone.union(a_bus)
        ring = draw_ring(canvas, zone, "ptap", self.ring_width.nm)
        canvas.rect("M1", Box(ring["outer"].x1, plates[0].y1, plates[0].x2, plates[0].y2))
        canvas.rect("M1", Box(plates[1].x1, plates[1].y1, ring["outer"].x2, plates[1].y2))
        canvas.label("M1", a_bus.cx, a_bus.cy, "a")
        canvas.label(r_metal, r_bus.cx, r_bus.cy, "r")
        draw_feed(canvas, "M1", a_bus)
        draw_feed(canvas, r_metal, r_bus)
        canvas.label("M1", *ring["net_at"], "b")
