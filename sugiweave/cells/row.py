from __future__ import annotations

from ..cell import FEED_NM, draw_feed
from ..units import Current, Length, count
from .guard_ring import TAP_FOR, draw_ring, min_width
from .mos import check_device
from .mos import STRIP_M1_NM, gate_strap, place, via1_strip
from ..canvas import Box, Canvas, fit_cuts

GAP_NM = 300            # Activ to Activ between units (Act.b 0.21, Metal2 strips Mn.b 0.21)
STRIP_MARGIN_NM = 300   # Via1 columns inside Activ ends
GATE_BUS_NM = 400       # no DC current
JOIN_NM = 600           # Metal4 diode strap width


# UNIT CHECKS
def bus_room(w_finger_nm: int) -> int:
    """Height along a strip where buses can take vias: the Metal2 strip's span."""
    return w_finger_nm - 2 * STRIP_MARGIN_NM + 2 * 50


def min_bus(kit) -> int:
    return kit.rule("Vn.a") + 2 * kit.rule("Vn.c1")


def bus_gap(kit) -> int:
    return kit.rule("Mn.e")        # buses are wider than 0.39 um and run the whole row


def check_units(kit, kind: str, fingers, w, l, ring_width) -> tuple:
    """The checks every row cell makes of its unit; returns (w, l, ring_width) snapped."""
    kit.device(kind)
    fingers = count(fingers, "fingers", 2)
    if fingers % 2:
        raise ValueError(f"fingers: {fingers} is odd; a unit needs an even count so that "
                         f"sources end it on both sides")
    w = kit.snap_finger(Length.parse(w, "w"))
    l = kit.snap(Length.parse(l, "l"))
    check_device(kit, kind, w, l, fingers)
    ring_width = kit.snap(Length.parse(ring_width, "ring_width"))
    if ring_width.nm < min_width(kit):
        raise ValueError(f"ring_width: {ring_width} is under the minimum "
                         f"{Length(min_width(kit))}")
    return w, l, ring_width


def check_current(current, field: str = "current") -> Current | None:
    """The declared DC current, None where the cell is a schematic only."""
    if current is None:
        return None
    current = Current.parse(current, field)
    if current.si <= 0:
        raise ValueError(f"{field}: {current} is not a positive current")
    return current


# BUS CURRENTS
def strip_loads(pattern: str, nets: dict, fingers: int, currents: dict) -> list:
    """Every strip of the row left to right as (net, current in A), the dummies left out.
    currents gives each letter's drain current. An end strip serves one finger, an inner
    strip two."""
    per_finger = {letter: currents[letter].si / (pattern.count(letter) * fingers)
                  for letter in set(pattern)}
    out = []
    for letter in pattern:
        source, drain, _ = nets[letter]
        for j in range(fingers + 1):
            share = 1 if j in (0, fingers) else 2
            out.append((source if j % 2 == 0 else drain, share * per_finger[letter]))
    return out


def feed_current(loads: list, net: str) -> float:
    """The bus current beside a centre feed: the larger half of the net's strips. The units
    are equal, so the strips stand symmetric about the row's centre, and a strip on the centre
    line counts in both halves."""
    middle = (len(loads) - 1) / 2
    left = sum(amps for i, (name, amps) in enumerate(loads) if name == net and i <= middle)
    right = sum(amps for i, (name, amps) in enumerate(loads) if name == net and i >= middle)
    return max(left, right)


def feed_cuts(kit, length: int, height: int) -> int:
    """Via3 cuts a router can drop on a feed pin of this size, with the end enclosure all
    round, as Canvas.cuts would place them."""
    enclosure = kit.rule("Vn.c1")
    columns, rows, _, _ = fit_cuts(kit, "V3", length, height, enclosure, enclosure)
    return columns * rows


def via_height(kit, cuts: int) -> int:
    """Bus height that holds a column of cuts Via2 with their end enclosure."""
    return cuts * kit.rule("Vn.a") + (cuts - 1) * kit.rule("Vn.b") + 2 * kit.rule("Vn.c1")


def bus_needs(kit, loads: list, order: list, direct: tuple) -> dict:
    """The least height of each bus: a Via2 cut, its current beside the feed on Metal3, Via2
    cuts for its strongest strip (not on a direct bus, whose strips join it on Metal2) and
    Via3 cuts on the feed pin for its whole current."""
    grid = kit.grid_nm
    out = {}
    for net in order:
        strips = [amps for name, amps in loads if name == net]
        need = max(min_bus(kit), kit.width_for("M3", Current(feed_current(loads, net))))
        if net not in direct:
            need = max(need, via_height(kit, kit.cuts_for("V2", Current(max(strips)))))
        total = kit.cuts_for("V3", Current(sum(strips)))
        while feed_cuts(kit, FEED_NM, need) < total:
            need += grid
        out[net] = need
    return out


def bus_stack(kit, w: Length, order: list, needs: dict, sources: tuple) -> dict:
    """In-row Metal3 buses in y, bottom to top in the given order. Each bus takes its need,
    and the source buses share what is left, because series resistance there degenerates the
    devices (and in the LNA adds to the input). It raises when the strip is too short."""
    room = bus_room(w.nm)
    grid = kit.grid_nm
    gap = bus_gap(kit)
    need = sum(needs[net] for net in order) + (len(order) - 1) * gap
    if need > room:
        shown = ", ".join(f"{net} {Length(needs[net])}" for net in order)
        raise ValueError(f"w: finger width {w} leaves {Length(room)} for the buses, under the "
                         f"{Length(need)} their currents need ({shown} with {Length(gap)} "
                         f"gaps); the minimum finger width here is "
                         f"{Length(need + 2 * STRIP_MARGIN_NM - 100)}")
    takers = [net for net in order if net in sources] or list(order)
    extra = (room - need) // len(takers) // grid * grid
    heights = {net: needs[net] + (extra if net in takers else 0) for net in order}
    spare = room - sum(heights.values()) - (len(order) - 1) * gap
    out, y = {}, STRIP_MARGIN_NM - 50 + spare // 2 // grid * grid
    for net in order:
        out[net] = (y, y + heights[net])
        y += heights[net] + gap
    return out


def direct_buses(order: list, sources: tuple) -> tuple:
    """Source buses at the stack's edges, drawn on Metal2 under their Metal3 and joined to
    their strips without Via2."""
    return tuple(net for net in (order[0], order[-1]) if net in sources)


def strip_span(kit, low: int, high: int, net: str, stack: dict, direct: tuple) -> tuple:
    """The Metal2 span of a strip of net: its whole height, less the direct buses of other
    nets and their gap. Past that end the strip's contacts reach its Via1 through Metal1."""
    gap = bus_gap(kit)
    for other in direct:
        if other == net:
            continue
        y1, y2 = stack[other]
        if y2 <= stack[net][0]:
            low = max(low, y2 + gap)
        else:
            high = min(high, y1 - gap)
    return low, high


def check_strips(kit, w: Length, loads: list, stack: dict, direct: tuple) -> None:
    """Raises when a strip's Via1 column is short of its current, or its Metal1 carries more
    than its limit past its Metal2's end. The contacts spread evenly along the finger, so
    that share of the strip's current is the share of its length."""
    low, high = STRIP_MARGIN_NM - 50, w.nm - STRIP_MARGIN_NM + 50
    limit_ma = kit.dc_limit("M1").ma * STRIP_M1_NM / 1000
    for net in stack:
        y1, y2 = strip_span(kit, low, high, net, stack, direct)
        amps = max(amps for name, amps in loads if name == net)
        # the column via1_strip draws between 50 nm inside the Metal2's ends
        _, column, _, _ = fit_cuts(kit, "V1", STRIP_M1_NM, y2 - y1 - 100, kit.rule("V1.c"),
                                   kit.rule("V1.c1"))
        if column < kit.cuts_for("V1", Current(amps)):
            raise ValueError(f"w: the {net} strips hold {column} Via1 for {amps * 1e3:.4f} mA, "
                             f"under the {kit.cuts_for('V1', Current(amps))} it takes")
        carried = amps * max(y1, w.nm - y2) / w.nm
        if carried * 1e3 > limit_ma:
            raise ValueError(f"w: the {net} strips carry {carried * 1e3:.4f} mA on Metal1 past "
                             f"their Metal2, over the {limit_ma:.4f} mA that "
                             f"{Length(STRIP_M1_NM)} takes")


def plan_buses(kit, w: Length, fingers: int, pattern: str, nets: dict, order: list,
               currents: dict, sources: tuple) -> dict:
    """(y1, y2) of each in-row bus for the row's declared currents."""
    if any(current is None for current in currents.values()):
        raise ValueError("current: no DC current declared, so the buses cannot be sized and "
                         "the row cannot be drawn")
    loads = strip_loads(pattern, nets, fingers, currents)
    direct = direct_buses(order, sources)
    stack = bus_stack(kit, w, order, bus_needs(kit, loads, order, direct), sources)
    check_strips(kit, w, loads, stack, direct)
    return stack


# NETLIST
def unit_line(kit, kind: str, ref: str, d: str, g: str, s: str, b: str, w: Length,
              fingers: int, l: Length) -> str:
    """The schematic line of one unit of `fingers` fingers of width w (the PCell's total w)."""
    model = kit.device(kind).model
    return (f"{ref} {d} {g} {s} {b} {model} w={Length(w.nm * fingers)} l={l} "
            f"ng={fingers} m=1")


# ROW DRAWING
def draw_row(canvas: Canvas, kind: str, w: Length, l: Length, fingers: int, pattern: str,
             nets: dict, bus_order: list[str], gate_order: list[str],
             ring_width: Length, currents: dict, sources: tuple) -> dict:
    """Draws the row. nets maps each pattern letter to its (source, drain, gate) nets and
    currents to its drain current; sources names the source buses. Returns the boxes by kind,
    for the caller and for checks."""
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
    stack = plan_buses(kit, w, fingers, pattern, nets, bus_order, currents, sources)
    buses = {net: canvas.rect("M3", Box(x_lo, y1, x_hi, y2)) for net, (y1, y2) in stack.items()}
    direct = direct_buses(bus_order, sources)
    enclosure = kit.rule("Vn.c1")
    for net in direct:
        canvas.rect("M2", buses[net])
        canvas.cuts("V2", buses[net], enclosure, enclosure)
    for letter, unit in units:
        source_net, drain_net, _ = nets[letter]
        for i, strip in enumerate(unit.strips):
            net = source_net if i % 2 == 0 else drain_net
            low, high = strip_span(kit, via_low - 50, via_high + 50, net, stack, direct)
            metal2 = via1_strip(canvas, strip, low + 50, high - 50)
            metal2 = canvas.rect("M2", Box(metal2.x1, low, metal2.x2, high))
            if net not in direct:
                canvas.cuts("V2", metal2.intersect(buses[net]), 35, enclosure)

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
