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
from the bottom, iin, s and iout.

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
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `mirror_{p|n}_w{w}_l{l}_f{fingers}_r{ref_units}x{ratio}`. Its netlist has
one device line a unit, XR1 onwards for the reference and XO1 onwards for the output. With
three in-row buses, the finger width must be at least 1.97 um.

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
bus is LEF OBS. Fed there, each half of the bus carries half the current, so the bus holds
twice the current of an end-fed one. The kit's technology LEF (sg13g2_tech.lef,
DCCURRENTDENSITY) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a cut on
Via1 to Via4.

| cell | bus height (um) | largest DC current, centre-fed (mA) | end-fed (mA) | Via3 cuts needed |
|---|---|---|---|---|
| mirror_p_w3p75_l0p13_f2_r2x2 | 0.880 | 3.52 | 1.76 | 9 |
| mirror_n_w5_l0p13_f2_r1x4 | 1.300 | 5.20 | 2.60 | 13 |
| mirror_n_w5_l2_f2_r1x4 | 1.300 | 5.20 | 2.60 | 13 |
| mirror_p_w5_l1_f2_r1x4 | 1.300 | 5.20 | 2.60 | 13 |

The largest current is 2 x height x 2 mA/um on Metal3. A connection from above needs at least
ceil(I / 0.4 mA) Via3 cuts on the feed pin. `Canvas.cuts` places 10 on the 0.88 um pin and
15 on the 1.3 um pins, enough for these currents. These figures are hand calculations from
the LEF pin heights of commit f46d3c3. Note that s carries the sum of the reference and
output currents.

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
