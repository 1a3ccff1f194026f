"""Guard ring: a closed tap ring with a Metal1 strap, and its characterisation cell.

A ptap ring (Activ in pSD, substrate) surrounds nmos devices; an ntap ring (Activ without pSD
in the NWell, a plain well tie) surrounds pmos devices. The ntap ring here draws no nBuLay,
so the 1 um width that NBL.a asks of the kit's ntap1 cell does not bind it; its width is
the tap's own minimum (a contact row in Activ, Cnt.a + 2 Cnt.c) or more.

A ring alone holds no device for LVS (design review O1), so the characterisation cell is a
ring around one transistor whose body is the ring's net.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell
from ..units import Length
from .mos import Mos
from .route import Box, Canvas

TAP_FOR = {"nmos": "ptap", "pmos": "ntap"}


def min_width(kit) -> int:
    return kit.rule("Cnt.a") + 2 * kit.rule("Cnt.c")


def clearance(kit, tap: str) -> int:
    """Space from a device's own shapes (Activ, poly, Metal1) to the ring's inner Activ edge.
    ptap: its pSD (pSD.c1 beyond the ring) keeps pSD.j from an NFET gate. ntap: N+ Activ keeps
    pSD.d from the devices' pSD, which the PCell draws 0.3 um beyond Activ in y."""
    if tap == "ptap":
        need = kit.rule("pSD.j") + kit.rule("pSD.c1")
    else:
        need = 300 + kit.rule("pSD.d")
    return -(-need // 100) * 100 + 100       # a grid-round margin over the rule


def draw_ring(cv: Canvas, zone: Box, tap: str, width: int, clear: int | None = None) -> dict:
    """A closed ring around zone, clear (default: clearance()) from it; returns its 'outer'
    and 'inner' Activ boxes and 'net_at', a point on its Metal1 strap for the body label."""
    k = cv.kit
    if tap not in ("ptap", "ntap"):
        raise ValueError(f"tap: unknown ring kind {tap!r} (ptap or ntap)")
    if width < min_width(k):
        raise ValueError(f"width: ring width {Length(width)} is under the minimum "
                         f"{Length(min_width(k))} (Cnt.a + 2 Cnt.c)")
    inner = zone.grow(clearance(k, tap) if clear is None else clear)
    outer = inner.grow(width)
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    enc = (width - k.rule("Cnt.a")) // 2 // k.grid_nm * k.grid_nm
    for i, s in enumerate(sides):
        cv.rect("Activ", s)
        cv.rect("M1", s)
        # long sides: contacts along the length; corners are in the top and bottom sides
        cv.cuts("Cont", s, enc if i < 2 else enc, enc)
    if tap == "ptap":
        g = k.rule("pSD.c1") + 70     # pSD.c1 0.03; Cnt.g2 wants 0.09 of pSD around a contact
        # (res_array.RING_PSD_NM counts on this 0.1 um)
        for s in sides:
            cv.rect("pSD", s.grow(g))
    else:
        cv.rect("NWell", outer.grow(k.rule("NW.e")))
    return {"outer": outer, "inner": inner, "net_at": (sides[0].cx, sides[0].cy)}


@dataclass(frozen=True)
class GuardRing(Cell):
    """Characterisation cell: a ring around one transistor, body = the ring's net (port b)."""
    device: Mos = field(default_factory=lambda: Mos(kind="pmos", w="2u", l="0.13u", fingers=2))
    width: Length = field(default="0.36u")

    def __post_init__(self):
        if not isinstance(self.device, Mos):
            raise ValueError(f"device: expected a Mos, got {type(self.device).__name__}")
        w = self.kit.snap(Length.parse(self.width, "width"))
        if w.nm < min_width(self.kit):
            raise ValueError(f"width: ring width {w} is under the minimum "
                             f"{Length(min_width(self.kit))} (Cnt.a + 2 Cnt.c)")
        object.__setattr__(self, "width", w)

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

    def draw_shapes(self, cv):
        placed = self.device.draw_into(cv)
        ring = draw_ring(cv, placed["zone"], self.tap, self.width.nm)
        cv.label("M1", *ring["net_at"], "b")
