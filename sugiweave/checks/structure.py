"""Structure check: the guard ring and the dummies of every pair and mirror, on the GDS.

Extraction cannot see either, so LVS passes a pair without them. A cell passes when
- a tap ring is there: an Activ polygon with no gate on it that has a hole, whose hull holds
  every device's Activ, with a Metal1 strap that covers the whole ring and is closed too;
- each device row (device Activ islands that overlap in y) holds at least three islands, and
  the first and last in x are dummies: every contact on the island and on its gate poly lies
  in one Metal1 polygon, and that polygon is the ring's strap (gate, source, drain tied to
  the ring).
One line per cell: 'PASS NAME' or 'FAIL NAME: reason'. Any unreadable input fails.

    python3 -m sugiweave.checks.structure build/gds          every pair and mirror of the catalog
    python3 -m sugiweave.checks.structure --cell NAME FILE   one cell of one GDS
"""
from __future__ import annotations

import os
import sys

from .. import kit as kits


def _region(db, layout, cell, kit, short):
    lay = kit.layer(short)
    idx = layout.find_layer(db.LayerInfo(lay.layer, lay.datatype))
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def check(path: str, name: str, kit_name: str = "ihp-sg13g2") -> list[str]:
    """Reasons the cell fails; empty when it passes. Never raises for a bad input."""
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

    def r(short):
        return _region(db, layout, cell, kit, short)

    activ, poly, cont, m1 = r("Activ"), r("GatPoly"), r("Cont"), r("M1")
    devices = activ.interacting(poly)
    taps = activ.not_interacting(poly)
    if devices.is_empty():
        return ["no device (no Activ under GatPoly)"]
    reasons = []

    ring = None
    closed = [p for p in taps.each() if p.holes() > 0]
    for p in closed:
        hull = db.Region(db.Polygon(list(p.each_point_hull())))
        if (devices - hull).is_empty() and not devices.interacting(db.Region(p)).count():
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
    return reasons


def catalog_cells() -> list[str]:
    from .. import catalog
    from ..cells.mirror import Mirror
    from ..cells.pair import Pair
    return [n for n, c in catalog.cells().items() if isinstance(c, (Pair, Mirror))]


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
