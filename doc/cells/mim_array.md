# MIM capacitor array

The MIM array (`MimArray` in sugiweave/cells/mim_array.py) is built from square cap_cmim
units, each a MIM between a Metal5 bottom plate and a TopMetal1 top plate. It draws either one
capacitor or two matched ones.

![mim_600f_u2x2](img/mim_600f_u2x2.png)

The pictures on these pages are written by `make preview CELL=name`. The boundary, the edge
margins and the LEF abstract are described in [abstract.md](abstract.md).

## Value

The cell states its value from the kit's nominal formula (`MimKind.unit_f`, an area term and
a perimeter term) and finds the unit side on the 5 nm grid for the value asked for. A value
that the grid, the kit's minimum width (MIM.a) or the largest device (MIM.g) cannot reach
within 1 % raises. For two matched capacitors the stated value is each capacitor's. The
netlist writes the top plate first.

## Layout

One capacitor (`matched` False) has `units` units in `rows` rows. The PCell draws the Metal5
bottom plate 0.6 um beyond the MIM (MIM.c), and we place the units at the plate's width, so
the bottom plates touch. One TopMetal1 plate covers every top.

Two matched capacitors (`matched` True) have `units` units each in one row, in the pattern
ABBA repeated. Every unit keeps its own MIM and TopMetal1 plate. A's plates run up to a
TopMetal1 strap and a Metal5 strap above the row, B's run down to straps below it, so no wire
crosses another. The straps are 2 um wide, over the 1.64 um that TM1.a asks.

The Metal5 bottom plates are wide lines. Where an A unit stands beside a B unit, and between
each plate and the other capacitor's strap, Metal5 keeps at least the space that `Kit.space_nm` gives
for the plate's width and run. That is Mn.f (0.6 um) once the plate is wider than 10 um, as
in mim_600f_u2x2, and Mn.e (0.24 um) below that. Two units of one capacitor side by side
stand at the TopMetal1 space (TM1.b), and Metal5 fills the gap between their bottom plates
up to their strap. In mim_600f_u2x2 this gives pitches of 15.89, 15.5 and 15.89 um. The
kit's DRC deck passes two wide lines facing each other at any space, so the wide-line space
check (`make check-wide-space`) holds these rules. Extraction carries no gradient, so
an array drawn AABB matches as well as ABBA after extraction. The structure check (`make
check-structure`) reads each unit's capacitor from its TopMetal1 and Metal5 nets and fails
the array when the units stand out of the declared order or the two capacitors' MIM
centroids lie more than 5 nm apart in x or y.

The MIM plates, grown by MIM.c, block Metal1 to Metal4 in the LEF. TopMetal2 stays free for
routing.

## Parameters

| field | unit | default | meaning |
|---|---|---|---|
| value | F | 1.2p | capacitance, of each capacitor when matched |
| units | | 4 | units, of each capacitor when matched |
| rows | | 2 | rows of one capacitor (1 when matched) |
| matched | | False | two matched capacitors in ABBA |
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `mim_{value}_u{units}_r{rows}` for one capacitor and
`mim_{value}_u{units}x2` for a matched pair, the value in f or p with `p` for the point.
Matched capacitors need an even unit count in one row.

## Ports

| port | pin layer | connects to | DC current |
|---|---|---|---|
| top | TopMetal1, the plate over every unit | top plates (one capacitor) | no |
| bot | Metal5, the bottom plates | bottom plates (one capacitor) | no |
| ta | TopMetal1, the strap above the row | top plates of A | no |
| ba | Metal5, the strap above the row | bottom plates of A | no |
| tb | TopMetal1, the strap below the row | top plates of B | no |
| bb | Metal5, the strap below the row | bottom plates of B | no |

The bottom labels of the matched pair sit beside the end of the top strap, where only Metal5
lies. The capacitors carry no DC current, so they have no feed pins.

## Catalog cells

| cell | use |
|---|---|
| mim_1p2p_u4_r2 | an LNA gate coupling capacitor, 1.2 pF, sized for R C^2 >= 7e-20 ohm F^2 with 50 kohm |
| mim_600f_u2x2 | two matched 0.6 pF capacitors in ABBA, for a cross-coupled pair such as C3/C4 |
