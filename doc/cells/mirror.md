# Current mirror

The mirror cell (`Mirror` in sugiweave/cells/mirror.py) is a 1:N current mirror in one row
with a dummy at each end and a guard ring. The reference has `ref_units` units and the output
N times as many, all of `fingers` fingers. The row is drawn by the same code as the matched
pair, and [pair.md](pair.md) describes it (dummies, strips, Metal3 buses, gate buses over
the ring).

![mirror_n_w5_l0p13_f2_r1x4](img/mirror_n_w5_l0p13_f2_r1x4.png)

The pictures on these pages are written by `make preview CELL=name`. The boundary, the edge
margins and the LEF abstract are described in [abstract.md](abstract.md).

## Placement

We spread the reference units evenly along the row and place them in mirror pairs about the
row's centre, so the pattern is mirror-symmetric (common centroid) wherever the counts allow
it. That is always the case when `ref_units` is even, and when `ref_units` is odd and N is
even. With an odd `ref_units` and an odd N, no mirror-symmetric placement exists, the
centroids differ by part of a unit pitch and the property `common_centroid` is False.

| ref_units x N | row pattern (R reference, O output) |
|---|---|
| 1 x 4 | OOROO |
| 2 x 2 | OROORO |
| 1 x 8 | OOOOROOOO |

## Wiring

Every gate is on iin. The reference is diode-connected by Metal4 straps at both row ends,
which join its drain bus to the iin gate bus over the ring's top side. The in-row buses are,
from the bottom, iin, s and iout. They are sized as the pair's are ([pair.md](pair.md), bus
sizing) for the declared input current: iin carries it, iout N times it and s the sum. The
drain buses take their need and s takes the rest of the strip, because source resistance
is what moves the ratio.

## Parameters

| field | unit | default | meaning |
|---|---|---|---|
| kind | | nmos | nmos or pmos |
| w | um | 5 | width of one finger, snapped to the kit's finger grid |
| l | um | 0.13 | gate length |
| fingers | | 2 | fingers a unit, even |
| ref_units | | 1 | units of the reference |
| ratio | | 4 | N, output units per reference unit |
| ring_width | um | 0.36 | guard ring width, at least 0.30 um |
| current | A | none | DC input current at the highest corner; the buses are sized from it |
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `mirror_{p|n}_w{w}_l{l}_f{fingers}_r{ref_units}x{ratio}`, without the
current, as the pair is. Its netlist has one device line a unit, XR1 onwards for the
reference and XO1 onwards for the output. With three in-row buses at their least, the finger
width must be at least 1.85 um.

## Ports

| port | pin layer | connects to | DC current |
|---|---|---|---|
| iin | Metal3, feed pin on the drain bus | reference drains and every gate | yes, fed at the bus centre |
| iout | Metal3, feed pin | output drains | yes, fed at the bus centre |
| s | Metal3, feed pin | every source | yes, fed at the bus centre |
| b | Metal1, the ring's strap | body, the substrate (nmos) or the NWell (pmos) | no |

## Feed pins

Each in-row bus carries DC current. Its LEF pin is only a 2 um segment at the bus centre,
drawn as a Metal3.pin shape in the cell (`FEED_NM` in sugiweave/cell.py), and the rest of the
bus is LEF OBS. The structure check holds each bus, its strips' cuts and its feed pin to the
declared current, and reports/prims.md gives every catalog mirror's figures. A strip on the
row's centre line counts in both halves of its bus, so the iin bus of a mirror with one
reference unit is sized for the whole input current beside its feed.

| cell | input current (mA) | source of the current |
|---|---|---|
| mirror_p_w3p75_l0p13_f2_r2x2 | 0.425 | benches/prims/mirror.sp |
| mirror_n_w5_l0p13_f2_r1x4 | 0.133 | benches/prims/mirror.sp |
| mirror_n_w5_l2_f2_r1x4 | 0.10625 | benches/prims/mirror.sp |
| mirror_p_w5_l1_f2_r1x4 | 0.03325 | benches/prims/mirror.sp |

The LNA's bias mirrors take the reference current of the design point's highest corner
(sugiweave/cells/lna.py), 29.3 uA at design/lna.toml's point.

## Catalog cells

| cell | use |
|---|---|
| mirror_p_w3p75_l0p13_f2_r2x2 | 1:2 at M1's current density (3.4 mA in 120 um), 425 uA into the 15 um reference |
| mirror_n_w5_l0p13_f2_r1x4 | 1:4 with 10 um units at 133 uA a unit |
| mirror_n_w5_l2_f2_r1x4 | 1:4 with the units of the LNA's nmos bias mirror (L = 2 um) |
| mirror_p_w5_l1_f2_r1x4 | 1:4 with the units of the LNA's pmos bias mirror (L = 1 um) |

The long-channel mirrors are there for their ratio spread, under 1 % sigma where the 0.13 um
mirrors spread 2 to 5 % ([reports/prims.md](../../reports/prims.md) has the sign-off
figures).
