from __future__ import annotations

import os
import re
import sys

# signoff's own lef check passes a LEF larger than its layout, so SIZE is held here to the
# top cell's box in both directions.
TOLERANCE_NM = 5     # one grid step must fail


def lef_size_nm(text: str, name: str) -> tuple[int, int]:
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise ValueError(f"no MACRO {name}")

    # exactly one SIZE line
    lines = [line for line in macro.group(1).splitlines() if re.match(r"\s*SIZE\b", line)]
    if not lines:
        raise ValueError("no SIZE line")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} SIZE lines")
    size = re.fullmatch(r"\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*", lines[0])
    if not size:
        raise ValueError(f"cannot read {lines[0].strip()!r}")
    return round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)


def gds_box_nm(path: str, name: str) -> tuple[int, int]:
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"no cell {name} in {path}")
    box = cell.dbbox()
    return round(box.width() * 1000), round(box.height() * 1000)


def check(name: str, gds: str, lef: str) -> list[str]:
    for path in (gds, lef):
        if not os.path.isfile(path):
            return [f"no file {path}"]

    # both sizes
    try:
        with open(lef) as lef_file:
            size = lef_size_nm(lef_file.read(), name)
    except (ValueError, UnicodeDecodeError) as err:
        return [f"LEF {lef}: {err}"]
    try:
        box = gds_box_nm(gds, name)
    except Exception as err:
        return [f"GDS {gds}: {str(err).splitlines()[0]}"]

    # each axis
    out = []
    for axis, lef_nm, box_nm in (("width", size[0], box[0]), ("height", size[1], box[1])):
        if abs(lef_nm - box_nm) >= TOLERANCE_NM:
            lengths = f"{lef_nm / 1000:.3f} um against the GDS box {box_nm / 1000:.3f} um"
            if box_nm > 0:
                # The ratio shows a unit error (1000 for nm written as um) at any cell size.
                out.append(f"SIZE {axis} is {lef_nm / box_nm:.6g} times the GDS box ({lengths})")
            else:
                out.append(f"SIZE {axis} {lengths}")
    return out


def main(argv: list[str]) -> int:
    if len(argv) == 4 and argv[0] == "--cell":
        targets = [(argv[1], argv[2], argv[3])]
    elif len(argv) == 2:
        from .. import catalog
        targets = [(name, os.path.join(argv[0], name + ".gds"),
                    os.path.join(argv[1], name + ".lef"))
                   for name in catalog.cells()]
    else:
        print("usage: python3 -m sugiweave.checks.lef_size GDS_DIR LEF_DIR", file=sys.stderr)
        return 2
    failed = 0
    for name, gds, lef in targets:
        reasons = check(name, gds, lef)
        print(f"FAIL {name}: {'; '.join(reasons)}" if reasons else f"PASS {name}")
        failed += bool(reasons)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
