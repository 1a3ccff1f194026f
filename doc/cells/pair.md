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
- Every source and drain strip carries a Via1 column and a Metal2 strip. The Metal3 buses run
  along the row over the devices, and each takes Via2 only from its own net's strips.
- The in-row buses are, from the bottom, sa, da, db, sb (separate sources) or da, s, db
  (shared source). The order is mirror-symmetric about the row's centre line, so a unit of A
  and a unit of B see the same strip resistance to their buses and the same wiring
  capacitance.
- The gate buses run over the ring's sides, ga over the top and gb over the bottom. Each
  unit's gate strap reaches its gate bus through a Metal2 stub. The two gate nets see mirror
  images of each other's surroundings and cost no height of their own. In the LNA, ga lies
  next to sb, which drives it through the cross-coupled capacitor.
- The ring is a ptap ring for nmos and an ntap ring for pmos ([guard_ring.md](guard_ring.md)).

The in-row buses have equal heights, (w - 0.5 um - (n - 1) x 0.3 um) / n on the 5 nm grid for
n buses and finger width w. A bus needs at least one Via2 with its end enclosure (0.29 um),
so the finger width must be at least 2.56 um with four buses and 1.97 um with three. The
cell raises below that.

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
| kit_name | | ihp-sg13g2 | the PDK |

The cell is named `pair_{p|n}_w{w}_l{l}_f{fingers}_u{units}_{sep|sh}`, with lengths in um
and `p` for the point. Its netlist has one device line a unit (XA1 to XAn, XB1 to XBn), each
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
rest of the bus is LEF OBS. Fed there, each half of the bus carries half the current, so the
bus holds twice the current of an end-fed one. The kit's technology LEF (sg13g2_tech.lef,
DCCURRENTDENSITY) allows 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a cut on
Via1 to Via4.

| cell | bus height (um) | largest DC current, centre-fed (mA) | end-fed (mA) | Via3 cuts needed |
|---|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | 1.525 | 6.10 | 3.05 | 16 |
| pair_n_w2_l0p13_f2_u4_sh | 0.300 | 1.20 | 0.60 | 3 |

The largest current is 2 x height x 2 mA/um on Metal3. A connection from above needs at least
ceil(I / 0.4 mA) Via3 cuts on the feed pin. These figures are hand calculations from the LEF
pin heights of commit f46d3c3. M1's current in the LNA (reports/lna.md) lies between the
end-fed and the centre-fed figure of pair_p.

Note that 16 Via3 fit on pair_p's 2 um by 1.525 um pin only as a 4 by 4 array with the
big-array space (Vn.b1) along the bus. `Canvas.cuts` puts that space across the bus and
places 15 cuts there, which carry 6.0 mA.

## Catalog cells

| cell | use |
|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | the LNA's input pair M1/M2, 120 um a side at L = 0.13 um |
| pair_n_w2_l0p13_f2_u4_sh | a small nmos pair with a shared source |
