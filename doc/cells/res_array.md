# Resistor array

The resistor array (`ResArray` in sugiweave/cells/res_array.py) holds straight rppd or rsil
units, `series` of them in each string and `parallel` strings, in one row. A dummy unit stands
at each end of the row, and a ptap guard ring (port b) surrounds it all.

![res_rppd_50k_w0p5_s8_p1](img/res_rppd_50k_w0p5_s8_p1.png)

The pictures on these pages are written by `make preview CELL=name`. The boundary, the edge
margins and the LEF abstract are described in [abstract.md](abstract.md).

## Value

The cell states the value that the kit's ngspice model gives (`value_ohm`):

    R = series / parallel x (rsh l / (w + 2 dw) + 2 rz / w)

The model counts the width bias dw twice, so this value is lower than the R the PCell prints.
Given the value asked for, the cell finds the unit length l on the 5 nm grid. A value that
the grid or the kit's minimum length cannot reach within 1 % raises.

Units are straight (b = 0), so the PCells' broken cases (an even b with ps >= 0.4 um,
overlapping segments) cannot arise. The netlist writes b=0, which is the model's default
('bar 0', CntB.h1). LVS does not compare resistor bodies, so the bench benches/prims/res.sp
is what holds R.

## Layout

- Units stand at a pitch of w + 0.4 um (2 x Sal.c), so each unit's SalBlock touches the next.
- One EXTBlock and one pSD cover the whole row. The units' own boxes would leave notches
  between them under EXTB.b and pSD.b (0.31 um).
- A string is a serpentine of Metal1 straps between the units' heads, top and bottom in turn.
- Every string starts at a bottom head. A 1 um Metal1 bus below the row joins the starts
  (port a).
- With an odd `series`, every string ends at a top head and a Metal1 bus above the row joins
  the ends (port r). With an even `series`, the strings end at bottom heads, which Metal2
  stubs and Via1 take to a Metal2 bus below the a bus. That bus runs over the ring's bottom
  side.
- A dummy unit's heads and body lie under one Metal1 plate tied to the ring.
- The ring is drawn like every other ring ([guard_ring.md](guard_ring.md)). Around a resistor
  row its ring's pSD keeps EXTB.c (0.31 um) from the row's EXTBlock and pSD.b (0.31 um) from
  the row's pSD, and one of the two binds each side.

In the LEF, Metal1 to Metal4 are blocked over the resistor bodies, even above a pin.

## Parameters

| field | unit | default | meaning |
|---|---|---|---|
| kind | | rppd | rppd or rsil |
| value | ohm | 50k | the value asked for (`value_ohm` is what the cell states) |
| w | um | 0.5 | unit width, at least the kit's minimum for the kind |
| series | | 1 | units in each string |
| parallel | | 1 | strings |
| ring_width | um | 0.36 | guard ring width, at least 0.30 um |
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `res_{kind}_{value}_w{w}_s{series}_p{parallel}`, the value in ohm or with
`k`. Its netlist has one line a unit (XR1 onwards) between the nodes a, n{string}_{unit} and
r, with the body on b.

## Ports

| port | pin layer | connects to | DC current |
|---|---|---|---|
| a | Metal1, feed pin | the first unit of every string | yes, fed at the bus centre |
| r | Metal1 (odd series) or Metal2 (even series), feed pin | the last unit of every string | yes, fed at the bus centre |
| b | Metal1, the ring's strap | the substrate and every resistor's body terminal | no |

## Feed pins

The a and r buses carry the array's DC current. Each has a LEF pin only on a 2 um segment at
the bus centre, drawn as a MetalN.pin shape in the cell (`FEED_NM` in sugiweave/cell.py), and
the rest of the bus is LEF OBS. Fed there, each half of the bus carries half the current, so
the bus holds twice the current of an end-fed one. The kit's technology LEF (sg13g2_tech.lef,
DCCURRENTDENSITY) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a cut on
Via1 to Via4.

| cell | bus | layer | height (um) | largest DC current, centre-fed (mA) | end-fed (mA) | cuts needed |
|---|---|---|---|---|---|---|
| res_rppd_50k_w0p5_s8_p1 | a | Metal1 | 1.0 | 2.0 | 1.0 | 5 Via1 |
| res_rppd_50k_w0p5_s8_p1 | r | Metal2 | 1.0 | 4.0 | 2.0 | 10 Via2 |
| res_rppd_200_w2_s1_p4 | a, r | Metal1 | 1.0 | 2.0 | 1.0 | 5 Via1 |
| res_rsil_25_w2_s1_p2 | a, r | Metal1 | 1.0 | 2.0 | 1.0 | 5 Via1 |

The largest current is 2 x height x the metal's limit. A connection from above needs at
least ceil(I / 0.4 mA) cuts of the via just above the bus on the feed pin. `Canvas.cuts`
places 10 on each of these 2 um by 1 um pins. These figures are hand calculations from the LEF
pin heights of commit f46d3c3.

The LNA's loads R5 and R6 are arrays of this kind with Metal1 buses, and each carries M1's
current less M3's. At the ff_cold point of [reports/lna.md](../../reports/lna.md) that is
3.753 - 1.454 = 2.30 mA, over the 2.0 mA that a centre-fed 1 um Metal1 bus allows.

## Catalog cells

| cell | use |
|---|---|
| res_rppd_50k_w0p5_s8_p1 | a gate-bias resistor, 50 kohm, eight units in series |
| res_rppd_200_w2_s1_p4 | a load like R5/R6, four 2 um units in parallel (8 um for the load current) |
| res_rsil_25_w2_s1_p2 | a low-value rsil array, where the wiring resistance weighs most |
