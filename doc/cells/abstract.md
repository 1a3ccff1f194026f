# Cell boundary and LEF abstract

Every cell is drawn inside a rectangle on prBoundary (189/4), and its LEF SIZE is that
rectangle. Each layer keeps a margin from the boundary, so two cells placed with their
boundaries touching, on any side and in any orientation, keep every space rule between them.
The placer of the LNA can therefore put cells side by side by their LEF boxes and route over
them without reading the GDS.

## Edge margins

A layer keeps half of its own space rule from the boundary, rounded up to the 5 nm grid.
The kit module holds the table (`EDGE_RULES` in sugiweave/kit/ihp_sg13g2.py).

| layer | rule | margin (um) |
|---|---|---|
| NWell | NW.b1, 1.8 um between wells of different nets | 0.900 |
| Activ | Act.b | 0.105 |
| pSD | pSD.b | 0.155 |
| EXTBlock | EXTB.b | 0.155 |
| SalBlock | Sal.b | 0.210 |
| GatPoly | Gat.b | 0.090 |
| Cont | Cnt.b | 0.090 |
| Metal1 | M1.e, or M1.f where a line is wider than 10 um | 0.110, wide 0.490 |
| Metal2 to Metal5 | Mn.e, or Mn.f where a line is wider than 10 um | 0.120, wide 0.480 |
| Via1 to Via4 | V1.b, Vn.b | 0.110 |
| TopVia1 | TV1.b | 0.210 |
| TopMetal1 | TM1.b | 0.820 |
| MIM | MIM.b | 0.300 |

A wide line needs 0.6 um from any neighbour, wide or narrow, so its layer keeps the wide
space less the narrow margin. The rules between layers are met by the sums: NWell to an
outside N+ Activ (NW.d, 0.31 um) gets 1.005 um, pSD to N+ Activ (pSD.d, 0.18 um) 0.26 um, and
EXTBlock to pSD (EXTB.c, 0.31 um) 0.31 um. Layers with no space rule here (markers, text)
add nothing.

The NWell margin is the expensive one. Two pmos cells may sit on different well nets, so we
keep the full 1.8 um of PWell between their wells. The pmos LNA pair grew from 274.24 to
342.68 um2 (+25 %) and the small pmos mirror from 95.05 to 135.75 um2, while the nmos cells
grew 5 to 8 % and the MIM arrays 6 to 9 % (signoff on 5d4e109 against a756ced, the runs
named in reports/prims.md).

## Pins and obstructions

Pins come from the port labels. A label on a metal makes the metal under it the pin,
except where the cell draws a feed shape (MetalN.pin) under the label. Then only that
shape is the pin. The current-carrying buses of the pairs, mirrors and resistor arrays
have a 2 um feed shape at their centre, because a bus fed at its centre carries half the
current of one fed at an end. The family pages give the current each bus is drawn for.

OBS is written per metal layer:

- A layer that the cell draws on is blocked over the whole box, except above the pins of
  that layer and the layers below it, so a router reaches every pin from above.
- Metal1 to Metal4 are blocked over resistor bodies (PolyRes) and MIM plates (MIM grown by
  MIM.c), even above a pin. Gaps under 2 um between such bodies are blocked too.
- Every other drawn metal that is not a pin is blocked.

A layer the cell does not draw on is free for routing, except over the bodies. The pairs and
mirrors leave Metal4 and above free (a mirror blocks Metal4 around its diode straps), and
the MIM arrays leave TopMetal2 free.

## Abutment cells

Five catalog cells hold the margins to account. Each places a centre cell and four
neighbours in a pinwheel, each neighbour touching one side of the centre by its boundary.

| cell | centre | east | north | west | south |
|---|---|---|---|---|---|
| abut_pairs | pair_p | pair_n | pair_n | pair_p | pair_p |
| abut_mirrors | mirror_p_w5_l1 | mirror_n_w5_l2 | mirror_n_w5_l2 | mirror_p_w5_l1 | mirror_p_w5_l1 |
| abut_res | res_rppd_50k | res_rsil_25 | res_rsil_25 | res_rppd_50k | res_rppd_50k |
| abut_mims | mim_600f_u2x2 | mim_1p2p_u4_r2 | mim_1p2p_u4_r2 | mim_600f_u2x2 | mim_600f_u2x2 |
| abut_mixed | pair_p | res_rppd_200 | mirror_n_w5_l0p13 | mim_1p2p_u4_r2 | ring_ntap |

The centre cell thus meets a copy of itself on two sides and the other cell of its family on
the other two, and abut_mixed puts one cell of each family against the LNA pair. They
pass signoff's drc and lvs with the rest of the library. Their netlists join the ports
that tie to the substrate (the ptap rings) into one port `sub`, because the substrate
joins them in the layout, and keep each pmos cell's well apart.

The faults `abutment_no_margin` (every margin zero) and `abutment_nwell_margin` (NWell kept
only 0.31 um from the boundary) are planted in signoff/prims.toml. Both must fail drc on
the abutment cells.

A cell placed twice in one layout is drawn once. `Cell.draw` returns the cell already in
the layout under its name, and raises if a different cell holds that name.
