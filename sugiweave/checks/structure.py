"""Structure check on the GDS of every pair, mirror, resistor array and ring cell: guard
ring, dummies and matched placement, which extraction cannot see (its devices carry no
position).

A cell passes when
- a tap ring is there: an Activ polygon with no gate on it that has a hole, whose hull holds
  every device's Activ (every resistor body, for a resistor array), with a Metal1 strap that
  covers the whole ring and is closed too, and contacts along each of its four sides;
and a pair or mirror also when
- each device row (device Activ islands that overlap in y) holds at least three islands, and
  the first and last in x are dummies: every contact on the island and on its gate poly lies
  in one Metal1 polygon, and that polygon is the ring's strap;
- the units, told apart by the nets of their gate and diffusions (traced from Activ to
  Metal4, named by the labels), stand in the order the cell declares, and the two sides'
  gate centroids agree in x and in y;
- each side's strips carry the same cuts (Cont, Via1, Via2) as the other side's, role by role
  (source, drain, gate), per unit;
- Metal4 straps that join a drain bus to a gate bus sit symmetrically about the row.
One line per cell: 'PASS NAME' or 'FAIL NAME: reason'. Any unreadable input fails.

    python3 -m sugiweave.checks.structure build/gds          every such cell of the catalog
    python3 -m sugiweave.checks.structure --cell NAME FILE   one cell of one GDS
"""
from __future__ import annotations

import os
import sys
from collections import Counter

from .. import kit as kits

TOLERANCE_NM = 5        # one drawing grid step (Layout Rules 3.1)
RING_GAP_NM = 1000      # longest stretch of a ring side without a contact
ROLES = ("source", "drain", "gate")


def _index(db, layout, kit, short):
    lay = kit.layer(short)
    return layout.find_layer(db.LayerInfo(lay.layer, lay.datatype))


def _region(db, layout, cell, kit, short):
    idx = _index(db, layout, kit, short)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def _boxes(region):
    """Manhattan pieces of a region as boxes; raises for an oblique edge."""
    out = []
    for piece in region.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise ValueError(f"non-rectangular shape {piece}")
        out.append(piece.bbox())
    return out


class Nets:
    """The cell's connectivity from Activ and GatPoly up to Metal4, nets named by labels."""

    def __init__(self, db, layout, cell, kit):
        self.db = db
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def polygons(short):
            idx = _index(db, layout, kit, short)
            return l2n.make_polygon_layer(layout.layer() if idx is None else idx, short)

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
        for metal, layer in zip(("M1", "M2", "M3", "M4"), stack[2::2]):
            idx = _index(db, layout, kit, metal + ".text")
            if idx is not None:
                l2n.connect(layer, l2n.make_text_layer(idx, metal + ".text"))
        l2n.extract_netlist()
        self.l2n = l2n

    def name(self, layer, region) -> str:
        """Net of a shape: probed at the centre of its first piece; '?' where nothing is."""
        box = _boxes(region)[0]
        net = self.l2n.probe_net(layer, box.center())
        return "?" if net is None else net.expanded_name()


def centroid(boxes) -> tuple[float, float]:
    area = sum(b.area() for b in boxes)
    x = sum(b.area() * (b.left + b.right) / 2 for b in boxes) / area
    y = sum(b.area() * (b.bottom + b.top) / 2 for b in boxes) / area
    return x, y


def centroid_gap(first: list, second: list) -> tuple[float, float]:
    """x and y distance in nm from the first side's gate centroid to the second's."""
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return x2 - x1, y2 - y1


def cut_profile(strips: list, letters: tuple) -> list[str]:
    """Reasons the two sides' strips carry different cuts. units: (letter, role, cuts) per
    strip, cuts a tuple of counts; compared per unit, so a 1:N mirror compares too."""
    first, second = letters
    count = Counter(letter for letter, role, cuts in strips if role == "unit")
    out = []
    for role in ROLES:
        seen = {letter: Counter(cuts for lt, r, cuts in strips if lt == letter and r == role)
                for letter in letters}
        keys = set(seen[first]) | set(seen[second])
        if any(seen[first][k] * count[second] != seen[second][k] * count[first] for k in keys):
            def show(c):
                return ", ".join(f"{'/'.join(map(str, k))} x{n}" for k, n in sorted(c.items()))
            out.append(f"{role} strips carry unequal cuts (Cont/Via1/Via2 per strip): "
                       f"{first} {show(seen[first])} against {second} {show(seen[second])}")
    return out


def placement(db, layout, cell, kit, declared, devices, poly) -> list[str]:
    """Order, centroids, cut counts and diode straps against the cell's declaration
    (pattern, {letter: (source, drain, gate)})."""
    pattern, sides = declared
    letters = tuple(dict.fromkeys(pattern))
    if len(letters) != 2 or set(letters) != set(sides):
        return [f"declared pattern {pattern!r} does not name two sides of {sorted(sides)}"]
    try:
        nets = Nets(db, layout, cell, kit)
    except Exception as err:  # a connectivity run that fails must not pass the cell
        return [f"cannot trace the nets: {str(err).splitlines()[0]}"]

    def r(short):
        return _region(db, layout, cell, kit, short)

    cont, m1, m2, m3 = r("Cont"), r("M1"), r("M2"), r("M3")
    v1, v2, v3, m4 = r("V1"), r("V2"), r("V3"), r("M4")

    def cuts(start):
        hit = cont.interacting(start)
        counts, metal = [hit.count()], m1.interacting(hit)
        for via, upper in ((v1, m2), (v2, m3)):
            hit = via.interacting(metal).interacting(upper)
            counts.append(hit.count())
            metal = upper.interacting(hit)
        return tuple(counts)

    units, strips, channels, stray = [], [], {letter: [] for letter in letters}, []
    for island in sorted(devices.each(), key=lambda p: p.bbox().left):
        area = db.Region(island)
        gate = poly.interacting(area)
        gate_nets = {nets.name(nets.poly, db.Region(p)) for p in gate.each()}
        parts = sorted((area - poly).each(), key=lambda p: p.bbox().left)
        diff_nets = [nets.name(nets.diff, db.Region(p)) for p in parts]
        terminals = gate_nets | set(diff_nets)
        where = f"{island.bbox().left / 1000:.3f} um"
        if len(terminals) == 1:
            continue                                    # a dummy: every terminal on one net
        match = [letter for letter in letters
                 if gate_nets == {sides[letter][2]} and set(diff_nets) == set(sides[letter][:2])]
        if not match:
            stray.append(f"the device at x = {where} (gate {'/'.join(sorted(gate_nets))}, "
                         f"diffusion {'/'.join(sorted(set(diff_nets)))}) belongs to no side")
            continue
        letter = match[0]
        units.append(letter)
        channels[letter] += _boxes(area & poly)
        strips.append((letter, "unit", ()))
        for part, net in zip(parts, diff_nets):
            role = "source" if net == sides[letter][0] else "drain"
            strips.append((letter, role, cuts(db.Region(part))))
        for finger in gate.each():
            strips.append((letter, "gate", cuts(db.Region(finger))))
    if stray:
        return stray
    out = []
    drawn = "".join(units)
    if drawn != pattern:
        out.append(f"units stand as {drawn or 'nothing'}, not as the declared {pattern}")
    if all(channels.values()):
        dx, dy = centroid_gap(channels[letters[0]], channels[letters[1]])
        if abs(dx) > TOLERANCE_NM or abs(dy) > TOLERANCE_NM:
            out.append(f"gate centroids of {letters[0]} and {letters[1]} differ by "
                       f"{dx / 1000:+.3f} um in x and {dy / 1000:+.3f} um in y")
    out += cut_profile(strips, letters)

    # Metal4 joins of a drain bus to its gate bus: fed from both row ends alike
    joins = m4.interacting(v3)
    if not joins.is_empty():
        boxes = _boxes(joins)
        row = centroid(channels[letters[0]] + channels[letters[1]])
        dx = centroid(boxes)[0] - row[0]
        if len(boxes) < 2 or abs(dx) > TOLERANCE_NM:
            out.append(f"the Metal4 diode straps ({len(boxes)}) sit {dx / 1000:+.3f} um off "
                       f"the row's centre")
    return out


def ring_contacts(db, ring, cont) -> list[str]:
    """Reasons the ring's sides lack contacts: none on a side, or a stretch over RING_GAP_NM
    (from a side's end or between neighbours) without one."""
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    sides = (("bottom", db.Box(outer.left, outer.bottom, outer.right, hole.bottom), 0),
             ("top", db.Box(outer.left, hole.top, outer.right, outer.top), 0),
             ("left", db.Box(outer.left, hole.bottom, hole.left, hole.top), 1),
             ("right", db.Box(hole.right, hole.bottom, outer.right, hole.top), 1))
    out = []
    for side, box, axis in sides:
        at = sorted(c.bbox().center().x if axis == 0 else c.bbox().center().y
                    for c in (cont & db.Region(box)).each())
        if not at:
            out.append(f"the guard ring's {side} side carries no contact")
            continue
        lo, hi = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
        gap = max([at[0] - lo, hi - at[-1]] + [b - a for a, b in zip(at, at[1:])])
        if gap > RING_GAP_NM:
            out.append(f"the guard ring's {side} side has {gap / 1000:.3f} um without a "
                       f"contact (at most {RING_GAP_NM / 1000:g} um)")
    return out


def check(path: str, name: str, kit_name: str = "ihp-sg13g2", declared=None,
          kind: str | None = None) -> list[str]:
    """Reasons the cell fails; empty when it passes. Never raises for a bad input.
    kind: "row" (a pair or mirror) or "ring" (a resistor array or ring cell); declared:
    (pattern, row nets) of a row. Both are taken from the catalog cell of that name when not
    given."""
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
    if kind not in ("row", "ring"):
        return [f"{name} is no pair, mirror, resistor array or ring cell of the catalog"]

    def r(short):
        return _region(db, layout, cell, kit, short)

    activ, poly, cont, m1 = r("Activ"), r("GatPoly"), r("Cont"), r("M1")
    devices = activ.interacting(poly)
    taps = activ.not_interacting(poly)
    if kind == "row" and devices.is_empty():
        return ["no device (no Activ under GatPoly)"]
    inside = devices + poly
    if inside.is_empty():
        return ["no device and no resistor body (no GatPoly)"]
    reasons = []

    ring = None
    closed = [p for p in taps.each() if p.holes() > 0]
    for p in closed:
        hull = db.Region(db.Polygon(list(p.each_point_hull())))
        if (inside - hull).is_empty() and not devices.interacting(db.Region(p)).count():
            ring = db.Region(p)
            break
    if ring is None:
        if taps.is_empty():
            reasons.append("guard ring missing (no tap Activ)")
        elif not closed:
            reasons.append("guard ring not closed (the tap Activ has no hole)")
        else:
            reasons.append("guard ring does not surround every device's Activ")
        return reasons
    strap = m1.interacting(ring)
    strap_closed = [p for p in strap.each() if p.holes() > 0]
    if not (ring - m1).is_empty() or not strap_closed:
        reasons.append("guard ring's Metal1 strap missing or cut")
        return reasons
    strap_region = db.Region()
    for p in strap_closed:
        strap_region.insert(p)
    reasons += ring_contacts(db, next(ring.each()), cont)
    if kind == "ring":
        return reasons

    # device rows: islands grouped by overlap in y, each row sorted by x
    islands = sorted((p for p in devices.each()), key=lambda p: p.bbox().left)
    rows: list[list] = []
    for p in sorted(islands, key=lambda p: p.bbox().bottom):
        b = p.bbox()
        for row in rows:
            rb = row[0].bbox()
            if b.bottom < rb.top and rb.bottom < b.top:
                row.append(p)
                break
        else:
            rows.append([p])

    def is_dummy(island) -> bool:
        isl = db.Region(island)
        gates = poly.interacting(isl)
        cuts = cont.interacting(isl) + cont.interacting(gates)
        if cuts.is_empty():
            return False
        holders = m1.interacting(cuts)
        if holders.count() != 1 or not (cuts - holders).is_empty():
            return False
        return holders.interacting(strap_region).count() == 1

    for i, row in enumerate(sorted(rows, key=lambda rw: rw[0].bbox().bottom)):
        row.sort(key=lambda p: p.bbox().left)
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

    if declared is None:
        declared = declaration(name)
    if declared is None:
        reasons.append(f"no declared row pattern for {name}")
    else:
        reasons += placement(db, layout, cell, kit, declared, devices, poly)
    return reasons


def cell_kind(name: str) -> str | None:
    """"row" for the catalog's pairs and mirrors, "ring" for its resistor arrays and ring
    cells, None otherwise."""
    from .. import catalog
    from ..cells.guard_ring import GuardRing
    from ..cells.mirror import Mirror
    from ..cells.pair import Pair
    from ..cells.res_array import ResArray
    c = catalog.cells().get(name)
    if isinstance(c, (Pair, Mirror)):
        return "row"
    if isinstance(c, (ResArray, GuardRing)):
        return "ring"
    return None


def declaration(name: str):
    """(pattern, row nets) of the catalog's pair or mirror of that name, or None."""
    from .. import catalog
    c = catalog.cells().get(name)
    if cell_kind(name) == "row":
        return c.pattern, c.row_nets()
    return None


def catalog_cells() -> list[str]:
    from .. import catalog
    return [n for n in catalog.cells() if cell_kind(n) is not None]


def main(argv: list[str]) -> int:
    if len(argv) == 3 and argv[0] == "--cell":
        targets = [(argv[1], argv[2])]
    elif len(argv) == 1:
        targets = [(n, os.path.join(argv[0], n + ".gds")) for n in catalog_cells()]
        if not targets:
            print("FAIL structure: the catalog has no pair or mirror to check")
            return 1
    else:
        print(__doc__.strip().splitlines()[-2:][0], file=sys.stderr)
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
