from __future__ import annotations

import json
import os
import sys


def rule_values(kit) -> dict:
    """rule name -> (space, wider than, run over) in nm, from the kit's DRC deck values."""
    path = os.path.join(kit.root, kit.drc_values)
    try:
        with open(path) as values_file:
            values = json.load(values_file)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise ValueError(f"cannot read the DRC rule values {path}: {err}")
    out = {}
    for _, *wide_rules in kit.wide_space.values():
        for name, _, _ in wide_rules:
            key = name.replace(".", "_")
            try:
                figures = [float(values[key + suffix]) for suffix in ("", "_w", "_cr")]
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: no value of {key}, {key}_w or {key}_cr")
            out[name] = tuple(round(figure * 1000) for figure in figures)
    return out


def violations(region, space_nm: int, wider_nm: int, run_nm: int, dbu_nm: float):
    """Markers where region comes nearer than space_nm to a line of it wider than wider_nm,
    over a run of more than run_nm, and the least space among them in nm."""
    import klayout.db as db
    to_dbu = lambda nm: round(nm / dbu_nm)
    merged = region.merged()
    half = to_dbu(wider_nm) // 2
    wide = merged.sized(-half).sized(half)

    # The kit's deck runs this separation with shielding on, where the wide line's own edge
    # shields the space, so two wide lines facing each other pass at any space. Shielding is
    # off here.
    pairs = merged.separation_check(wide, to_dbu(space_nm), False, db.Metrics.Projection, None,
                                    to_dbu(run_nm) + 1, None, False)
    if pairs.is_empty():
        return [], None

    # one marker a place
    least = min(pair.distance() for pair in pairs.each()) * dbu_nm
    markers = pairs.polygons().merged()
    return [polygon.bbox().center() for polygon in markers.each()], least


def check(name: str, gds: str, kit, values: dict) -> list[str]:
    import klayout.db as db

    # the cell
    if not os.path.isfile(gds):
        return [f"no file {gds}"]
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as err:
        return [f"GDS {gds}: {str(err).splitlines()[0]}"]
    cell = layout.cell(name)
    if cell is None:
        return [f"no cell {name} in {gds}"]
    dbu_nm = layout.dbu * 1000

    # each metal, each wide-line rule
    out = []
    drawn = 0
    for metal, (_, *wide_rules) in kit.wide_space.items():
        layer = kit.layer(metal)
        index = layout.find_layer(layer.layer, layer.datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        drawn += not region.is_empty()
        for rule, _, _ in wide_rules:
            space_nm, wider_nm, run_nm = values[rule]
            where, least = violations(region, space_nm, wider_nm, run_nm, dbu_nm)
            if where:
                points = ", ".join(f"({point.x * dbu_nm / 1000:g}, {point.y * dbu_nm / 1000:g})"
                                   for point in where[:3])
                more = f" and {len(where) - 3} more" if len(where) > 3 else ""
                out.append(f"{metal}.{rule.split('.')[1]}: {len(where)} spaces under "
                           f"{space_nm / 1000:.3f} um beside a line wider than "
                           f"{wider_nm / 1000:g} um over more than {run_nm / 1000:g} um, the "
                           f"least {least / 1000:.3f} um, at {points}{more}")
    if not drawn:
        out.append("no metal drawn")
    return out


def main(argv: list[str]) -> int:
    from .. import kit as kits
    if len(argv) == 3 and argv[0] == "--cell":
        targets = [(argv[1], argv[2], kits.get("ihp-sg13g2"))]
    elif len(argv) == 1:
        from .. import catalog
        targets = [(name, os.path.join(argv[0], name + ".gds"), cell.kit)
                   for name, cell in catalog.cells().items()]
    else:
        print("usage: python3 -m sugiweave.checks.wide_space GDS_DIR", file=sys.stderr)
        return 2
    failed = 0
    values = {}
    for name, gds, kit in targets:
        try:
            if kit.name not in values:
                values[kit.name] = rule_values(kit)
            reasons = check(name, gds, kit, values[kit.name])
        except ValueError as err:
            reasons = [str(err)]
        print(f"FAIL {name}: {'; '.join(reasons)}" if reasons else f"PASS {name}")
        failed += bool(reasons)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
