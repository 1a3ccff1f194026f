from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Length, count
from ..canvas import Box, Canvas


# The widest Metal1 strip that keeps M1.e (0.22 um) at the 0.51 um strip pitch of a 0.13 um
# gate. It carries the contacts' current where a strip's Metal2 stops short of a bus.
STRIP_M1_NM = 290


# PLACED PCELL
@dataclass(frozen=True)
class Unit:
    """A placed PCell in the top cell's coordinates."""
    activ: Box
    strips: tuple         # Metal1, even index = source
    fingers: tuple        # GatPoly fingers


def check_device(kit, kind: str, w_finger: Length, l: Length, fingers: int) -> None:
    device = kit.device(kind)
    if w_finger.nm < device.w_min_nm:
        raise ValueError(f"w: finger width {w_finger} is under the kit's minimum "
                         f"{Length(device.w_min_nm)}")
    if w_finger.nm > device.finger_w_max_nm:
        raise ValueError(f"w: finger width {w_finger} is over the PCell's maximum "
                         f"{Length(device.finger_w_max_nm)}; use more fingers")
    if l.nm < device.l_min_nm:
        raise ValueError(f"l: {l} is under the kit's minimum {Length(device.l_min_nm)}")
    count(fingers, "fingers", 1)


def place(canvas: Canvas, kind: str, w_finger: Length, l: Length, fingers: int,
          x: int, y: int) -> Unit:
    """Places one PCell with its Activ lower-left at (x, y) and reads its geometry back."""
    db = canvas.db
    kit = canvas.kit
    device = kit.device(kind)
    params = {"w": Length(w_finger.nm * fingers).pcell(), "l": l.pcell(), "ng": str(fingers)}
    pcell = canvas.layout.create_cell(device.pcell, kit.pcell_library, params)
    if pcell is None:
        raise ValueError(f"kit {kit.name}: PCell {device.pcell} not found in "
                         f"{kit.pcell_library} (is KLAYOUT_PATH set?)")

    def merged(short):
        region = db.Region(pcell.begin_shapes_rec(canvas.index(short))).merged()
        return sorted((poly.bbox() for poly in region.each()), key=lambda box: box.left)

    # instance at the Activ corner
    activ = merged("Activ")
    if len(activ) != 1:
        raise ValueError(f"{device.pcell} {params}: expected one Activ box, found {len(activ)}")
    activ_box = activ[0]
    dx, dy = x - activ_box.left, y - activ_box.bottom
    canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dx, dy)))

    def moved(box):
        return Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)

    # strips and fingers
    strips = tuple(moved(box) for box in merged("M1"))
    fingers_drawn = tuple(moved(box) for box in merged("GatPoly"))
    if len(strips) != fingers + 1 or len(fingers_drawn) != fingers:
        # the PCell drew a broken device (e.g. a finger off the 10 nm grid loses contacts)
        raise ValueError(f"{device.pcell} {params}: drew {len(strips)} strips and "
                         f"{len(fingers_drawn)} fingers for {fingers} fingers")
    return Unit(moved(activ_box), strips, fingers_drawn)


# GATE STRAP AND STRIPS
def gate_strap(canvas: Canvas, unit: Unit, min_w: int = 0, full: bool = False,
               below: bool = False) -> Box:
    """Poly bar, contacts and Metal1 bar over the finger ends; returns the Metal1 bar.

    The kit's PCell draws no gate contact, so every device takes this strap."""
    kit = canvas.kit

    # distances from the Activ edge
    m1_near = kit.rule("M1.b")          # from the strips, which end at the Activ edge
    cnt_near = m1_near + kit.rule("M1.c1")
    cnt_far = cnt_near + kit.rule("Cnt.a")
    m1_far = cnt_far + kit.rule("M1.c1")
    poly_near = kit.rule("Gat.d")
    poly_far = cnt_far + kit.rule("Cnt.d")

    def span(near, far):
        if below:
            return unit.activ.y1 - far, unit.activ.y1 - near
        return unit.activ.y2 + near, unit.activ.y2 + far

    # widen for a contact
    x1, x2 = unit.fingers[0].x1, unit.fingers[-1].x2
    need = max(kit.rule("Cnt.a") + 2 * kit.rule("Cnt.d"), min_w)
    if x2 - x1 < need:
        grow = -(-(need - (x2 - x1)) // (2 * kit.grid_nm)) * kit.grid_nm
        x1, x2 = x1 - grow, x2 + grow

    # poly, contacts, Metal1
    poly_y1, poly_y2 = span(poly_near, poly_far)
    cnt_y1, cnt_y2 = span(cnt_near, cnt_far)
    m1_y1, m1_y2 = span(m1_near, m1_far)
    canvas.rect("GatPoly", Box(x1, poly_y1, x2, poly_y2))
    canvas.cuts("Cont", Box(x1, cnt_y1, x2, cnt_y2), kit.rule("Cnt.d"), 0)
    if full:
        x1, x2 = min(x1, unit.strips[0].cx - 150), max(x2, unit.strips[-1].cx + 150)
    return canvas.rect("M1", Box(x1, m1_y1, x2, m1_y2))


def via1_strip(canvas: Canvas, strip: Box, y1: int, y2: int) -> Box:
    """Widens a Metal1 strip for a Via1 column between y1 and y2; returns the Metal2 box
    over it, whose length the caller extends."""
    kit = canvas.kit
    via = kit.rule("V1.a")
    half1 = STRIP_M1_NM // 2
    half2 = -(-(via + 2 * 35) // 2 // kit.grid_nm) * kit.grid_nm      # 130: Metal2 0.26 wide
    cx = strip.cx
    canvas.rect("M1", Box(cx - half1, strip.y1, cx + half1, strip.y2))
    canvas.cuts("V1", Box(cx - half1, y1, cx + half1, y2), kit.rule("V1.c"), kit.rule("V1.c1"))
    return Box(cx - half2, y1, cx + half2, y2)


# SINGLE TRANSISTOR
@dataclass(frozen=True)
class Mos(Cell):
    kind: str = "nmos"
    w: Length = field(default="1u")         # total width
    l: Length = field(default="0.13u")
    fingers: int = 1

    def __post_init__(self):
        kit = self.kit
        kit.device(self.kind)
        count(self.fingers, "fingers", 1)
        w = Length.parse(self.w, "w")
        l = kit.snap(Length.parse(self.l, "l"))
        w_finger = kit.snap_finger(Length(w.nm // self.fingers) if w.nm % self.fingers == 0
                                   else Length(round(w.nm / self.fingers)))
        check_device(kit, self.kind, w_finger, l, self.fingers)
        object.__setattr__(self, "w", Length(w_finger.nm * self.fingers))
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

    def draw_into(self, canvas: Canvas, x: int = 0, y: int = 0) -> dict:
        """Draws the device with its bars; returns 'zone' (the device's own shapes) and 'unit'.

        The PCell draws no body tap: a guard ring around the zone ties the body."""
        kit = canvas.kit
        unit = place(canvas, self.kind, self.w_finger, self.l, self.fingers, x, y)
        gate = gate_strap(canvas, unit)

        # source bar below
        bottom = unit.activ.y1
        source_y2 = bottom - kit.rule("M1.b")            # clear of drain strip ends
        source_y1 = source_y2 - 2 * kit.rule("M1.a")
        sources = unit.strips[0::2]
        for strip in sources:
            canvas.rect("M1", Box(strip.x1, source_y1, strip.x2, strip.y1))
        source_bar = canvas.rect("M1", Box(sources[0].x1, source_y1, sources[-1].x2, source_y2))

        # Metal2 drain bar
        drain_y1 = gate.y2 + kit.rule("Mn.b")
        drain_y2 = drain_y1 + 2 * kit.rule("Mn.a")
        drains = unit.strips[1::2]
        enclosure = kit.rule("V1.c1")
        drain_strips = []
        for strip in drains:
            metal2 = via1_strip(canvas, strip, strip.y1 + enclosure, strip.y2 - enclosure)
            drain_strips.append(canvas.rect("M2", Box(metal2.x1, metal2.y1 - enclosure,
                                                      metal2.x2, drain_y2)))
        drain_bar = canvas.rect("M2", Box(drain_strips[0].x1, drain_y1, drain_strips[-1].x2,
                                          drain_y2))

        # labels and zone
        canvas.label("M1", gate.cx, gate.cy, "g")
        canvas.label("M1", source_bar.cx, source_bar.cy, "s")
        canvas.label("M2", drain_bar.cx, drain_bar.cy, "d")
        zone = unit.activ.union(gate).union(source_bar).union(drain_bar)
        for finger in unit.fingers:
            zone = zone.union(finger)
        return {"zone": zone, "unit": unit}

    def substrate_ports(self):
        return ("b",) if self.kind == "nmos" else ()

    def draw_shapes(self, canvas):
        self.draw_into(canvas)
