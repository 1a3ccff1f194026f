from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell
from ..units import Length
from .mos import Mos
from ..canvas import Box, Canvas

TAP_FOR = {"nmos": "ptap", "pmos": "ntap"}


def min_width(kit) -> int:
    # A contact row in Activ. The ntap ring draws no nBuLay, so NBL.a (1 um for the kit's
    # ntap1 cell) does not bind it.
    return kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")


def psd_reach(kit) -> int:
    """How far a ptap ring's pSD reaches beyond its Activ (pSD.c1). The ring's contacts sit
    further inside, so Cnt.g2 holds as well."""
    return kit.rule("pSD.c1")


def keep_out(canvas: Canvas, tap: str, width: int) -> list[tuple[str, object, int]]:
    """(rule, region of the drawn shapes it applies to, space from them to the ring's Activ).

    The ring is Activ with contacts under a Metal1 strap of its own width. An ntap ring is
    N+ Activ in NWell; a ptap ring is P+ Activ whose pSD reaches psd_reach() beyond it."""
    kit = canvas.kit
    activ, psd, poly = (canvas.region(short) for short in ("Activ", "pSD", "GatPoly"))
    metal = "M1.e" if width > 300 else "M1.b"      # M1.e: a line wider than 0.3 um
    out = [("Act.b", activ, kit.rule("Act.b")), ("Gat.d", poly, kit.rule("Gat.d")),
           (metal, canvas.region("M1"), kit.rule(metal))]
    if tap == "ntap":
        out.append(("pSD.d1", psd, kit.rule("pSD.d1")))
    else:
        reach = psd_reach(kit)
        out += [("pSD.d", activ - psd, kit.rule("pSD.d") + reach),
                ("pSD.j", (poly & activ) - psd, kit.rule("pSD.j") + reach),
                ("pSD.b", psd, kit.rule("pSD.b") + reach),
                ("EXTB.c", canvas.region("EXTBlock"), kit.rule("EXTB.c") + reach)]
    return out


def ring_inner(canvas: Canvas, zone: Box, tap: str, width: int) -> Box:
    """The ring's inner Activ edge on each side: the zone itself, and each rule's space
    from the shapes it applies to, whichever binds, on the grid."""
    grid = canvas.kit.grid_nm
    inner = zone
    for _, region, space in keep_out(canvas, tap, width):
        if region.is_empty():
            continue
        box = region.bbox()
        inner = inner.union(Box(box.left, box.bottom, box.right, box.top).grow(space))
    return Box(inner.x1 // grid * grid, inner.y1 // grid * grid, -(-inner.x2 // grid) * grid,
               -(-inner.y2 // grid) * grid)


def draw_ring(canvas: Canvas, zone: Box, tap: str, width: int) -> dict:
    """A closed ring around zone and clear of every shape drawn so far (ring_inner); returns
    its 'outer' and 'inner' Activ boxes and 'net_at', a point on its Metal1 strap for the
    body label."""
    kit = canvas.kit
    if tap not in ("ptap", "ntap"):
        raise ValueError(f"tap: unknown ring kind {tap!r} (ptap or ntap)")
    if width < min_width(kit):
        raise ValueError(f"width: ring width {Length(width)} is under the minimum "
                         f"{Length(min_width(kit))} (Cnt.a + 2 Cnt.c)")

    # ring outline
    inner = ring_inner(canvas, zone, tap, width)
    outer = inner.grow(width)

    # sides, corners top and bottom
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1),
             Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2),
             Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    enclosure = (width - kit.rule("Cnt.a")) // 2 // kit.grid_nm * kit.grid_nm
    for side in sides:
        canvas.rect("Activ", side)
        canvas.rect("M1", side)
        canvas.cuts("Cont", side, enclosure, enclosure)

    # implant or well
    if tap == "ptap":
        for side in sides:
            canvas.rect("pSD", side.grow(psd_reach(kit)))
    else:
        canvas.rect("NWell", outer.grow(kit.rule("NW.e")))
    return {"outer": outer, "inner": inner, "net_at": (sides[0].cx, sides[0].cy)}


@dataclass(frozen=True)
class GuardRing(Cell):
    """A ring around one transistor whose body is the ring's net, because a ring alone holds
    no device for LVS."""
    device: Mos = field(default_factory=lambda: Mos(kind="pmos", w="2u", l="0.13u", fingers=2))
    width: Length = field(default="0.36u")

    def __post_init__(self):
        if not isinstance(self.device, Mos):
            raise ValueError(f"device: expected a Mos, got {type(self.device).__name__}")
        width = self.kit.snap(Length.parse(self.width, "width"))
        if width.nm < min_width(self.kit):
            raise ValueError(f"width: ring width {width} is under the minimum "
                             f"{Length(min_width(self.kit))} (Cnt.a + 2 Cnt.c)")
        object.__setattr__(self, "width", width)

    @property
    def tap(self) -> str:
        return TAP_FOR[self.device.kind]

    def name(self) -> str:
        return f"ring_{self.tap}_{self.device.name()}"

    def ports(self):
        return ("d", "g", "s", "b")

    def body(self):
        return [self.device.device_line("XM1", "d", "g", "s", "b")]

    def substrate_ports(self):
        return ("b",) if self.tap == "ptap" else ()

    def draw_shapes(self, canvas):
        placed = self.device.draw_into(canvas)
        ring = draw_ring(canvas, placed["zone"], self.tap, self.width.nm)
        canvas.label("M1", *ring["net_at"], "b")
