from __future__ import annotations

from ..cell import draw_feed
from ..units import Length, count
from .guard_ring import TAP_FOR, draw_ring, min_width
from .mos import check_device
from .mos import gate_strap, place, via1_strip
from .route import Box, Canvas

GAP_NM = 300            # Activ to Activ between units (Act.b 0.21, Metal2 strips Mn.b 0.21)
BUS_GAP_NM = 300        # Metal3 bus to bus (Mn.e 0.24 for lines over 0.39 um)
STRIP_MARGIN_NM = 300   # Via1 columns inside Activ ends
GATE_BUS_NM = 400       # no DC current
JOIN_NM = 600           # Metal4 diode strap width


# UNIT CHECKS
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
    ring_width = kit.snap(Length.parse(ring_width, "ring_width"))
    if ring_width.nm < min_width(kit):
        raise ValueError(f"ring_width: {ring_width} is under the minimum "
                         f"{Length(min_width(kit))}")
    return w, l, ring_width


# NETLIST AND BUS STACK
def unit_line(kit, kind: str, ref: str, d: str, g: str, s: str, b: str, w: Length,
              fingers: int, l: Length) -> str:
    """The schematic line of one unit of `fingers` fingers of width w (the PCell's total w)."""
    model = kit.device(kind).model
    return (f"{ref} {d} {g} {s} {b} {model} w={Length(w.nm * fingers)} l={l} "
            f"ng={fingers} m=1")


def bus_stack(kit, w: Length, order: list[str]) -> dict:
    """In-row Metal3 buses in y, bottom to top in the given order, equal heights."""
    room = bus_room(w.nm)
    bus_count = len(order)
    grid = kit.grid_nm
    height = (room - (bus_count - 1) * BUS_GAP_NM) // bus_count // grid * grid
    spare = room - bus_count * height - (bus_count - 1) * BUS_GAP_NM
    out, y = {}, STRIP_MARGIN_NM - 50 + spare // 2 // grid * grid
    for net in order:
        out[net] = (y, y + height)
        y += height + BUS_GAP_NM
    return out


# ROW DRAWING
def draw_row(canvas: Canvas, kind: str, w: Length, l: Length, fingers: int, pattern: str,
             nets: dict, bus_order: list[str], gate_order: list[str],
             ring_width: Length) -> dict:
    """Draws the row. nets maps each pattern letter to its (source, drain, gate) nets.
    Returns the boxes by kind, for the caller and for checks."""
    kit = canvas.kit
    if not 1 <= len(gate_order) <= 2:
        raise ValueError(f"gate_order: {len(gate_order)} gate buses; the row has room for one "
                         f"above and one below")
    below = {net: i == 1 for i, net in enumerate(gate_order)}

    # dummy, units, dummy
    x = 0
    ends, units = [], []
    ends.append(place(canvas, kind, w, l, 1, x, 0))
    x = ends[0].activ.x2 + GAP_NM
    for letter in pattern:
        unit = place(canvas, kind, w, l, fingers, x, 0)
        units.append((letter, unit))
        x = unit.activ.x2 + GAP_NM
    ends.append(place(canvas, kind, w, l, 1, x, 0))
    top = units[0][1].activ.y2
    gates = [gate_strap(canvas, unit, full=True, below=below[nets[letter][2]])
             for letter, unit in units]

    # dummy plates
    plates = []
    for dummy in ends:
        # Gate, source and drain under one Metal1 plate tied to the ring keep the dummy off,
        # and LVS drops it as a shorted device.
        straps = [gate_strap(canvas, dummy, below=side) for side in sorted(set(below.values()))]
        y1 = min([dummy.activ.y1] + [strap.y1 for strap in straps])
        y2 = max([dummy.activ.y2] + [strap.y2 for strap in straps])
        plates.append(canvas.rect("M1", Box(dummy.activ.x1, y1, dummy.activ.x2, y2)))

    # guard ring
    zone = units[0][1].activ
    for _, unit in units:
        zone = zone.union(unit.activ)
        for finger in unit.fingers:
            zone = zone.union(finger)
    for box in gates + plates:
        zone = zone.union(box)
    for dummy in ends:
        for finger in dummy.fingers:
            zone = zone.union(finger)
    ring = draw_ring(canvas, zone, TAP_FOR[kind], ring_width.nm)
    canvas.rect("M1", Box(ring["outer"].x1, plates[0].y1, plates[0].x2, plates[0].y2))
    canvas.rect("M1", Box(plates[1].x1, plates[1].y1, ring["outer"].x2, plates[1].y2))

    # in-row buses and strips
    via_low, via_high = STRIP_MARGIN_NM, top - STRIP_MARGIN_NM
    x_lo = units[0][1].strips[0].x1 - 200
    x_hi = units[-1][1].strips[-1].x2 + 200
    buses = {net: canvas.rect("M3", Box(x_lo, y1, x_hi, y2))
             for net, (y1, y2) in bus_stack(kit, w, bus_order).items()}
    for letter, unit in units:
        source_net, drain_net, _ = nets[letter]
        for i, strip in enumerate(unit.strips):
            metal2 = via1_strip(canvas, strip, via_low, via_high)
            metal2 = canvas.rect("M2", Box(metal2.x1, via_low - 50, metal2.x2, via_high + 50))
            hit = metal2.intersect(buses[source_net if i % 2 == 0 else drain_net])
            canvas.cuts("V2", hit, 35, kit.rule("Vn.c1"))

    # gate buses and stubs
    gate_buses = {}
    for net in gate_order:
        # Over the ring's top and bottom sides, two gate nets see the same surroundings
        # (mirror images about the row's centre line) and cost no height of their own.
        side = Box(ring["outer"].x1, ring["outer"].y1, ring["outer"].x2, ring["inner"].y1) \
            if below[net] else \
            Box(ring["outer"].x1, ring["inner"].y2, ring["outer"].x2, ring["outer"].y2)
        y1 = (side.cy - GATE_BUS_NM // 2) // kit.grid_nm * kit.grid_nm
        gate_buses[net] = canvas.rect("M3", Box(x_lo, y1, x_hi, y1 + GATE_BUS_NM))
    for (letter, unit), gate in zip(units, gates):
        gate_net = nets[letter][2]
        cx = unit.strips[0].cx
        if below[gate_net]:
            stub = canvas.rect("M2", Box(cx - 130, gate_buses[gate_net].y1, cx + 130,
                                         gate.y2 + 15))
        else:
            stub = canvas.rect("M2", Box(cx - 130, gate.y1 - 15, cx + 130,
                                         gate_buses[gate_net].y2))
        canvas.cuts("V1", stub.intersect(gate), 35, 35)  # the bar reaches 55 nm past it (V1.c1)
        canvas.cuts("V2", stub.intersect(gate_buses[gate_net]), 35, kit.rule("Vn.c1"))

    # diode straps, both ends
    joins = []
    for net in gate_buses:
        if net in buses:
            y1 = min(buses[net].y1, gate_buses[net].y1)
            y2 = max(buses[net].y2, gate_buses[net].y2)
            for x1 in (x_lo, x_hi - JOIN_NM):
                strap = canvas.rect("M4", Box(x1, y1, x1 + JOIN_NM, y2))
                for bus in (buses[net], gate_buses[net]):
                    canvas.cuts("V3", strap.intersect(bus), kit.rule("Vn.c1"), kit.rule("Vn.c1"))
                joins.append(strap)

    # labels and feed pins
    for net, bus in buses.items():
        canvas.label("M3", bus.cx, bus.cy, net)
        draw_feed(canvas, "M3", bus)
    for net, bus in gate_buses.items():
        if net not in buses:
            canvas.label("M3", bus.cx, bus.cy, net)
    return {"units": units, "dummies": ends, "gates": gates, "ring": ring, "buses": buses,
            "gate_buses": gate_buses, "joins": joins}
