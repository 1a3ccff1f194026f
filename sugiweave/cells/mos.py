"""One SG13_dev nmos/pmos PCell with its gate strap, source bar and drain bar.

The PCell draws Activ, GatPoly fingers, Cont and Metal1 source/drain strips (S D S ... from
the left, so an even finger count puts sources at both ends). It draws no gate contact and
no body tap: the gate strap is added here; the body tap is the guard ring's (guard_ring.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Length, count
from .route import Box, Canvas


@dataclass(frozen=True)
class Unit:
    """A placed PCell: its Activ box, the Metal1 strips (left to right; even index = source)
    and the poly fingers, in the top cell's coordinates."""
    activ: Box
    strips: tuple
    fingers: tuple


def check_device(kit, kind: str, w_finger: Length, l: Length, fingers: int) -> None:
    dev = kit.device(kind)
    if w_finger.nm < dev.w_min_nm:
        raise ValueError(f"w: finger width {w_finger} is under the kit's minimum "
                         f"{Length(dev.w_min_nm)}")
    if w_finger.nm > dev.finger_w_max_nm:
        raise ValueError(f"w: finger width {w_finger} is over the PCell's maximum "
                         f"{Length(dev.finger_w_max_nm)}; use more fingers")
    if l.nm < dev.l_min_nm:
        raise ValueError(f"l: {l} is under the kit's minimum {Length(dev.l_min_nm)}")
    count(fingers, "fingers", 1)


def place(cv: Canvas, kind: str, w_finger: Length, l: Length, fingers: int,
          x: int, y: int) -> Unit:
    """Places one PCell with its Activ lower-left at (x, y) and reads its geometry back."""
    db = cv.db
    kit = cv.kit
    dev = kit.device(kind)
    params = {"w": Length(w_finger.nm * fingers).pcell(), "l": l.pcell(), "ng": str(fingers)}
    pcell = cv.layout.create_cell(dev.pcell, kit.pcell_library, params)
    if pcell is None:
        raise ValueError(f"kit {kit.name}: PCell {dev.pcell} not found in "
                         f"{kit.pcell_library} (is KLAYOUT_PATH set?)")

    def merged(short):
        r = db.Region(pcell.begin_shapes_rec(cv.index(short))).merged()
        return sorted((p.bbox() for p in r.each()), key=lambda b: b.left)

    activ = merged("Activ")
    if len(activ) != 1:
        raise ValueError(f"{dev.pcell} {params}: expected one Activ box, found {len(activ)}")
    a = activ[0]
    dx, dy = x - a.left, y - a.bottom
    cv.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dx, dy)))

    def box(b):
        return Box(b.left + dx, b.bottom + dy, b.right + dx, b.top + dy)

    strips = tuple(box(b) for b in merged("M1"))
    fingers_drawn = tuple(box(b) for b in merged("GatPoly"))
    if len(strips) != fingers + 1 or len(fingers_drawn) != fingers:
        # the PCell drew a broken device (e.g. a finger off the 10 nm grid loses contacts)
        raise ValueError(f"{dev.pcell} {params}: drew {len(strips)} strips and "
                         f"{len(fingers_drawn)} fingers for {fingers} fingers")
    return Unit(box(a), strips, fingers_drawn)


def gate_strap(cv: Canvas, unit: Unit, min_w: int = 0, full: bool = False,
               below: bool = False) -> Box:
    """Poly bar over the finger ends above Activ (below it with below=True), contacts, Metal1
    bar; returns the Metal1 bar.

    Distances from the Activ edge come from the rules: poly at Gat.d; the Metal1 bar at M1.b
    from the source/drain strips (which end at the Activ edge); contacts at M1.c1 inside it."""
    k = cv.kit
    m1_near = k.rule("M1.b")
    cnt_near = m1_near + k.rule("M1.c1")
    cnt_far = cnt_near + k.rule("Cnt.a")
    m1_far = cnt_far + k.rule("M1.c1")
    poly_near = k.rule("Gat.d")
    poly_far = cnt_far + k.rule("Cnt.d")

    def span(near, far):
        if below:
            return unit.activ.y1 - far, unit.activ.y1 - near
        return unit.activ.y2 + near, unit.activ.y2 + far

    x1, x2 = unit.fingers[0].x1, unit.fingers[-1].x2
    need = max(k.rule("Cnt.a") + 2 * k.rule("Cnt.d"), min_w)
    if x2 - x1 < need:
        grow = -(-(need - (x2 - x1)) // (2 * k.grid_nm)) * k.grid_nm
        x1, x2 = x1 - grow, x2 + grow
    poly_y1, poly_y2 = span(poly_near, poly_far)
    cnt_y1, cnt_y2 = span(cnt_near, cnt_far)
    m1_y1, m1_y2 = span(m1_near, m1_far)
    cv.rect("GatPoly", Box(x1, poly_y1, x2, poly_y2))
    cv.cuts("Cont", Box(x1, cnt_y1, x2, cnt_y2), k.rule("Cnt.d"), 0)
    if full:
        x1, x2 = min(x1, unit.strips[0].cx - 150), max(x2, unit.strips[-1].cx + 150)
    return cv.rect("M1", Box(x1, m1_y1, x2, m1_y2))


def via1_strip(cv: Canvas, strip: Box, y1: int, y2: int) -> Box:
    """Widens a Metal1 strip to carry a Via1 column between y1 and y2 and covers it with a
    Metal2 strip; returns the Metal2 box (its own length is the caller's to extend)."""
    k = cv.kit
    half1 = k.rule("V1.a") // 2 + k.rule("V1.c")          # 105: Metal1 around the via
    half2 = -(-(k.rule("V1.a") + 2 * 35) // 2 // k.grid_nm) * k.grid_nm  # 130: Metal2 0.26 wide
    cx = strip.cx
    cv.rect("M1", Box(cx - half1, strip.y1, cx + half1, strip.y2))
    cv.cuts("V1", Box(cx - half1, y1, cx + half1, y2), k.rule("V1.c"), k.rule("V1.c1"))
    return Box(cx - half2, y1, cx + half2, y2)


@dataclass(frozen=True)
class Mos(Cell):
    """One transistor: kind nmos/pmos, total width w, length l, fingers (ng)."""
    kind: str = "nmos"
    w: Length = field(default="1u")
    l: Length = field(default="0.13u")
    fingers: int = 1

    def __post_init__(self):
        kit = self.kit
        kit.device(self.kind)
        count(self.fingers, "fingers", 1)
        w = Length.parse(self.w, "w")
        l = kit.snap(Length.parse(self.l, "l"))
        wf = kit.snap_finger(Length(w.nm // self.fingers) if w.nm % self.fingers == 0
                             else Length(round(w.nm / self.fingers)))
        check_device(kit, self.kind, wf, l, self.fingers)
        object.__setattr__(self, "w", Length(wf.nm * self.fingers))
        object.__setattr__(self, "l", l)

    @property
    def w_finger(self) -> Length:
        return Length(self.w.nm // self.fingers)

    def name(self) -> str:
        return f"mos_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}"

    def ports(self):
        return ("d", "g", "s", "b")

    def device_line(self, ref: str, d: str, g: str, s: str, b: str) -> str:
        model = self.kit.device(self.kind).model
        return f"{ref} {d} {g} {s} {b} {model} w={self.w} l={self.l} ng={self.fingers} m=1"

    def body(self):
        return [self.device_line("XM1", "d", "g", "s", "b")]

    def draw_into(self, cv: Canvas, x: int = 0, y: int = 0) -> dict:
        """Device, gate strap (label g), source bar below (s), drain bar on Metal2 above (d).
        Returns the boxes a caller needs: 'zone' (all of the device's own shapes)."""
        k = cv.kit
        u = place(cv, self.kind, self.w_finger, self.l, self.fingers, x, y)
        gate = gate_strap(cv, u)
        bottom = u.activ.y1
        s_y2 = bottom - k.rule("M1.b")            # clear of the drain strips' ends
        s_y1 = s_y2 - 2 * k.rule("M1.a")
        sources = u.strips[0::2]
        for st in sources:
            cv.rect("M1", Box(st.x1, s_y1, st.x2, st.y1))
        sbar = cv.rect("M1", Box(sources[0].x1, s_y1, sources[-1].x2, s_y2))
        # drains: Via1 columns up to a Metal2 bar above the gate strap
        d_y1 = gate.y2 + k.rule("Mn.b")
        d_y2 = d_y1 + 2 * k.rule("Mn.a")
        drains = u.strips[1::2]
        enc = k.rule("V1.c1")
        m2 = []
        for st in drains:
            v = via1_strip(cv, st, st.y1 + enc, st.y2 - enc)
            m2.append(cv.rect("M2", Box(v.x1, v.y1 - enc, v.x2, d_y2)))
        dbar = cv.rect("M2", Box(m2[0].x1, d_y1, m2[-1].x2, d_y2))
        cv.label("M1", gate.cx, gate.cy, "g")
        cv.label("M1", sbar.cx, sbar.cy, "s")
        cv.label("M2", dbar.cx, dbar.cy, "d")
        zone = u.activ.union(gate).union(sbar).union(dbar)
        for f in u.fingers:
            zone = zone.union(f)
        return {"zone": zone, "unit": u}

    def substrate_ports(self):
        return ("b",) if self.kind == "nmos" else ()

    def draw_shapes(self, cv):
        self.draw_into(cv)
