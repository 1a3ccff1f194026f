"""A matched row of transistor units with a dummy at each end, a guard ring and bus wiring:
the layout that pair.py and mirror.py share.

Units of `fingers` fingers each (S D ... S, so sources at both ends) stand in one row in the
order the caller's pattern gives; a one-finger dummy at each row end has gate, source and
drain under one Metal1 plate tied to the ring, so it is off and LVS drops it as a shorted
device. Each source/drain strip carries a Via1 column and a Metal2 strip; Metal3 buses run
along the row over the devices and take Via2 only from their own net's strips. The first
gate net's units have their gate strap above the row, the second's below; Metal2 stubs reach
Metal3 gate buses over the ring's top and bottom sides. A net that has both a drain bus and a
gate bus (a diode-connected reference) is joined by Metal4 straps at both row ends. Port
labels sit at the buses' centres.
"""
from __future__ import annotations

from ..cell import draw_feed
from ..units import Length, count
from .guard_ring import TAP_FOR, draw_ring, min_width
from .mos import check_device
from .mos import gate_strap, place, via1_strip
from .route import Box, Canvas

GAP_NM = 300            # Activ to Activ between units (Act.b 0.21, Metal2 strips Mn.b 0.21)
BUS_GAP_NM = 300        # Metal3 bus to bus (Mn.e 0.24 for lines over 0.39 um)
STRIP_MARGIN_NM = 300   # Via1 columns stop this far inside the Activ ends
GATE_BUS_NM = 400       # gate buses carry no DC current
JOIN_NM = 600           # Metal4 strap joining a drain bus to its gate bus


def bus_room(w_finger_nm: int) -> int:
    """Height along a strip where buses can take vias: the Metal2 strip's span."""
    return w_finger_nm - 2 * STRIP_MARGIN_NM + 2 * 50


def min_bus(kit) -> int:
    return kit.rule("Vn.a") + 2 * kit.rule("Vn.c1")


def check_bus_room(kit, w: Length, buses: int) -> None:
    need = buses * min_bus(kit) + (buses - 1) * BUS_GAP_NM
    if bus_room(w.nm) < need:
        raise ValueError(f"w: finger width {w} leaves {Length(bus_room(w.nm))} for "
                         f"{buses} buses, under the {Length(need)} they need; the minimum "
                         f"finger width here is {Length(need + 2 * STRIP_MARGIN_NM - 100)}")


def check_units(kit, kind: str, fingers, w, l, ring_width, buses: int) -> tuple:
    """The checks every row cell makes of its unit; returns (w, l, ring_width) snapped."""
    kit.device(kind)
    fingers = count(fingers, "fingers", 2)
    if fingers % 2:
        raise ValueError(f"fingers: {fingers} is odd; a unit needs an even count so that "
                         f"sources end it on both sides")
    w = kit.snap_finger(Length.parse(w, "w"))
    l = kit.snap(Length.parse(l, "l"))
    check_device(kit, kind, w, l, fingers)
    check_bus_room(kit, w, buses)
    rw = kit.snap(Length.parse(ring_width, "ring_width"))
    if rw.nm < min_width(kit):
        raise ValueError(f"ring_width: {rw} is under the minimum {Length(min_width(kit))}")
    return w, l, rw


def unit_line(kit, kind: str, ref: str, d: str, g: str, s: str, b: str, w: Length,
              fingers: int, l: Length) -> str:
    """The schematic line of one unit of `fingers` fingers of width w (the PCell's total w)."""
    model = kit.device(kind).model
    return (f"{ref} {d} {g} {s} {b} {model} w={Length(w.nm * fingers)} l={l} "
            f"ng={fingers} m=1")


def bus_stack(kit, w: Length, order: list[str]) -> dict:
    """In-row Metal3 buses in y, bottom to top in the given order, equal heights."""
    room = bus_room(w.nm)
    n = len(order)
    g = kit.grid_nm
    h = (room - (n - 1) * BUS_GAP_NM) // n // g * g
    spare = room - n * h - (n - 1) * BUS_GAP_NM
    out, y = {}, STRIP_MARGIN_NM - 50 + spare // 2 // g * g
    for net in order:
        out[net] = (y, y + h)
        y += h + BUS_GAP_NM
    return out


def draw_row(cv: Canvas, kind: str, w: Length, l: Length, fingers: int, pattern: str,
             nets: dict, bus_order: list[str], gate_order: list[str],
             ring_width: Length) -> dict:
    """Draws the row. nets maps each pattern letter to its (source, drain, gate) nets.
    Returns the boxes by kind, for the caller and for checks."""
    k = cv.kit
    if not 1 <= len(gate_order) <= 2:
        raise ValueError(f"gate_order: {len(gate_order)} gate buses; the row has room for one "
                         f"above and one below")
    below = {net: i == 1 for i, net in enumerate(gate_order)}
    x = 0
    ends, units = [], []
    ends.append(place(cv, kind, w, l, 1, x, 0))
    x = ends[0].activ.x2 + GAP_NM
    for letter in pattern:
        u = place(cv, kind, w, l, fingers, x, 0)
        units.append((letter, u))
        x = u.activ.x2 + GAP_NM
    ends.append(place(cv, kind, w, l, 1, x, 0))
    top = units[0][1].activ.y2
    gates = [gate_strap(cv, u, full=True, below=below[nets[letter][2]]) for letter, u in units]

    # dummies: straps on each side that the units use, under one Metal1 plate
    plates = []
    for d in ends:
        straps = [gate_strap(cv, d, below=side) for side in sorted(set(below.values()))]
        y1 = min([d.activ.y1] + [g.y1 for g in straps])
        y2 = max([d.activ.y2] + [g.y2 for g in straps])
        plates.append(cv.rect("M1", Box(d.activ.x1, y1, d.activ.x2, y2)))
    zone = units[0][1].activ
    for _, u in units:
        zone = zone.union(u.activ)
        for f in u.fingers:
            zone = zone.union(f)
    for b in gates + plates:
        zone = zone.union(b)
    for d in ends:
        for f in d.fingers:
            zone = zone.union(f)
    ring = draw_ring(cv, zone, TAP_FOR[kind], ring_width.nm)
    cv.rect("M1", Box(ring["outer"].x1, plates[0].y1, plates[0].x2, plates[0].y2))
    cv.rect("M1", Box(plates[1].x1, plates[1].y1, ring["outer"].x2, plates[1].y2))

    # in-row buses and the strips under them
    v_lo, v_hi = STRIP_MARGIN_NM, top - STRIP_MARGIN_NM
    x_lo = units[0][1].strips[0].x1 - 200
    x_hi = units[-1][1].strips[-1].x2 + 200
    buses = {net: cv.rect("M3", Box(x_lo, y1, x_hi, y2))
             for net, (y1, y2) in bus_stack(k, w, bus_order).items()}
    for letter, u in units:
        s_net, d_net, _ = nets[letter]
        for i, st in enumerate(u.strips):
            m2 = via1_strip(cv, st, v_lo, v_hi)
            m2 = cv.rect("M2", Box(m2.x1, v_lo - 50, m2.x2, v_hi + 50))
            hit = m2.intersect(buses[s_net if i % 2 == 0 else d_net])
            cv.cuts("V2", hit, 35, k.rule("Vn.c1"))

    # Gate buses run over the ring's top and bottom sides, so that two gate nets see the same
    # surroundings (mirror images about the row's centre line) and cost no height of their own.
    gbus = {}
    for net in gate_order:
        side = Box(ring["outer"].x1, ring["outer"].y1, ring["outer"].x2, ring["inner"].y1) \
            if below[net] else \
            Box(ring["outer"].x1, ring["inner"].y2, ring["outer"].x2, ring["outer"].y2)
        y1 = (side.cy - GATE_BUS_NM // 2) // k.grid_nm * k.grid_nm
        gbus[net] = cv.rect("M3", Box(x_lo, y1, x_hi, y1 + GATE_BUS_NM))
    for (letter, u), gate in zip(units, gates):
        g_net = nets[letter][2]
        cx = u.strips[0].cx
        if below[g_net]:
            stub = cv.rect("M2", Box(cx - 130, gbus[g_net].y1, cx + 130, gate.y2 + 15))
        else:
            stub = cv.rect("M2", Box(cx - 130, gate.y1 - 15, cx + 130, gbus[g_net].y2))
        cv.cuts("V1", stub.intersect(gate), 35, 35)  # the bar reaches 55 nm past it (V1.c1)
        cv.cuts("V2", stub.intersect(gbus[g_net]), 35, k.rule("Vn.c1"))

    # diode connection: Metal4 straps at both row ends
    joins = []
    for net in gbus:
        if net in buses:
            y1 = min(buses[net].y1, gbus[net].y1)
            y2 = max(buses[net].y2, gbus[net].y2)
            for x1 in (x_lo, x_hi - JOIN_NM):
                strap = cv.rect("M4", Box(x1, y1, x1 + JOIN_NM, y2))
                for b in (buses[net], gbus[net]):
                    cv.cuts("V3", strap.intersect(b), k.rule("Vn.c1"), k.rule("Vn.c1"))
                joins.append(strap)
    for net, b in buses.items():
        cv.label("M3", b.cx, b.cy, net)
        draw_feed(cv, "M3", b)
    for net, b in gbus.items():
        if net not in buses:
            cv.label("M3", b.cx, b.cy, net)
    return {"units": units, "dummies": ends, "gates": gates, "ring": ring, "buses": buses,
            "gate_buses": gbus, "joins": joins}
