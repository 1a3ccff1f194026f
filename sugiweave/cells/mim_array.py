"""MIM capacitor array: square cap_cmim units (MIM between Metal5 and TopMetal1).

The cell states its value C from the kit's nominal formula (MimKind.unit_f: area and
perimeter terms of the model) and finds the unit side on the 5 nm grid for the value asked;
a value that the grid, the kit's minimum width (MIM.a) or the largest device (MIM.g) cannot
reach within 1 % raises. The netlist writes the top plate first.

One capacitor (matched=False): `units` units in `rows` rows; the units' Metal5 bottom plates
touch (the PCell draws them 0.6 um beyond the MIM, MIM.c) and one TopMetal1 plate covers all
tops. Ports top, bot.

Two matched capacitors (matched=True): `units` units each, in one row in the pattern ABBA
(repeated), every unit with its own plates; A's plates run up to a TopMetal1 and a Metal5
strap above the row, B's down to straps below, so no wire crosses another. Ports ta, ba, tb,
bb; the stated value is each capacitor's.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..cell import Cell
from ..units import Capacitance, Length, count
from .route import Box, Canvas

STRAP_NM = 2000         # TopMetal1 and Metal5 straps of the matched option (TM1.a 1.64)


@dataclass(frozen=True)
class MimArray(Cell):
    value: Capacitance = field(default="1.2p")
    units: int = 4
    rows: int = 2
    matched: bool = False

    def __post_init__(self):
        kit = self.kit
        mim = kit.mim
        if mim is None:
            raise ValueError(f"kit {kit.name}: no MIM capacitor")
        units = count(self.units, "units", 1)
        rows = count(self.rows, "rows", 1)
        if not isinstance(self.matched, bool):
            raise ValueError(f"matched: {self.matched!r} is not True or False")
        if self.matched and (units % 2 or rows != 1):
            raise ValueError(f"units: the ABBA pattern of matched capacitors needs an even "
                             f"count in one row, got {units} in {rows}")
        if not self.matched and units % rows:
            raise ValueError(f"rows: {units} units do not fill {rows} rows")
        value = Capacitance.parse(self.value, "value")
        if value.si <= 0:
            raise ValueError(f"value: {value} is not positive")
        c_unit = value.si / units
        a, p = mim.carea_f_um2, 4 * mim.cperim_f_um
        side_um = (-p + math.sqrt(p * p + 4 * a * c_unit)) / (2 * a)
        side = int(round(side_um * 1000 / kit.grid_nm)) * kit.grid_nm
        if side < mim.w_min_nm:
            raise ValueError(f"value: {value} in {units} units needs a side of {Length(side)}, "
                             f"under the kit's minimum {Length(mim.w_min_nm)} (MIM.a)")
        if (side / 1000) ** 2 > mim.area_max_um2:
            raise ValueError(f"value: {value} in {units} units needs {(side / 1000) ** 2:.0f} "
                             f"um2 a unit, over the kit's {mim.area_max_um2:.0f} (MIM.g)")
        got = mim.unit_f(side, side) * units
        if abs(got - value.si) > 0.01 * value.si:
            raise ValueError(f"value: {value} is not reached within 1 % on the grid")
        object.__setattr__(self, "value", value)
        object.__setattr__(self, "_side_nm", side)

    @property
    def side(self) -> Length:
        return Length(self._side_nm)

    @property
    def value_f(self) -> float:
        """The value the cell states, per capacitor."""
        return self.kit.mim.unit_f(self.side.nm, self.side.nm) * self.units

    def name(self) -> str:
        f = self.value.si * 1e15
        text = f"{f / 1000:g}p" if f >= 1000 else f"{f:g}f"
        kind = "x2" if self.matched else f"_r{self.rows}"
        return f"mim_{text.replace('.', 'p')}_u{self.units}{kind}"

    def ports(self):
        return ("ta", "ba", "tb", "bb") if self.matched else ("top", "bot")

    def body(self):
        model = self.kit.mim.model
        size = f"w={self.side} l={self.side} m=1"
        if not self.matched:
            return [f"XC{i + 1} top bot {model} {size}" for i in range(self.units)]
        return [f"XC{s.upper()}{i + 1} t{s} b{s} {model} {size}"
                for s in ("a", "b") for i in range(self.units)]

    def draw_shapes(self, cv):
        k = self.kit
        mim = k.mim
        db = cv.db
        s = self.side.pcell()
        pcell = cv.layout.create_cell(mim.pcell, k.pcell_library, {"w": s, "l": s})
        if pcell is None:
            raise ValueError(f"kit {k.name}: PCell {mim.pcell} not found (is KLAYOUT_PATH set?)")
        plate = db.Region(pcell.begin_shapes_rec(cv.index("M5"))).bbox()
        top = db.Region(pcell.begin_shapes_rec(cv.index("TM1"))).bbox()
        if plate.empty() or top.empty():
            raise ValueError(f"{mim.pcell}: no Metal5 or TopMetal1 plate drawn")
        side = self.side.nm
        if not self.matched:
            pitch = plate.width()                   # bottom plates touch
            cols = self.units // self.rows
            for r in range(self.rows):
                for c in range(cols):
                    cv.cell.insert(db.CellInstArray(pcell.cell_index(),
                                                 db.Trans(c * pitch, r * pitch)))
            tm1 = cv.rect("TM1", Box(top.left, top.bottom, top.right + (cols - 1) * pitch,
                                     top.top + (self.rows - 1) * pitch))
            cv.label("TM1", tm1.cx, tm1.cy, "top")
            cv.label("M5", plate.left + 300, plate.bottom + 300, "bot")
        else:
            gap_tm1 = k.rule("TM1.b")
            pitch = max(plate.width() + k.rule("Mn.b"), top.width() + gap_tm1)
            pitch = -(-pitch // k.grid_nm) * k.grid_nm
            letters = "ABBA" * (self.units // 2)
            clear = max(gap_tm1 + (top.top - side), k.rule("Mn.b") + (plate.top - side))
            ya = side + clear                      # A's straps start above the row
            yb = -clear                            # B's straps end below it
            x_end = (len(letters) - 1) * pitch
            straps = {
                "A": (Box(top.left, ya, top.right + x_end, ya + STRAP_NM),
                      Box(plate.left, ya, plate.right + x_end, ya + STRAP_NM)),
                "B": (Box(top.left, yb - STRAP_NM, top.right + x_end, yb),
                      Box(plate.left, yb - STRAP_NM, plate.right + x_end, yb)),
            }
            for i, letter in enumerate(letters):
                x = i * pitch
                cv.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, 0)))
                t, b = top.moved(x, 0), plate.moved(x, 0)
                if letter == "A":
                    cv.rect("TM1", Box(t.left, t.top - 10, t.right, ya))
                    cv.rect("M5", Box(b.left, b.top - 10, b.right, ya))
                else:
                    cv.rect("TM1", Box(t.left, yb, t.right, t.bottom + 10))
                    cv.rect("M5", Box(b.left, yb, b.right, b.bottom + 10))
            for letter, (t_strap, b_strap) in straps.items():
                cv.rect("TM1", t_strap)
                cv.rect("M5", b_strap)
                low = letter.lower()
                cv.label("TM1", t_strap.cx, t_strap.cy, f"t{low}")
                # the bottom label beside the top strap's end, where only Metal5 lies
                cv.label("M5", b_strap.x1 + 150, b_strap.cy, f"b{low}")
