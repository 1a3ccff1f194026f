"""Resistor array: straight rppd or rsil units, `series` in each string and `parallel`
strings, with a dummy unit at each end of the row and a ptap guard ring (the body, port b).

The cell states the value that the kit's ngspice model gives (ResistorKind.unit_ohm):
R = series / parallel x (rsh l / (w + 2 dw) + 2 rz / w). The model counts the width bias dw
twice, so this is lower than the R the PCell prints. Given the value asked for, the cell
finds the unit length on the 5 nm grid; a value that the grid or the kit's minimum length
cannot reach within 1 % raises. Units are straight (b = 0), so the PCells' broken
cases (an even b with ps >= 0.4 um, overlapping segments) cannot arise; 'bar 0' (CntB.h1) is
the model's default b = 0 and is written in the netlist.

Wiring: a string is a serpentine of Metal1 straps between the units' heads. Every string
starts at a bottom head, joined by a Metal1 bus below the row (port a). It ends at a top head
when `series` is odd (Metal1 bus above the row, port r) or at a bottom head when it is even
(Metal2 bus below the a bus, reached by Metal2 stubs from those heads, port r). A dummy unit's
heads and body lie under one Metal1 plate tied to the ring. Resistor bodies are not compared
by LVS, so the bench (benches/prims/res.sp) is what holds R.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, draw_feed, tag
from ..units import Length, Resistance, count
from .guard_ring import draw_ring, min_width
from .route import Box, Canvas

BUS_NM = 1000           # bus width: wiring resistance stays small against low values
EXTBLOCK_NM = 200       # the PCells draw EXTBlock this far beyond the resistor poly
RING_PSD_NM = 100       # the ptap ring's pSD reaches this far inside its Activ


def unit_space(kit) -> int:
    """Poly to poly: each unit's SalBlock (Sal.c beyond its poly) then touches the next."""
    return 2 * kit.rule("Sal.c")


def ring_clear(kit) -> int:
    """Resistor heads and buses to the ring's Activ: EXTBlock keeps EXTB.c from the ring's
    pSD, rounded up to 0.1 um."""
    need = EXTBLOCK_NM + kit.rule("EXTB.c") + RING_PSD_NM
    return -(-need // 100) * 100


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
        res = kit.resistor(self.kind)
        count(self.series, "series", 1)
        count(self.parallel, "parallel", 1)
        value = Resistance.parse(self.value, "value")
        if value.si <= 0:
            raise ValueError(f"value: {value} is not positive")
        w = kit.snap(Length.parse(self.w, "w"))
        if w.nm < res.w_min_nm:
            raise ValueError(f"w: {w} is under the kit's minimum {Length(res.w_min_nm)} "
                             f"for {self.kind}")
        rw = kit.snap(Length.parse(self.ring_width, "ring_width"))
        if rw.nm < min_width(kit):
            raise ValueError(f"ring_width: {rw} is under the minimum {Length(min_width(kit))}")
        l_nm = res.length_nm(w.nm, value.si * self.parallel / self.series)
        l_nm = max(0, int(round(l_nm / kit.grid_nm)) * kit.grid_nm)
        if l_nm < res.l_min_nm:
            raise ValueError(f"value: {value} needs units of {Length(l_nm)}, under the kit's "
                             f"minimum length {Length(res.l_min_nm)}; use more in series or "
                             f"fewer in parallel")
        got = res.unit_ohm(w.nm, l_nm) * self.series / self.parallel
        if abs(got - value.si) > 0.01 * value.si:
            raise ValueError(f"value: {value} is not reached within 1 % on the grid "
                             f"({got:.4g} ohm)")
        for name, v in (("value", value), ("w", w), ("ring_width", rw)):
            object.__setattr__(self, name, v)
        object.__setattr__(self, "_l_nm", l_nm)

    @property
    def l(self) -> Length:
        return Length(self._l_nm)

    @property
    def value_ohm(self) -> float:
        """The value the cell states (the kit's model at the drawn size)."""
        return self.kit.resistor(self.kind).unit_ohm(self.w.nm, self.l.nm) * \
            self.series / self.parallel

    def name(self) -> str:
        v = self.value.si
        text = f"{v / 1e3:g}k" if v >= 1e3 else f"{v:g}"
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
        model = self.kit.resistor(self.kind).model
        return [f"XR{k + 1} {a} {b} b {model} w={self.w} l={self.l} b=0 m=1"
                for k, (a, b) in enumerate(self.nodes())]

    def substrate_ports(self):
        return ("b",)

    def draw_shapes(self, cv):
        k = self.kit
        res = k.resistor(self.kind)
        params = {"w": self.w.pcell(), "l": self.l.pcell(), "b": "0"}
        pcell = cv.layout.create_cell(res.pcell, k.pcell_library, params)
        if pcell is None:
            raise ValueError(f"kit {k.name}: PCell {res.pcell} not found (is KLAYOUT_PATH set?)")
        db = cv.db
        heads = sorted((p.bbox() for p in db.Region(pcell.begin_shapes_rec(cv.index("M1")))
                        .merged().each()), key=lambda b: b.bottom)
        if len(heads) != 2:
            raise ValueError(f"{res.pcell} {params}: expected two Metal1 heads, found {len(heads)}")
        pitch = self.w.nm + unit_space(k)
        n = self.series * self.parallel
        units = []
        for i in range(n + 2):                      # dummy, units, dummy
            x = i * pitch
            cv.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, 0)))
            bot = Box(heads[0].left + x, heads[0].bottom, heads[0].right + x, heads[0].top)
            top = Box(heads[1].left + x, heads[1].bottom, heads[1].right + x, heads[1].top)
            units.append((bot, top))
        # one EXTBlock and one pSD over the whole row: the units' own boxes leave notches
        # under EXTB.b and pSD.b (0.31 um) between them
        for short in ("EXTBlock", "pSD"):
            r = db.Region(pcell.begin_shapes_rec(cv.index(short)))
            if not r.is_empty():
                b = r.bbox()
                cv.rect(short, Box(b.left, b.bottom, b.right + (n + 1) * pitch, b.top))
        dummies, live = [units[0], units[-1]], units[1:-1]
        plates = [cv.rect("M1", Box(b.x1, b.y1, t.x2, t.y2)) for b, t in dummies]
        zone = Box(units[0][0].x1, units[0][0].y1, units[-1][1].x2, units[-1][1].y2)
        # serpentine straps inside each string
        for j in range(self.parallel):
            for i in range(self.series - 1):
                u, v = live[j * self.series + i], live[j * self.series + i + 1]
                side = 1 if i % 2 == 0 else 0         # top, bottom, top ...
                cv.rect("M1", Box(u[side].x1, u[side].y1, v[side].x2, v[side].y2))
        starts = [live[j * self.series][0] for j in range(self.parallel)]
        last = [live[(j + 1) * self.series - 1] for j in range(self.parallel)]
        ends = [u[1] if self.series % 2 else u[0] for u in last]
        space = k.rule("M1.e")
        x1, x2 = live[0][0].x1, live[-1][0].x2
        y_a2 = starts[0].y1 - space
        a_bus = cv.rect("M1", Box(x1, y_a2 - BUS_NM, x2, y_a2))
        for h in starts:
            cv.rect("M1", Box(h.x1, a_bus.y1, h.x2, h.y2))
        if self.series % 2:
            y_r1 = ends[0].y2 + space
            r_bus = cv.rect("M1", Box(x1, y_r1, x2, y_r1 + BUS_NM))
            for h in ends:
                cv.rect("M1", Box(h.x1, h.y1, h.x2, r_bus.y2))
            r_metal = "M1"
        else:
            y_r2 = a_bus.y1 - k.rule("Mn.e")
            r_bus = cv.rect("M2", Box(x1, y_r2 - BUS_NM, x2, y_r2))
            for h in ends:
                cv.rect("M2", Box(h.x1, r_bus.y1, h.x2, h.y2))
                cv.cuts("V1", Box(h.x1, h.y1, h.x2, h.y2), k.rule("V1.c1"), k.rule("V1.c1"))
            r_metal = "M2"
        zone = zone.union(a_bus).union(r_bus) if r_metal == "M1" else zone.union(a_bus)
        ring = draw_ring(cv, zone, "ptap", self.ring_width.nm, clear=ring_clear(k))
        cv.rect("M1", Box(ring["outer"].x1, plates[0].y1, plates[0].x2, plates[0].y2))
        cv.rect("M1", Box(plates[1].x1, plates[1].y1, ring["outer"].x2, plates[1].y2))
        cv.label("M1", a_bus.cx, a_bus.cy, "a")
        cv.label(r_metal, r_bus.cx, r_bus.cy, "r")
        draw_feed(cv, "M1", a_bus)
        draw_feed(cv, r_metal, r_bus)
        cv.label("M1", *ring["net_at"], "b")
