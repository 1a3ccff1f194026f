"""Common-centroid matched pair with dummies and a guard ring.

Units of `fingers` fingers each (S D ... S, so sources at both ends) stand in one row in the
pattern ABBA, repeated (ABBAABBA, ...) for more units; a one-finger dummy at each row end has
gate, source and drain on the ring's net, so it is off and LVS drops it as a shorted device.

Wiring: each source/drain strip carries a Via1 column and a Metal2 strip; Metal3 buses run
along the row over the devices and take Via2 only from their own net's strips. The buses are
stacked mirror-symmetrically about the row's centre line (sa, da | db, sb; or da, s, db for a
shared source), so a unit of A and a unit of B see the same strip resistance to their bus.
The gate straps reach two Metal3 gate buses above the row through Metal2 stubs. Port labels
sit at the buses' centres.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, place_origin, tag
from ..units import Length, count
from .guard_ring import TAP_FOR, draw_ring, min_width
from .mos import check_device, gate_strap, place, via1_strip
from .route import Box, Canvas

GAP_NM = 300            # Activ to Activ between units (Act.b 0.21, Metal2 strips Mn.b 0.21)
BUS_GAP_NM = 300        # Metal3 bus to bus (Mn.e 0.24 for lines over 0.39 um)
STRIP_MARGIN_NM = 300   # Via1 columns stop this far inside the Activ ends
GATE_BUS_NM = 400       # gate buses carry no DC current


def pattern(units: int) -> str:
    """'ABBA' repeated: units per side 2 -> ABBA, 4 -> ABBAABBA."""
    return "ABBA" * (units // 2)


def bus_room(w_finger_nm: int) -> int:
    """Height along a strip where buses can take vias: the Metal2 strip's span."""
    return w_finger_nm - 2 * STRIP_MARGIN_NM + 2 * 50


@dataclass(frozen=True)
class Pair(Cell):
    kind: str = "pmos"
    w: Length = field(default="7.5u")       # one finger's width
    l: Length = field(default="0.13u")
    fingers: int = 4                        # fingers per unit; even: sources at both ends
    units: int = 4                          # units per side; even: ABBA
    shared_source: bool = False
    ring_width: Length = field(default="0.36u")

    def __post_init__(self):
        kit = self.kit
        kit.device(self.kind)
        fingers = count(self.fingers, "fingers", 2)
        if fingers % 2:
            raise ValueError(f"fingers: {fingers} is odd; a unit needs an even count so that "
                             f"sources end it on both sides")
        units = count(self.units, "units", 2)
        if units % 2:
            raise ValueError(f"units: {units} per side is odd; the ABBA pattern needs an even "
                             f"count")
        if not isinstance(self.shared_source, bool):
            raise ValueError(f"shared_source: {self.shared_source!r} is not True or False")
        w = kit.snap_finger(Length.parse(self.w, "w"))
        l = kit.snap(Length.parse(self.l, "l"))
        check_device(kit, self.kind, w, l, fingers)
        buses = 3 if self.shared_source else 4
        need = buses * self.min_bus(kit) + (buses - 1) * BUS_GAP_NM
        if bus_room(w.nm) < need:
            raise ValueError(f"w: finger width {w} leaves {Length(bus_room(w.nm))} for "
                             f"{buses} buses, under the {Length(need)} they need; "
                             f"the minimum finger width here is "
                             f"{Length(need + 2 * STRIP_MARGIN_NM - 100)}")
        rw = kit.snap(Length.parse(self.ring_width, "ring_width"))
        if rw.nm < min_width(kit):
            raise ValueError(f"ring_width: {rw} is under the minimum {Length(min_width(kit))}")
        for name, value in (("w", w), ("l", l), ("ring_width", rw)):
            object.__setattr__(self, name, value)

    @staticmethod
    def min_bus(kit) -> int:
        return kit.rule("Vn.a") + 2 * kit.rule("Vn.c1")

    @property
    def w_side(self) -> Length:
        return Length(self.w.nm * self.fingers * self.units)

    def name(self) -> str:
        src = "sh" if self.shared_source else "sep"
        return (f"pair_{self.kind[0]}_w{tag(self.w)}_l{tag(self.l)}_f{self.fingers}"
                f"_u{self.units}_{src}")

    def ports(self):
        if self.shared_source:
            return ("da", "db", "ga", "gb", "s", "b")
        return ("da", "db", "ga", "gb", "sa", "sb", "b")

    def body(self):
        model = self.kit.device(self.kind).model
        out = []
        w_unit = Length(self.w.nm * self.fingers)
        for side in ("a", "b"):
            s = "s" if self.shared_source else f"s{side}"
            for i in range(self.units):
                out.append(f"X{side.upper()}{i + 1} d{side} g{side} {s} b {model} "
                           f"w={w_unit} l={self.l} ng={self.fingers} m=1")
        return out

    def bus_stack(self, y0: int) -> dict:
        """Metal3 bus boxes in y (x is filled in later), mirror-symmetric about the row."""
        room = bus_room(self.w.nm)
        lo = y0 + STRIP_MARGIN_NM - 50
        order = ["da", "s", "db"] if self.shared_source else ["sa", "da", "db", "sb"]
        n = len(order)
        h = (room - (n - 1) * BUS_GAP_NM) // n // self.kit.grid_nm * self.kit.grid_nm
        spare = room - n * h - (n - 1) * BUS_GAP_NM
        out, y = {}, lo + spare // 2 // self.kit.grid_nm * self.kit.grid_nm
        for net in order:
            out[net] = (y, y + h)
            y += h + BUS_GAP_NM
        return out

    def draw(self, layout):
        k = self.kit
        cell = layout.create_cell(self.name())
        cv = Canvas(layout, cell, k)
        x = 0
        dummies, units = [], []
        dummy0 = place(cv, self.kind, self.w, self.l, 1, x, 0)
        dummies.append(dummy0)
        x = dummy0.activ.x2 + GAP_NM
        for side in pattern(self.units):
            u = place(cv, self.kind, self.w, self.l, self.fingers, x, 0)
            units.append((side, u))
            x = u.activ.x2 + GAP_NM
        dummies.append(place(cv, self.kind, self.w, self.l, 1, x, 0))
        top = units[0][1].activ.y2
        zone = None
        gates = []
        for side, u in units:
            gates.append(gate_strap(cv, u, full=True))
        plates = []
        for d in dummies:
            g = gate_strap(cv, d)
            # a Metal1 plate over the dummy ties its gate, source and drain together
            plates.append(cv.rect("M1", Box(d.activ.x1, d.activ.y1, d.activ.x2, g.y2)))
        for _, u in units:
            zone = u.activ if zone is None else zone.union(u.activ)
            for f in u.fingers:
                zone = zone.union(f)
        for b in gates + plates:
            zone = zone.union(b)
        for d in dummies:
            for f in d.fingers:
                zone = zone.union(f)
        ring = draw_ring(cv, zone, TAP_FOR[self.kind], self.ring_width.nm)
        # dummy plates out to the ring's Metal1
        cv.rect("M1", Box(ring["outer"].x1, plates[0].y1, plates[0].x2, plates[0].y2))
        cv.rect("M1", Box(plates[1].x1, plates[1].y1, ring["outer"].x2, plates[1].y2))

        # source/drain strips: Via1 columns and Metal2 strips
        v_lo, v_hi = STRIP_MARGIN_NM, top - STRIP_MARGIN_NM
        buses = self.bus_stack(0)
        x_lo = units[0][1].strips[0].x1 - 200
        x_hi = units[-1][1].strips[-1].x2 + 200
        bus_box = {net: Box(x_lo, y1, x_hi, y2) for net, (y1, y2) in buses.items()}
        for net, b in bus_box.items():
            cv.rect("M3", b)
        for (side, u), gate in zip(units, gates):
            s_net = "s" if self.shared_source else f"s{side.lower()}"
            d_net = f"d{side.lower()}"
            for i, st in enumerate(u.strips):
                m2 = via1_strip(cv, st, v_lo, v_hi)
                m2 = cv.rect("M2", Box(m2.x1, v_lo - 50, m2.x2, v_hi + 50))
                net = s_net if i % 2 == 0 else d_net
                hit = m2.intersect(bus_box[net])
                cv.cuts("V2", hit, 35, k.rule("Vn.c1"))
        # gate stubs on Metal2 from each strap up to its gate bus on Metal3
        ga_y1 = gates[0].y2 + 260
        gbus = {"A": Box(x_lo, ga_y1, x_hi, ga_y1 + GATE_BUS_NM)}
        gbus["B"] = gbus["A"].moved(0, GATE_BUS_NM + BUS_GAP_NM)
        for b in gbus.values():
            cv.rect("M3", b)
        for (side, u), gate in zip(units, gates):
            cx = u.strips[0].cx
            half = 130
            stub = cv.rect("M2", Box(cx - half, gate.y1 - 15, cx + half, gbus[side].y2))
            cv.cuts("V1", stub.intersect(gate), 35, 35)  # the bar reaches 55 nm past it (V1.c1)
            cv.cuts("V2", stub.intersect(gbus[side]), 35, k.rule("Vn.c1"))
        for net, b in bus_box.items():
            cv.label("M3", b.cx, b.cy, net)
        cv.label("M3", gbus["A"].cx, gbus["A"].cy, "ga")
        cv.label("M3", gbus["B"].cx, gbus["B"].cy, "gb")
        cv.label("M1", *ring["net_at"], "b")
        place_origin(cell)
        return cell
