from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..cell import Cell
from ..units import Capacitance, Length, count
from ..canvas import Box

STRAP_NM = 2000         # matched straps (TM1.a 1.64)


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

        # unit side, area and perimeter
        c_unit = value.si / units
        area_f, perimeter_f = mim.carea_f_um2, 4 * mim.cperim_f_um
        root = math.sqrt(perimeter_f * perimeter_f + 4 * area_f * c_unit)
        side_um = (-perimeter_f + root) / (2 * area_f)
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

    @property
    def pattern(self) -> str:
        """Order of a matched array's units, left to right."""
        return "ABBA" * (self.units // 2) if self.matched else ""

    def plate_nets(self) -> dict:
        """(top, bottom) plate nets of each matched capacitor."""
        return {"A": ("ta", "ba"), "B": ("tb", "bb")}

    def name(self) -> str:
        femto = self.value.si * 1e15
        text = f"{femto / 1000:g}p" if femto >= 1000 else f"{femto:g}f"
        kind = "x2" if self.matched else f"_r{self.rows}"
        return f"mim_{text.replace('.', 'p')}_u{self.units}{kind}"

    def ports(self):
        return ("ta", "ba", "tb", "bb") if self.matched else ("top", "bot")

    def body(self):
        # top plate first
        model = self.kit.mim.model
        size = f"w={self.side} l={self.side} m=1"
        if not self.matched:
            return [f"XC{i + 1} top bot {model} {size}" for i in range(self.units)]
        return [f"XC{letter.upper()}{i + 1} t{letter} b{letter} {model} {size}"
                for letter in ("a", "b") for i in range(self.units)]

    def draw_shapes(self, canvas):
        kit = self.kit
        mim = kit.mim
        db = canvas.db
        side_text = self.side.pcell()
        pcell = canvas.layout.create_cell(mim.pcell, kit.pcell_library,
                                          {"w": side_text, "l": side_text})
        if pcell is None:
            raise ValueError(f"kit {kit.name}: PCell {mim.pcell} not found (is KLAYOUT_PATH "
                             f"set?)")
        plate = db.Region(pcell.begin_shapes_rec(canvas.index("M5"))).bbox()
        top = db.Region(pcell.begin_shapes_rec(canvas.index("TM1"))).bbox()
        if plate.empty() or top.empty():
            raise ValueError(f"{mim.pcell}: no Metal5 or TopMetal1 plate drawn")
        side = self.side.nm

        if not self.matched:
            # The PCell draws the Metal5 bottom plate 0.6 um beyond the MIM (MIM.c), so at
            # this pitch the bottom plates touch.
            pitch = plate.width()
            cols = self.units // self.rows
            for row in range(self.rows):
                for col in range(cols):
                    canvas.cell.insert(db.CellInstArray(pcell.cell_index(),
                                                        db.Trans(col * pitch, row * pitch)))

            # one TopMetal1 plate
            top_plate = canvas.rect("TM1", Box(top.left, top.bottom,
                                               top.right + (cols - 1) * pitch,
                                               top.top + (self.rows - 1) * pitch))
            canvas.label("TM1", top_plate.cx, top_plate.cy, "top")
            canvas.label("M5", plate.left + 300, plate.bottom + 300, "bot")
        else:
            # two matched capacitors
            # Plates of A and B face each other over their whole height, so they keep the
            # wide-line space. Plates of one capacitor side by side are joined in Metal5 and
            # keep only the TopMetal1 space.
            tm1_space = kit.rule("TM1.b")
            plate_space = kit.space_nm("M5", plate.width(), plate.height())
            strap_space = kit.space_nm("M5", plate.width(), plate.width())
            pitch_other = max(plate.width() + plate_space, top.width() + tm1_space)
            pitch_same = max(plate.width(), top.width() + tm1_space)
            pitch_other, pitch_same = (-(-pitch // kit.grid_nm) * kit.grid_nm
                                       for pitch in (pitch_other, pitch_same))
            letters = self.pattern
            xs = [0]
            for before, after in zip(letters, letters[1:]):
                xs.append(xs[-1] + (pitch_same if before == after else pitch_other))
            clear = max(tm1_space + (top.top - side), strap_space + (plate.top - side))
            ya = side + clear                      # A straps above
            yb = -clear                            # B straps below
            x_end = xs[-1]
            straps = {
                "A": (Box(top.left, ya, top.right + x_end, ya + STRAP_NM),
                      Box(plate.left, ya, plate.right + x_end, ya + STRAP_NM)),
                "B": (Box(top.left, yb - STRAP_NM, top.right + x_end, yb),
                      Box(plate.left, yb - STRAP_NM, plate.right + x_end, yb)),
            }

            # A plates up, B down
            for i, (letter, x) in enumerate(zip(letters, xs)):
                canvas.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, 0)))
                unit_top, unit_plate = top.moved(x, 0), plate.moved(x, 0)
                if letter == "A":
                    canvas.rect("TM1", Box(unit_top.left, unit_top.top - 10, unit_top.right, ya))
                    canvas.rect("M5", Box(unit_plate.left, unit_plate.top - 10, unit_plate.right,
                                          ya))
                else:
                    canvas.rect("TM1", Box(unit_top.left, yb, unit_top.right,
                                           unit_top.bottom + 10))
                    canvas.rect("M5", Box(unit_plate.left, yb, unit_plate.right,
                                          unit_plate.bottom + 10))

                # bottom plates of one capacitor joined up to its strap
                if i + 1 < len(letters) and letters[i + 1] == letter:
                    y1, y2 = (unit_plate.bottom, ya) if letter == "A" else (yb, unit_plate.top)
                    next_plate = plate.moved(xs[i + 1], 0)
                    canvas.rect("M5", Box(unit_plate.right - 10, y1, next_plate.left + 10, y2))

            # straps and labels
            for letter, (top_strap, bottom_strap) in straps.items():
                top_net, bottom_net = self.plate_nets()[letter]
                canvas.rect("TM1", top_strap)
                canvas.rect("M5", bottom_strap)
                canvas.label("TM1", top_strap.cx, top_strap.cy, top_net)
                # the bottom label beside the top strap's end, where only Metal5 lies
                canvas.label("M5", bottom_strap.x1 + 150, bottom_strap.cy, bottom_net)
