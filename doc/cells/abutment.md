# Abutment cells

An abutment cell (`Abutment` in sugiweave/cells/abutment.py) places five cells with their
boundaries touching, in a pinwheel. The centre cell c stands at the origin, and each of the
other four touches one of its sides.

| side | placed at | aligned with the centre on |
|---|---|---|
| e | east | bottom edge |
| n | north | right edge |
| w | west | top edge |
| s | south | left edge |

No two neighbours overlap. We use these cells to hold the edge margins to account in drc and
lvs. [abstract.md](abstract.md) describes them together with the five catalog cells and
their faults.

![abut_pairs](img/abut_pairs.png)

The pictures on these pages are written by `make preview CELL=name`.

## Netlist and labels

The netlist holds one instance a side (XC, XE, XN, XW, XS). A child's port becomes the net
`{side}_{port}` (for example c_da), except for the ports that the child ties to the
substrate (its `substrate_ports`, the b of an nmos cell, a resistor array or a ptap ring).
The substrate joins those in the layout, so they become one port, sub. The wells of pmos
cells stay apart.

The children's labels are copied into the top cell under their net names, one label a net.
Every port must get a label, or the cell raises. A cell placed twice in one layout is drawn
once, and `Cell.draw` raises when a different cell already holds the name.

## Parameters

| field | unit | default | meaning |
|---|---|---|---|
| tag | | cells | name suffix, a plain identifier |
| c | | none | centre cell |
| e, n, w, s | | none | cells on the east, north, west and south sides |
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `abut_{tag}`.

## Ports

| port | pin layer | connects to | DC current |
|---|---|---|---|
| {side}_{port} | the child's pin layer | that port of the child on that side | as in the child |
| sub | Metal1, the first ring strap labelled | every substrate port of every child | no |

Note that the LEF pins of an abutment cell are whole buses. The LEF writer reads feed
shapes (MetalN.pin) from the top cell only, and the abutment's top cell draws none. The
abutment cells are test layouts and are not meant for placement.
