# Matched pair

The pair cell (`Pair` in sugiweave/cells/pair.py) holds two matched transistors, side A and
side B, in one row of equal units with a dummy at each end and a guard ring around them. Each
side has `units` units of `fingers` fingers. The units stand in common-centroid order:
ABBABAAB repeated when the units a side are a multiple of 4, ABBA repeated otherwise. With
ABBABAAB the two sides share their centroid and their second moment, and each side holds one
row end, so the end strips next to the dummies load A and B alike. With ABBA, side A holds
both ends.

![pair_p_w7p5_l0p13_f4_u4_sep](img/pair_p_w7p5_l0p13_f4_u4_sep.png)

The pictures on these pages are written by `make preview CELL=name`. The boundary, the edge
margins and the LEF abstract are described in [abstract.md](abstract.md).

## Layout

The row is drawn by sugiweave/cells/row.py, which the mirror shares.

- Each unit is one SG13_dev PCell. An even finger count puts sources at both ends of a unit
  (S D ... S). Units stand 0.3 um apart, Activ to Activ. LVS takes source and drain as one,
  so the structure check fails a unit whose end strips are not on its source net. With the
  ends on the drain, a four-finger unit has three drain strips instead of two.
- A one-finger dummy at each row end has its gate, source and drain under one Metal1 plate
  tied to the ring. The dummy is off, and LVS drops it as a shorted device.
- Every source and drain strip carries a Via1 column and a Metal2 strip. The Metal3 buses
  run along the row over the devices. A drain strip and a shared source's strip take Via2
  only to its own net's bus.
- The in-row buses are, from the bottom, sa, da, db, sb (separate sources) or da, s, db
  (shared source). The order is mirror-symmetric about the row's centre line, so a unit of A
  and a unit of B see the same strip resistance to their buses and the same wiring
  capacitance.
- With separate sources, sa and sb stand at the edges of the stack and are drawn on Metal2
  as well as Metal3, joined by a Via2 array along their length. Each source strip's Metal2
  runs into its own bus without a Via2, and every other strip's Metal2 stops 0.24 um short of
  it (Mn.e). Under the other side's source bus a strip's contacts reach its Via1 through its
  Metal1 alone, which is drawn 0.29 um wide for that current.
- The gate buses run over the ring's sides, ga over the top and gb over the bottom. Each
  unit's gate strap reaches its gate bus through a Metal2 stub. The two gate nets see mirror
  images of each other's surroundings and cost no height of their own. In the LNA, ga lies
  next to sb, which drives it through the cross-coupled capacitor.
- The ring is a ptap ring for nmos and an ntap ring for pmos ([guard_ring.md](guard_ring.md)).

## Bus sizing

A pair is drawn for a declared DC current, the drain current of one side at the highest
corner (`current`). The buses share the strip's span over the Activ, w - 0.5 um, with
0.24 um between them. Each bus takes the largest of the following, and the source buses
share what is left, because series resistance there degenerates the devices (and in the
LNA adds to the input):

- one Via2 with its end enclosure (0.29 um)
- the Metal3 width for the current beside its centre feed, at 2 mA/um
- a Via2 column for its strongest strip at 0.4 mA a cut (not on a Metal2 source bus)
- a feed pin of 2 um that holds ceil(I / 0.4 mA) Via3 for the bus's whole current

An end strip serves one finger and an inner strip two, and a side's current divides evenly
over its fingers. The current beside the feed is the larger half of the row's strips of that
net, which is half a side's current in the common-centroid orders. The limits are the
technology LEF's DCCURRENTDENSITY (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, carried in
sugiweave/kit/ihp_sg13g2.py). The cell raises at construction when the finger is too short
for the buses, when a strip's Via1 column is short of its current, and when a strip's Metal1
would carry more than 1 mA/um past the end of its Metal2. Without a current the cell writes its netlist but cannot be drawn.

For the LNA's input pair at 3.755 mA a side (ff_cold), the drains take 0.94 um each and the
sources 2.2 um each. `python3 -m sugiweave.checks.structure --buses build/gds` prints the
figures of every catalog pair and mirror as read from the GDS (reports/prims.md).

## Parameters

| field | unit | default | meaning |
|---|---|---|---|
| kind | | pmos | pmos or nmos |
| w | um | 7.5 | width of one finger, snapped to the kit's finger grid |
| l | um | 0.13 | gate length |
| fingers | | 4 | fingers a unit, even |
| units | | 4 | units a side, even |
| shared_source | | False | one source bus s for both sides |
| ring_width | um | 0.36 | guard ring width, at least 0.30 um |
| current | A | none | DC drain current of one side at the highest corner; the buses are sized from it |
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `pair_{p|n}_w{w}_l{l}_f{fingers}_u{units}_{sep|sh}`, with lengths in um
and `p` for the point. The current is not in the name, because it changes the wiring and not
the netlist, so one layout holds one current for each name, and drawing a second raises. Its netlist has one device line a unit (XA1 to XAn, XB1 to XBn), each
of width w x fingers with ng = fingers.

## Ports

| port | pin layer | connects to | DC current |
|---|---|---|---|
| da | Metal3, feed pin | drains of side A | yes, fed at the bus centre |
| db | Metal3, feed pin | drains of side B | yes, fed at the bus centre |
| ga | Metal3, the whole gate bus over the ring's top side | gates of side A | no |
| gb | Metal3, the whole gate bus over the ring's bottom side | gates of side B | no |
| sa | Metal3, feed pin | sources of side A (separate sources) | yes, fed at the bus centre |
| sb | Metal3, feed pin | sources of side B (separate sources) | yes, fed at the bus centre |
| s | Metal3, feed pin | sources of both sides (shared source) | yes, fed at the bus centre |
| b | Metal1, the ring's strap | body, the substrate (nmos) or the NWell (pmos) | no |

## Feed pins

Each in-row bus carries the DC current of its side. Its LEF pin is only a 2 um segment at the
bus centre, drawn as a Metal3.pin shape in the cell (`FEED_NM` in sugiweave/cell.py), and the
rest of the bus is LEF OBS. Fed there, each half of the bus carries about half the current.
The structure check holds every catalog pair and mirror to its declared current. It reads the
Via1 and Via2 cuts of each strip, the Metal1 a strip carries past its last Via1, each bus's
Metal3 width beside its feed pin and the Via3 cuts the pin holds. A Metal2 source bus is held
by its Metal3 width alone, and the Via2 array that joins its two layers must carry the whole
net.

## Catalog cells

| cell | use |
|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | the LNA's input pair M1/M2, 120 um a side at L = 0.13 um |
| pair_n_w5p5_l0p13_f4_u4_sh | the LNA's pair M3/M4, 88 um a side at L = 0.13 um, one source |
| pair_n_w2_l0p13_f2_u4_sh | a small nmos pair with a shared source |
