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


def clearance(kit, tap: str) -> int:
    """Space from a device's own shapes (Activ, poly, Metal1) to the ring's inner Activ edge.

    A ptap ring's pSD (pSD.c1 beyond the ring) keeps pSD.j from an NFET gate. An ntap ring's
    N+ Activ keeps pSD.d from the devices' pSD, which the PCell draws 0.3 um beyond Activ in y."""
    if tap == "ptap":
        need = kit.rule("pSD.j") + kit.rule("pSD.c1")
    else:
        need = 300 + kit.rule("pSD.d")
    return -(-need // 100) * 100 + 100       # rounded up, plus margin


def draw_ring(canvas: Canvas, zone: Box, tap: str, width: int, clear: int | None = None) -> dict:
    """A closed ring around zone, clear (default: clearance()) from it; returns its 'outer'
    and 'inner' Activ boxes and 'net_at', a point on its Metal1 strap for the body label."""
    kit = canvas.kit
    if tap not in ("ptap", "ntap"):
        raise ValueError(f"tap: unknown ring kind {tap!r} (ptap or ntap)")
    if width < min_width(kit):
        raise ValueError(f"width: ring width {Length(width)} is under the minimum "
                         f"{Length(min_width(kit))} (Cnt.a + 2 Cnt.c)")

    # ring outline
    inner = zone.grow(clearance(kit, tap) if clear is None else clear)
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
        # pSD.c1 asks 0.03 um, Cnt.g2 0.09 um of pSD around a contact. res_array.RING_PSD_NM
        # counts on the 0.1 um drawn here.
        psd_grow = kit.rule("pSD.c1") + 70
        for side in sides:
            canvas.rect("pSD", side.grow(psd_grow))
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
