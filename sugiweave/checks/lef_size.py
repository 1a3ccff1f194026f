"""LEF SIZE against the GDS box (design review O4): signoff's lef check accepts a LEF larger
than its layout, so this check holds SIZE to the top cell's box in both directions, to less
than one 5 nm grid step, for every cell of the catalog.

    python3 -m sugiweave.checks.lef_size GDS_DIR LEF_DIR       every catalog cell
    python3 -m sugiweave.checks.lef_size --cell NAME GDS LEF   one cell
One line per cell: 'PASS NAME' or 'FAIL NAME: reason'. Any unreadable input fails.
"""
from __future__ import annotations

import os
import re
import sys

TOLERANCE_NM = 5     # one grid step (Layout Rules 3.1) must already fail: |diff| < 5 nm


def lef_size_nm(text: str, name: str) -> tuple[int, int]:
    """SIZE of MACRO name in nm; raises ValueError for a missing or garbled line."""
    m = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise ValueError(f"no MACRO {name}")
    lines = [ln for ln in m.group(1).splitlines() if re.match(r"\s*SIZE\b", ln)]
    if not lines:
        raise ValueError("no SIZE line")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} SIZE lines")
    s = re.fullmatch(r"\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*", lines[0])
    if not s:
        raise ValueError(f"cannot read {lines[0].strip()!r}")
    return round(float(s.group(1)) * 1000), round(float(s.group(2)) * 1000)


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
    try:
        with open(lef) as f:
            size = lef_size_nm(f.read(), name)
    except (ValueError, UnicodeDecodeError) as err:
        return [f"LEF {lef}: {err}"]
    try:
        box = gds_box_nm(gds, name)
    except Exception as err:
        return [f"GDS {gds}: {str(err).splitlines()[0]}"]
    out = []
    for axis, s, b in (("width", size[0], box[0]), ("height", size[1], box[1])):
        if abs(s - b) >= TOLERANCE_NM:
            lengths = f"{s / 1000:.3f} um against the GDS box {b / 1000:.3f} um"
            if b > 0:
                # the ratio shows a unit error (1000 for nm written as um) at any cell size
                out.append(f"SIZE {axis} is {s / b:.6g} times the GDS box ({lengths})")
            else:
                out.append(f"SIZE {axis} {lengths}")
    return out


def main(argv: list[str]) -> int:
    if len(argv) == 4 and argv[0] == "--cell":
        targets = [(argv[1], argv[2], argv[3])]
    elif len(argv) == 2:
        from .. import catalog
        targets = [(n, os.path.join(argv[0], n + ".gds"), os.path.join(argv[1], n + ".lef"))
                   for n in catalog.cells()]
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
