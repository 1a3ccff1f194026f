from __future__ import annotations

import os
import sys
from collections import Counter

from .. import kit as kits

TOLERANCE_NM = 5        # one grid step
RING_GAP_NM = 1000      # longest contactless ring stretch
ROLES = ("source", "drain", "gate")
_USAGE = ("    python3 -m sugiweave.checks.structure build/gds"
          "          every such cell of the catalog\n"
          "    python3 -m sugiweave.checks.structure --cell NAME FILE.gds\n"
          "    python3 -m sugiweave.checks.structure --buses build/gds"
          "  the DC figures of every row's buses")


# LAYOUT ACCESS
def _index(db, layout, kit, short):
    layer = kit.layer(short)
    return layout.find_layer(db.LayerInfo(layer.layer, layer.datatype))


def _region(db, layout, cell, kit, short):
    layer_index = _index(db, layout, kit, short)
    if layer_index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer_index)).merged()


def _boxes(region):
    """Manhattan pieces of a region as boxes. An oblique edge raises ValueError."""
    out = []
    for piece in region.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise ValueError(f"non-rectangular shape {piece}")
        out.append(piece.bbox())
    return out


# NET TRACING
def _polygons(db, l2n, layout, kit, short):
    """The layer as an extraction layer, empty where the layout lacks it."""
    layer_index = _index(db, layout, kit, short)
    return l2n.make_polygon_layer(layout.layer() if layer_index is None else layer_index, short)


def _name_by_labels(db, l2n, layout, kit, short, layer):
    layer_index = _index(db, layout, kit, short + ".text")
    if layer_index is not None:
        l2n.connect(layer, l2n.make_text_layer(layer_index, short + ".text"))


class Nets:
    """The cell's connectivity from Activ and GatPoly up to Metal4, nets named by labels."""

    def __init__(self, db, layout, cell, kit):
        self.db = db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def polygons(short):
            return _polygons(db, l2n, layout, kit, short)

        # Activ to Metal4 stack
        activ, self.poly = polygons("Activ"), polygons("GatPoly")
        self.diff = activ - self.poly
        l2n.register(self.diff, "diff")
        stack = [self.diff, polygons("Cont"), polygons("M1"), polygons("V1"), polygons("M2"),
                 polygons("V2"), polygons("M3"), polygons("V3"), polygons("M4")]
        for layer in stack + [self.poly]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(self.poly, stack[1])

        # labels name the nets
        for metal, layer in zip(("M1", "M2", "M3", "M4"), stack[2::2]):
            _name_by_labels(db, l2n, layout, kit, metal, layer)
        l2n.extract_netlist()
        self.l2n = l2n

    def name(self, layer, region) -> str:
        """Net at the centre of the shape's first piece, or '?' where there is none."""
        box = _boxes(region)[0]
        net = self.l2n.probe_net(layer, box.center())
        return "?" if net is None else net.expanded_name()


# MATCHED PLACEMENT
def centroid(boxes) -> tuple[float, float]:
    area = sum(box.area() for box in boxes)
    x = sum(box.area() * (box.left + box.right) / 2 for box in boxes) / area
    y = sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / area
    return x, y


def centroid_gap(first: list, second: list) -> tuple[float, float]:
    """Distance in x and y, in nm, from the first side's gate centroid to the second's."""
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return x2 - x1, y2 - y1


def cut_profile(strips: list, letters: tuple) -> list[str]:
    """Reasons the two sides' strips carry different cuts. Each strip is (letter, role, cuts)
    with cuts a tuple of counts. The counts are compared per unit, so a 1:N mirror compares
    too."""
    first, second = letters
    count = Counter(letter for letter, role, cuts in strips if role == "unit")
    out = []
    for role in ROLES:
        seen = {letter: Counter(cuts for strip_letter, strip_role, cuts in strips
                                if strip_letter == letter and strip_role == role)
                for letter in letters}
        keys = set(seen[first]) | set(seen[second])
        if any(seen[first][k] * count[second] != seen[second][k] * count[first] for k in keys):
            def show(counter):
                return ", ".join(f"{'/'.join(map(str, key))} x{number}"
                                 for key, number in sorted(counter.items()))
            out.append(f"{role} strips carry unequal cuts (Cont/Via1/Via2 per strip): "
                       f"{first} {show(seen[first])} against {second} {show(seen[second])}")
    return out


def order_and_centroids(units, pattern, boxes, what) -> list[str]:
    """Units drawn against the declared pattern, and the two sides' centroids within one grid
    step. boxes holds each side's channel or plate boxes."""
    letters = tuple(dict.fromkeys(pattern))
    out = []
    drawn = "".join(units)
    if drawn != pattern:
        out.append(f"units stand as {drawn or 'nothing'}, not as the declared {pattern}")
    if all(boxes.values()):
        dx, dy = centroid_gap(boxes[letters[0]], boxes[letters[1]])
        if abs(dx) > TOLERANCE_NM or abs(dy) > TOLERANCE_NM:
            out.append(f"{what} centroids of {letters[0]} and {letters[1]} differ by "
                       f"{dx / 1000:+.3f} um in x and {dy / 1000:+.3f} um in y")
    return out


def placement(db, layout, cell, kit, declared, devices, poly, currents=None,
              report=None) -> list[str]:
    """Order, centroids, strip roles, cut counts, diode straps and DC capacity against the
    cell's declaration, which is (pattern, {letter: (source, drain, gate)}), and its drain
    currents {letter: Current}."""
    pattern, sides = declared
    letters = tuple(dict.fromkeys(pattern))
    if len(letters) != 2 or set(letters) != set(sides):
        return [f"declared pattern {pattern!r} does not name two sides of {sorted(sides)}"]
    try:
        nets = Nets(db, layout, cell, kit)
    except Exception as err:  # a connectivity run that fails must not pass the cell
        return [f"cannot trace the nets: {str(err).splitlines()[0]}"]

    def region(short):
        return _region(db, layout, cell, kit, short)

    cont, metal1, metal2, metal3 = region("Cont"), region("M1"), region("M2"), region("M3")
    via1, via2, via3, metal4 = region("V1"), region("V2"), region("V3"), region("M4")

    def cuts(start):
        hit = cont.interacting(start)
        counts, metal = [hit.count()], metal1.interacting(hit)
        for via, upper in ((via1, metal2), (via2, metal3)):
            hit = via.interacting(metal).interacting(upper)
            counts.append(hit.count())
            metal = upper.interacting(hit)
        return tuple(counts)

    # units by their nets
    units, strips, channels, stray = [], [], {letter: [] for letter in letters}, []
    drain_ends, loads, fingers = [], [], Counter()
    for island in sorted(devices.each(), key=lambda polygon: polygon.bbox().left):
        area = db.Region(island)
        gate = poly.interacting(area)
        gate_nets = {nets.name(nets.poly, db.Region(finger)) for finger in gate.each()}
        parts = sorted((area - poly).each(), key=lambda part: part.bbox().left)
        diff_nets = [nets.name(nets.diff, db.Region(part)) for part in parts]
        terminals = gate_nets | set(diff_nets)
        where = f"{island.bbox().left / 1000:.3f} um"
        if len(terminals) == 1:
            continue                                    # dummy, one net
        match = [letter for letter in letters
                 if gate_nets == {sides[letter][2]} and set(diff_nets) == set(sides[letter][:2])]
        if not match:
            stray.append(f"the device at x = {where} (gate {'/'.join(sorted(gate_nets))}, "
                         f"diffusion {'/'.join(sorted(set(diff_nets)))}) belongs to no side")
            continue
        letter = match[0]
        units.append(letter)
        # The gate strap merges a unit's poly, so the fingers are its channels.
        channel = (area & poly).merged()
        fingers[letter] += channel.count()
        for part, net in zip(parts, diff_nets):
            part_region = db.Region(part)
            loads.append((letter, net, channel.interacting(part_region).count(), part_region,
                          where))
        if diff_nets[0] != sides[letter][0] or diff_nets[-1] != sides[letter][0]:
            drain_ends.append(f"the {letter} unit at x = {where} ends on {diff_nets[0]} and "
                              f"{diff_nets[-1]}, not on its source {sides[letter][0]}")
        channels[letter] += _boxes(area & poly)
        strips.append((letter, "unit", ()))
        for part, net in zip(parts, diff_nets):
            role = "source" if net == sides[letter][0] else "drain"
            strips.append((letter, role, cuts(db.Region(part))))
        for finger in gate.each():
            strips.append((letter, "gate", cuts(db.Region(finger))))
    if stray:
        return stray

    # order, centroids and cuts
    out = order_and_centroids(units, pattern, channels, "gate")

    # LVS takes source and drain as one, so only the drawing tells which net holds the end
    # strips and their extra junction area.
    if drain_ends:
        out.append(f"end strips off the source net in {len(drain_ends)} of {len(units)} "
                   f"units, first {drain_ends[0]}")
    out += cut_profile(strips, letters)

    # DC capacity
    regions = {"Cont": cont, "M1": metal1, "V1": via1, "M2": metal2, "V2": via2, "M3": metal3}
    feeds = _region(db, layout, cell, kit, "M3.pin")
    out += capacity(db, kit, regions, feeds, loads, fingers, currents, sides, report)

    # Metal4 diode strap symmetry
    joins = metal4.interacting(via3)
    if not joins.is_empty():
        boxes = _boxes(joins)
        row = centroid(channels[letters[0]] + channels[letters[1]])
        dx = centroid(boxes)[0] - row[0]
        if len(boxes) < 2 or abs(dx) > TOLERANCE_NM:
            out.append(f"the Metal4 diode straps ({len(boxes)}) sit {dx / 1000:+.3f} um off "
                       f"the row's centre")
    return out


# DC CAPACITY
def capacity(db, kit, regions, feeds, loads, fingers, currents, sides,
             report=None) -> list[str]:
    """Each DC bus and strip against the declared currents and the kit's DC limits: the Via1
    and Via2 cuts of every strip, the Metal1 a strip carries past its last Via1, the Metal3
    width of each bus beside its feed pin, and the Via3 cuts the feed pin holds. loads holds
    (letter, net, fingers touching, diffusion region, place) for every source and drain
    strip. A direct bus (its strips joined on Metal2) is held by its Metal3 alone. Each bus's
    figures are appended to report, a list, where one is given."""
    from ..cells.row import feed_cuts
    from ..units import Current
    if not currents or any(currents.get(letter) is None for letter in sides):
        return ["no DC current declared, so the buses cannot be held to it"]
    cont, metal1, via1, metal2 = (regions[k] for k in ("Cont", "M1", "V1", "M2"))
    via2, metal3 = regions["V2"], regions["M3"]
    metal1_ma = kit.dc_limit("M1").ma
    out = []

    # strips
    by_net, cuts_seen = {}, {}
    for letter, net, touching, part, where in loads:
        amps = currents[letter].si * touching / fingers[letter]
        contacts = cont.interacting(part)
        strip = metal1.interacting(contacts)
        vias1 = via1.interacting(strip)
        upper = metal2.interacting(vias1)
        vias2 = via2.interacting(upper)
        # A Metal2 that holds other strips' Via1 too is a direct bus, whose Via2 carry the
        # whole net and are held to it with the bus below.
        shared = via1.interacting(upper).count() > vias1.count()
        by_net.setdefault(net, []).append((amps, part.bbox().center().x, metal3.interacting(vias2)))
        cuts_seen.setdefault(net, []).append((amps, vias1.count(), vias2.count(), shared))
        what = f"a {net} strip of the {letter} unit at x = {where}"
        for name, cuts, layer in (("Via1", vias1, "V1"), ("Via2", vias2, "V2")):
            if name == "Via2" and shared:
                continue
            need = kit.cuts_for(layer, Current(amps))
            if cuts.count() < need:
                out.append(f"{what} has {cuts.count()} {name} for {amps * 1e3:.3f} mA, under "
                           f"the {need} it takes")
        if vias1.is_empty() or contacts.is_empty() or strip.is_empty():
            out.append(f"{what} has no Via1 column")
            continue
        low, high = vias1.bbox().bottom, vias1.bbox().top
        centres = [box.center().y for box in _boxes(contacts)]
        above = [y for y in centres if y > high]
        below = [y for y in centres if y < low]
        leg = max(above, below, key=len)
        if not leg:
            continue
        carried = amps * len(leg) / len(centres)

        # narrowest Metal1 across the leg, from the last Via1 to its farthest contact
        span = strip.bbox()
        width = min((strip & db.Region(db.Box(span.left, y, span.right, y + 1))).area()
                    for y in range(min(leg + [high if leg is above else low]),
                                   max(leg + [high if leg is above else low]) + 1, 5))
        if carried * 1e3 > metal1_ma * width / 1000:
            out.append(f"{what} carries {carried * 1e3:.3f} mA on Metal1 past its last Via1, "
                       f"over the {metal1_ma * width / 1000:.3f} mA that its "
                       f"{width / 1000:.3f} um take")

    # buses and feed pins
    for net, strips in by_net.items():
        bus = db.Region()
        for _, _, hit in strips:
            bus += hit
        bus = bus.merged()
        if bus.count() != 1:
            out.append(f"the {net} strips reach {bus.count()} Metal3 buses, not one")
            continue
        box = next(bus.each()).bbox()
        if not next(bus.each()).is_box():
            out.append(f"the {net} bus is not a rectangle")
            continue
        pins = feeds.interacting(bus)
        if pins.count() != 1:
            out.append(f"the {net} bus has {pins.count()} feed pins, not one")
            continue
        pin = pins.bbox()
        centre = pin.center().x
        total = sum(amps for amps, _, _ in strips)
        beside = max(sum(amps for amps, x, _ in strips if x <= centre),
                     sum(amps for amps, x, _ in strips if x >= centre))
        width = min(box.width(), box.height())
        need = kit.width_for("M3", Current(beside))
        if width < need:
            out.append(f"the {net} bus is {width / 1000:.3f} um wide, under the "
                       f"{need / 1000:.3f} um that {beside * 1e3:.3f} mA beside its feed "
                       f"takes on Metal3")
        direct = any(shared for *_, shared in cuts_seen[net])
        if direct:
            vias2 = min(count for _, _, count, _ in cuts_seen[net])
            if vias2 < kit.cuts_for("V2", Current(total)):
                out.append(f"the {net} bus joins its Metal2 with {vias2} Via2 for "
                           f"{total * 1e3:.3f} mA, under the "
                           f"{kit.cuts_for('V2', Current(total))} it takes")
        held, need_cuts = feed_cuts(kit, pin.width(), pin.height()), \
            kit.cuts_for("V3", Current(total))
        if report is not None:
            report.append({"net": net, "total_ma": total * 1e3, "beside_ma": beside * 1e3,
                           "width_um": width / 1000, "ma_per_um": beside * 1e3 / (width / 1000),
                           "strip_ma": max(amps for amps, *_ in cuts_seen[net]) * 1e3,
                           "via1": min(count for _, count, _, _ in cuts_seen[net]),
                           "via2": None if direct else
                           min(count for _, _, count, _ in cuts_seen[net]),
                           "feed_via3": held, "feed_need": need_cuts})
        if held < need_cuts:
            out.append(f"the {net} feed pin holds {held} Via3 for {total * 1e3:.3f} mA, under "
                       f"the {need_cuts} it takes")
    return out


# MATCHED MIM PLATES
class PlateNets:
    """TopMetal1 and Metal5 nets of a MIM array, named by labels."""

    def __init__(self, db, layout, cell, kit):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for short in ("TM1", "M5"):
            layer = _polygons(db, l2n, layout, kit, short)
            l2n.connect(layer)
            _name_by_labels(db, l2n, layout, kit, short, layer)
            self.layers[short] = layer
        l2n.extract_netlist()
        self.l2n = l2n

    def name(self, short, point) -> str:
        net = self.l2n.probe_net(self.layers[short], point)
        return "?" if net is None else net.expanded_name()


def plates(db, layout, cell, kit, declared) -> list[str]:
    """Order and capacitor centroids of a matched MIM array against its declaration, which
    is (pattern, {letter: (top, bottom)}). Each unit is its MIM area, its top net read
    through its Vmim cuts and its bottom net under its centre."""
    pattern, sides = declared
    letters = tuple(dict.fromkeys(pattern))
    if len(letters) != 2 or set(letters) != set(sides):
        return [f"declared pattern {pattern!r} does not name two capacitors of {sorted(sides)}"]
    mim = _region(db, layout, cell, kit, "MIM")
    vias = _region(db, layout, cell, kit, "Vmim")
    if mim.is_empty():
        return ["no capacitor (no MIM)"]
    try:
        nets = PlateNets(db, layout, cell, kit)
    except Exception as err:  # a connectivity run that fails must not pass the cell
        return [f"cannot trace the nets: {str(err).splitlines()[0]}"]

    # units by their plates
    units, areas, stray = [], {letter: [] for letter in letters}, []
    for unit in sorted(mim.each(), key=lambda polygon: polygon.bbox().left):
        box = unit.bbox()
        where = f"{box.left / 1000:.3f} um"
        tops = {nets.name("TM1", cut.bbox().center())
                for cut in vias.interacting(db.Region(unit)).each()}
        bottom = nets.name("M5", box.center())
        match = [letter for letter in letters if tops == {sides[letter][0]}
                 and bottom == sides[letter][1]]
        if not match:
            stray.append(f"the MIM unit at x = {where} (top {'/'.join(sorted(tops)) or 'none'}"
                         f", bottom {bottom}) belongs to no capacitor")
            continue
        units.append(match[0])
        areas[match[0]] += _boxes(db.Region(unit))
    if stray:
        return stray

    return order_and_centroids(units, pattern, areas, "plate")


# GUARD RING
def ring_contacts(db, ring, cont) -> list[str]:
    """Reasons the ring's sides lack contacts, either none on a side or a stretch longer than
    RING_GAP_NM without one (from a side's end or between neighbours)."""
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    sides = (("bottom", db.Box(outer.left, outer.bottom, outer.right, hole.bottom), 0),
             ("top", db.Box(outer.left, hole.top, outer.right, outer.top), 0),
             ("left", db.Box(outer.left, hole.bottom, hole.left, hole.top), 1),
             ("right", db.Box(hole.right, hole.bottom, outer.right, hole.top), 1))
    out = []
    for side, box, axis in sides:
        positions = sorted(cut.bbox().center().x if axis == 0 else cut.bbox().center().y
                           for cut in (cont & db.Region(box)).each())
        if not positions:
            out.append(f"the guard ring's {side} side carries no contact")
            continue
        start, end = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
        gap = max([positions[0] - start, end - positions[-1]]
                  + [after - before for before, after in zip(positions, positions[1:])])
        if gap > RING_GAP_NM:
            out.append(f"the guard ring's {side} side has {gap / 1000:.3f} um without a "
                       f"contact (at most {RING_GAP_NM / 1000:g} um)")
    return out


# CELL CHECK
def check(path: str, name: str, kit_name: str = "ihp-sg13g2", declared=None,
          kind: str | None = None, currents=None, report=None) -> list[str]:
    """Reasons the cell fails, empty when it passes, for what extraction cannot see (its
    devices carry no position). A bad input gives a reason, except that a non-Manhattan gate,
    diffusion, Metal4 strap or MIM in a row raises ValueError. kind is "row" (pair, mirror),
    "mim" (matched MIM array) or "ring" (resistor array, ring cell), declared is a row's
    (pattern, row nets) or a MIM array's (pattern, plate nets), and both default to the
    catalog cell of that name. currents gives a row's drain current a side ({letter:
    Current}); it defaults to the catalog cell's, and a row without one fails."""
    try:
        import klayout.db as db
    except ImportError as err:
        return [f"klayout.db cannot be imported: {err}"]
    if not os.path.isfile(path):
        return [f"no GDS file {path}"]
    kit = kits.get(kit_name)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # klayout raises RuntimeError for a garbled stream
        return [f"cannot read {path}: {err}".splitlines()[0]]
    cell = layout.cell(name)
    if cell is None:
        return [f"no cell {name} in {path}"]
    if kind is None:
        kind = cell_kind(name)
    if kind not in ("row", "mim", "ring"):
        return [f"{name} is no pair, mirror, matched MIM array, resistor array or ring cell "
                f"of the catalog"]
    if declared is None and kind != "ring":
        declared = declaration(name)
    if kind == "mim":
        if declared is None:
            return [f"no declared capacitors for {name}"]
        return plates(db, layout, cell, kit, declared)

    def region(short):
        return _region(db, layout, cell, kit, short)

    activ, poly, cont, metal1 = region("Activ"), region("GatPoly"), region("Cont"), region("M1")
    devices = activ.interacting(poly)
    taps = activ.not_interacting(poly)
    if kind == "row" and devices.is_empty():
        return ["no device (no Activ under GatPoly)"]
    inside = devices + poly
    if inside.is_empty():
        return ["no device and no resistor body (no GatPoly)"]
    reasons = []

    # tap ring around the devices
    ring = None
    closed = [polygon for polygon in taps.each() if polygon.holes() > 0]
    for polygon in closed:
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (inside - hull).is_empty() and not devices.interacting(db.Region(polygon)).count():
            ring = db.Region(polygon)
            break
    if ring is None:
        if taps.is_empty():
            reasons.append("guard ring missing (no tap Activ)")
        elif not closed:
            reasons.append("guard ring not closed (the tap Activ has no hole)")
        else:
            reasons.append("guard ring does not surround every device's Activ")
        return reasons

    # closed Metal1 strap
    strap = metal1.interacting(ring)
    strap_closed = [polygon for polygon in strap.each() if polygon.holes() > 0]
    if not (ring - metal1).is_empty() or not strap_closed:
        reasons.append("guard ring's Metal1 strap missing or cut")
        return reasons
    strap_region = db.Region()
    for polygon in strap_closed:
        strap_region.insert(polygon)
    reasons += ring_contacts(db, next(ring.each()), cont)
    if kind == "ring":
        return reasons

    # rows by overlap in y
    islands = sorted((polygon for polygon in devices.each()),
                     key=lambda polygon: polygon.bbox().left)
    rows: list[list] = []
    for polygon in sorted(islands, key=lambda polygon: polygon.bbox().bottom):
        box = polygon.bbox()
        for row in rows:
            row_box = row[0].bbox()
            if box.bottom < row_box.top and row_box.bottom < box.top:
                row.append(polygon)
                break
        else:
            rows.append([polygon])

    # A dummy has every contact of its island and gate poly in one Metal1 polygon, the strap.
    def is_dummy(island) -> bool:
        island_region = db.Region(island)
        gates = poly.interacting(island_region)
        cuts = cont.interacting(island_region) + cont.interacting(gates)
        if cuts.is_empty():
            return False
        holders = metal1.interacting(cuts)
        if holders.count() != 1 or not (cuts - holders).is_empty():
            return False
        return holders.interacting(strap_region).count() == 1

    # dummies at both ends
    for i, row in enumerate(sorted(rows, key=lambda members: members[0].bbox().bottom)):
        row.sort(key=lambda polygon: polygon.bbox().left)
        where = f"row {i + 1}" if len(rows) > 1 else "the row"
        if len(row) < 3:
            reasons.append(f"{where} has {len(row)} device islands; a dummy at each end and "
                           f"a device between need 3")
            continue
        missing = [side for side, island in (("left", row[0]), ("right", row[-1]))
                   if not is_dummy(island)]
        if missing:
            reasons.append(f"{where} has no dummy gate at the {' and '.join(missing)} end"
                           f"{'s' if len(missing) > 1 else ''}")

    # matched placement
    if declared is None:
        reasons.append(f"no declared row pattern for {name}")
    else:
        if currents is None:
            currents = declared_currents(name)
        reasons += placement(db, layout, cell, kit, declared, devices, poly, currents, report)
    return reasons


# CATALOG LOOKUP
def cell_kind(name: str) -> str | None:
    """"row" for the catalog's pairs and mirrors, "mim" for its matched MIM arrays, "ring"
    for its resistor arrays and ring cells, None otherwise."""
    from .. import catalog
    from ..cells.guard_ring import GuardRing
    from ..cells.mim_array import MimArray
    from ..cells.mirror import Mirror
    from ..cells.pair import Pair
    from ..cells.res_array import ResArray
    cell = catalog.cells().get(name)
    if isinstance(cell, (Pair, Mirror)):
        return "row"
    if isinstance(cell, MimArray) and cell.matched:
        return "mim"
    if isinstance(cell, (ResArray, GuardRing)):
        return "ring"
    return None


def declaration(name: str):
    """(pattern, row nets) of the catalog's pair or mirror of that name, (pattern, plate
    nets) of its matched MIM array, or None."""
    from .. import catalog
    cell = catalog.cells().get(name)
    kind = cell_kind(name)
    if kind == "row":
        return cell.pattern, cell.row_nets()
    if kind == "mim":
        return cell.pattern, cell.plate_nets()
    return None


def declared_currents(name: str):
    """The drain current of each side of the catalog's pair or mirror of that name, or None."""
    from .. import catalog
    cell = catalog.cells().get(name)
    if cell_kind(name) != "row":
        return None
    return cell.row_currents()


def catalog_cells() -> list[str]:
    from .. import catalog
    return [name for name in catalog.cells() if cell_kind(name) is not None]


# COMMAND LINE
def bus_table(folder: str) -> int:
    """Prints the DC figures of every catalog row's buses as read from the GDS."""
    print("| cell | bus | current (mA) | beside feed (mA) | Metal3 (um) | mA/um | strip (mA) "
          "| Via1 a strip | Via2 a strip | Via3 on feed |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for name in catalog_cells():
        if cell_kind(name) != "row":
            continue
        rows = []
        if check(os.path.join(folder, name + ".gds"), name, report=rows) or not rows:
            failed += 1
        for row in rows:
            via2 = "on Metal2" if row["via2"] is None else str(row["via2"])
            print(f"| {name} | {row['net']} | {row['total_ma']:.3f} | {row['beside_ma']:.3f} | "
                  f"{row['width_um']:.3f} | {row['ma_per_um']:.2f} | {row['strip_ma']:.3f} | "
                  f"{row['via1']} | {via2} | {row['feed_via3']} of {row['feed_need']} |")
    return 1 if failed else 0


def main(argv: list[str]) -> int:
    if len(argv) == 2 and argv[0] == "--buses":
        return bus_table(argv[1])
    if len(argv) == 3 and argv[0] == "--cell":
        targets = [(argv[1], argv[2])]
    elif len(argv) == 1:
        targets = [(name, os.path.join(argv[0], name + ".gds")) for name in catalog_cells()]
        if not targets:
            print("FAIL structure: the catalog has no pair or mirror to check")
            return 1
    else:
        print(_USAGE, file=sys.stderr)
        return 2
    failed = 0
    for name, path in targets:
        reasons = check(path, name)
        if reasons:
            failed += 1
            print(f"FAIL {name}: {'; '.join(reasons)}")
        else:
            print(f"PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
