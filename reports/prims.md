# Characterisation of the primitives

We characterise the library on the thirteen cells of sugiweave/catalog.py and prove their
boundaries on five abutment cells, all listed in signoff/prims.toml. Areas, wiring
capacitance, the bus figures and the source resistance come from the 4f1a233 run, which is
`signoff run signoff/prims.toml` inside `bash .ci/run` on a clean clone of commit 4f1a233,
signoff 1.6c, 2026-12-24, on extracted netlists with parasitics "rc". It gave SIGNOFF PASS
with 10 of 10 rows and 23 of 23 faults caught. The measured figures in the sections below come
from the run on commit a756ced unless a section names another run. Commit 4f1a233 redrew every
pair and mirror (see the bus section), so where a section keeps an older run's figures it
says so. The areas and wiring capacitance of the cells table come from the d4802a1 run, the
same command inside `bash .ci/run` on a clean clone of commit d4802a1 with python3 3.13
(SIGNOFF PASS, 10 of 10 rows, 24 of 24 faults), after the guard rings moved to their binding
rules (see Guard ring clearance). The rows of mim_600f_u2x2 and abut_mims come from the
ba5fb8f run, `signoff run signoff/prims.toml` on commit ba5fb8f (SIGNOFF PASS, 10 of 10 rows,
25 of 25 faults), after the matched array's A and B plates moved to the wide-line space
(doc/cells/mim_array.md). That made mim_600f_u2x2 0.78 um wider, 1429.4 to 1447.2 um2.

## Cells

| cell | what | area_um2 | wiring_fF |
|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | LNA input pair M1/M2: pmos, 4 units x 4 fingers x 7.5 um a side (120 um), L 0.13 um, separate sources, ABBABAAB, ntap ring | 312.99 | 111.6 |
| pair_n_w5p5_l0p13_f4_u4_sh | LNA pair M3/M4: nmos, 4 units x 4 fingers x 5.5 um a side (88 um), L 0.13 um, shared source, ABBABAAB, ptap ring | 194.35 | 94.8 |
| pair_n_w2_l0p13_f2_u4_sh | small nmos pair: 4 units x 2 fingers x 2 um a side (16 um), shared source, ABBABAAB, ptap ring | 72.37 | 26.5 |
| mirror_p_w3p75_l0p13_f2_r2x2 | pmos bias mirror (M1/M2 gates): 7.5 um units, reference 2 units, 1:2, pattern OROORO, ntap ring | 116.72 | 31.0 |
| mirror_n_w5_l0p13_f2_r1x4 | nmos bias mirror (M3/M4 gates): 10 um units, reference 1 unit, 1:4, pattern OOROO, ptap ring | 81.77 | 31.2 |
| mirror_n_w5_l2_f2_r1x4 | long-channel nmos bias mirror: 10 um units at L 2 um, reference 1 unit, 1:4, OOROO, ptap ring | 240.65 | 47.2 |
| mirror_p_w5_l1_f2_r1x4 | long-channel pmos bias mirror: 10 um units at L 1 um, reference 1 unit, 1:4, OOROO, ntap ring | 214.86 | 34.9 |
| res_rppd_50k_w0p5_s8_p1 | 50 kohm rppd: 8 units of 0.5 x 12.03 um in series, dummies, ptap ring | 178.08 | 21.0 |
| res_rppd_200_w2_s1_p4 | 200 ohm rppd load: 4 units of 2 x 5.92 um in parallel | 173.83 | 17.6 |
| res_rsil_25_w2_s1_p2 | 25 ohm rsil: 2 units of 2 x 13.13 um in parallel | 201.22 | 21.4 |
| mim_1p2p_u4_r2 | 1.2 pF cap_cmim: 4 units of 14.09 um square, 2 x 2, one top plate | 994.77 | 19.4 |
| mim_600f_u2x2 | two matched 0.6 pF cap_cmim, ABBA, straps above (A) and below (B) | 1447.2 | 53.0 |
| ring_ntap_mos_p_w2_l0p13_f2 | ntap ring around one pmos (2 um, 2 fingers), body = ring | 27.35 | 2.0 |
| abut_pairs | pair_p with pair_p on two sides and pair_n on two (doc/cells/abutment.md) | 1945.8 | 385.8 |
| abut_mirrors | mirror_p_w5_l1 with itself on two sides and mirror_n_w5_l2 on two | 2049.7 | 197.4 |
| abut_res | res_rppd_50k with itself on two sides and res_rsil_25 on two | 1670.8 | 105.8 |
| abut_mims | mim_600f_u2x2 with itself on two sides and mim_1p2p_u4_r2 on two | 12228 | 198.3 |
| abut_mixed | pair_p with res_rppd_200, mirror_n_w5_l0p13, mim_1p2p_u4_r2 and the ring cell | 2865.2 | 181.6 |

The sign-off and the own checks (`make check`) gave these results in the 4f1a233 run:

| check | result |
|---|---|
| drc, lvs, pex ("rc" on every cell, the resistor and MIM arrays included), lef, rebuilt | PASS on all eighteen cells |
| spec | 10 of 10 rows met |
| faults | 23 of 23 caught |
| last line of the run | SIGNOFF PASS |
| structure | PASS on the three pairs, the four mirrors, the three resistor arrays, the matched MIM array and the ring cell |
| LEF SIZE against the GDS box | PASS on all eighteen cells |

In the ba5fb8f run the same checks passed, with 25 of 25 faults caught, and the wide-line
space check (`make check-wide-space`, added on that commit) passed on all eighteen cells. On
the views of the commit before, 96f600b, that check failed mim_600f_u2x2 at three places and
abut_mims at nine, each 0.21 um against the 0.6 um of M5.f, where signoff's drc had passed.

The areas are the LEF SIZE, which is now the prBoundary of each cell with every layer's
edge margin inside it (doc/cells/abstract.md). Sizing the buses for their currents on commit
4f1a233 moved no boundary, so every area equals the 5d4e109 run's. The wiring capacitance
moved with the buses, and the LNA pair's fell from 120.6 to 109.0 fF. Against the a756ced run, the pmos cells grew
most because their NWell keeps 0.9 um from the boundary. The LNA pair grew by 25 % (274.24 to
342.68 um2), the small pmos mirror by 43 % and the ring cell by 102 %. The nmos cells grew 5
to 8 %, the resistor arrays about 4.5 % and the MIM arrays 6 to 9 %. The margin added no
metal, so the wiring capacitance did not move then. Before that, the LNA pair grew from 271.70 to
274.24 um2 (+0.9 %) when side B's gate straps moved below the row, so its gate buses run over
the ring rather than past the NWell.

## Guard ring clearance

Each guard ring now sits at the space of the rule that binds it, side by side, from the shapes
drawn inside it (sugiweave/cells/guard_ring.py, keep_out). An ntap ring is N+ Activ in NWell,
so the devices' pSD keeps pSD.d1 (0.03 um) from it, not pSD.d (0.18 um, N+ Activ in PWell),
which the former rule cited with 0.3 um of the PCell's pSD reach and 0.1 um of margin on top.
A ptap ring's pSD reaches pSD.c1 beyond its Activ and keeps pSD.d from N+ Activ, pSD.j from
NFET gates, pSD.b from other pSD and EXTB.c from EXTBlock. Both kinds keep Act.b, Gat.d and
M1.e (the ring's 0.36 um strap is wider than 0.3 um) from the shapes inside. No margin is
added, and a reach off the 5 nm grid rounds outward.

The fault ring_space_short draws every ring one grid step inside these spaces, and drc fails
each cell with a ring on the rules that bind it (`signoff run signoff/prims.toml --only
faults` on this commit):

| cell | rules that fail at 5 nm short |
|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep, pair_n_w5p5_l0p13_f4_u4_sh, pair_n_w2_l0p13_f2_u4_sh | M1.e |
| mirror_p_w3p75_l0p13_f2_r2x2, mirror_p_w5_l1_f2_r1x4 | pSD.d1, M1.e |
| mirror_n_w5_l0p13_f2_r1x4, mirror_n_w5_l2_f2_r1x4 | pSD.j, M1.e |
| res_rppd_50k_w0p5_s8_p1 | pSD.b, EXTB.c |
| res_rppd_200_w2_s1_p4, res_rsil_25_w2_s1_p2 | EXTB.c |
| ring_ntap_mos_p_w2_l0p13_f2 | pSD.d1, Act.b |
| abut_mixed | pSD.d1, pSD.j, EXTB.c, Act.b, M1.e |

The areas are the LEF SIZE that `signoff run signoff/prims.toml` reports, before on commit
2715fef (inside `bash .ci/run`, the rings at the former clearance) and after on commit 9361b1a:

| cell | before um2 | after um2 | change |
|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | 342.68 | 312.99 | -8.7 % |
| pair_n_w5p5_l0p13_f4_u4_sh | 217.57 | 194.35 | -10.7 % |
| pair_n_w2_l0p13_f2_u4_sh | 87.43 | 72.37 | -17.2 % |
| mirror_p_w3p75_l0p13_f2_r2x2 | 135.75 | 116.72 | -14.0 % |
| mirror_n_w5_l0p13_f2_r1x4 | 96.16 | 81.77 | -15.0 % |
| mirror_n_w5_l2_f2_r1x4 | 272.32 | 240.65 | -11.6 % |
| mirror_p_w5_l1_f2_r1x4 | 242.16 | 214.86 | -11.3 % |
| res_rppd_50k_w0p5_s8_p1 | 187.82 | 178.08 | -5.2 % |
| res_rppd_200_w2_s1_p4 | 196.59 | 173.83 | -11.6 % |
| res_rsil_25_w2_s1_p2 | 222.36 | 201.22 | -9.5 % |
| mim_1p2p_u4_r2 | 994.77 | 994.77 | 0 |
| mim_600f_u2x2 | 1429.40 | 1429.40 | 0 |
| ring_ntap_mos_p_w2_l0p13_f2 | 37.26 | 27.35 | -26.6 % |
| abut_pairs | 2167.0 | 1945.8 | -10.2 % |
| abut_mirrors | 2309.4 | 2049.7 | -11.2 % |
| abut_res | 1791.5 | 1670.8 | -6.7 % |
| abut_mims | 12108 | 12108 | 0 |
| abut_mixed | 2968.8 | 2865.2 | -3.5 % |

The LNA's sizing reads its area figures from the committed LEF views, the after column
(sugiweave/analysis/sizing.py, lef_area_um2).
The rings' Metal1 now runs closer to the cells' own metal, so the wiring capacitance rose a
little, the input pair's from 109.0 to 111.6 fF and the nmos pair's from 92.5 to 94.8 fF
(cells table).

## Abutment

The five abutment cells place a centre cell and four neighbours that touch it by their
boundaries (doc/cells/abutment.md). All five pass drc and lvs in the 5d4e109 run, and the
planted faults abutment_no_margin and abutment_nwell_margin fail drc on them. In probe runs
before they were planted, no margin at all gave Act.b, pSD.b, NW.f and TM1.b errors and
shorted the pmos wells in lvs, and an NWell margin of 0.31 um gave NW.b1 errors on the three
cells where two pmos cells meet.

## Bus currents

Every pair and mirror is drawn for a declared DC current (doc/cells/pair.md, bus sizing).
The LNA's two pairs take their side's current at the design point's highest corner, 3.755 mA
for M1 at ff_cold and 1.473 mA for M3 at sf (design/lna.toml). The other rows take the current
their bench drives. The table is `make bus-table` on the 4f1a233 build, as the structure check
reads it from each GDS. The limits are the technology LEF's, 2 mA/um on Metal3 and 0.4 mA a
Via1, Via2 and Via3 cut. "Beside feed" is the larger half of the bus's strips, "strip" the
strongest strip's current, and the cut columns the fewest cuts any strip of that bus has.
A source bus drawn on Metal2 joins its strips without Via2, and its own Via2 array between
Metal2 and Metal3 (204 cuts on each of sa and sb) is held to the whole net's current.

| cell | bus | current (mA) | beside feed (mA) | Metal3 (um) | mA/um | strip (mA) | Via1 a strip | Via2 a strip | Via3 on feed |
|---|---|---|---|---|---|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | sa | 3.755 | 1.878 | 2.200 | 0.85 | 0.469 | 11 | on Metal2 | 20 of 10 |
| pair_p_w7p5_l0p13_f4_u4_sep | da | 3.755 | 1.878 | 0.940 | 2.00 | 0.469 | 5 | 2 | 10 of 10 |
| pair_p_w7p5_l0p13_f4_u4_sep | sb | 3.755 | 1.878 | 2.200 | 0.85 | 0.469 | 11 | on Metal2 | 20 of 10 |
| pair_p_w7p5_l0p13_f4_u4_sep | db | 3.755 | 1.878 | 0.940 | 2.00 | 0.469 | 5 | 2 | 10 of 10 |
| pair_n_w5p5_l0p13_f4_u4_sh | s | 2.945 | 1.473 | 3.780 | 0.39 | 0.184 | 12 | 9 | 40 of 8 |
| pair_n_w5p5_l0p13_f4_u4_sh | da | 1.473 | 0.736 | 0.370 | 1.99 | 0.184 | 12 | 1 | 5 of 4 |
| pair_n_w5p5_l0p13_f4_u4_sh | db | 1.473 | 0.736 | 0.370 | 1.99 | 0.184 | 12 | 1 | 5 of 4 |
| pair_n_w2_l0p13_f2_u4_sh | s | 0.400 | 0.200 | 0.440 | 0.45 | 0.025 | 3 | 1 | 5 of 1 |
| pair_n_w2_l0p13_f2_u4_sh | da | 0.200 | 0.100 | 0.290 | 0.34 | 0.050 | 3 | 1 | 5 of 1 |
| pair_n_w2_l0p13_f2_u4_sh | db | 0.200 | 0.100 | 0.290 | 0.34 | 0.050 | 3 | 1 | 5 of 1 |
| mirror_p_w3p75_l0p13_f2_r2x2 | s | 1.275 | 0.637 | 2.190 | 0.29 | 0.106 | 7 | 5 | 20 of 4 |
| mirror_p_w3p75_l0p13_f2_r2x2 | iout | 0.850 | 0.425 | 0.290 | 1.47 | 0.212 | 7 | 1 | 5 of 3 |
| mirror_p_w3p75_l0p13_f2_r2x2 | iin | 0.425 | 0.212 | 0.290 | 0.73 | 0.212 | 7 | 1 | 5 of 2 |
| mirror_n_w5_l0p13_f2_r1x4 | s | 0.665 | 0.333 | 3.440 | 0.10 | 0.067 | 11 | 8 | 35 of 2 |
| mirror_n_w5_l0p13_f2_r1x4 | iout | 0.532 | 0.266 | 0.290 | 0.92 | 0.133 | 11 | 1 | 5 of 2 |
| mirror_n_w5_l0p13_f2_r1x4 | iin | 0.133 | 0.133 | 0.290 | 0.46 | 0.133 | 11 | 1 | 5 of 1 |
| mirror_n_w5_l2_f2_r1x4 | s | 0.531 | 0.266 | 3.440 | 0.08 | 0.053 | 11 | 8 | 35 of 2 |
| mirror_n_w5_l2_f2_r1x4 | iout | 0.425 | 0.212 | 0.290 | 0.73 | 0.106 | 11 | 1 | 5 of 2 |
| mirror_n_w5_l2_f2_r1x4 | iin | 0.106 | 0.106 | 0.290 | 0.37 | 0.106 | 11 | 1 | 5 of 1 |
| mirror_p_w5_l1_f2_r1x4 | s | 0.166 | 0.083 | 3.440 | 0.02 | 0.017 | 11 | 8 | 35 of 1 |
| mirror_p_w5_l1_f2_r1x4 | iout | 0.133 | 0.067 | 0.290 | 0.23 | 0.033 | 11 | 1 | 5 of 1 |
| mirror_p_w5_l1_f2_r1x4 | iin | 0.033 | 0.033 | 0.290 | 0.11 | 0.033 | 11 | 1 | 5 of 1 |

Three figures sit at their limit. The LNA pair's drain buses carry 2.00 mA/um beside their
feed, and so do the nmos LNA pair's (1.99 mA/um), because a drain bus is drawn at its need
and the source buses take the rest of the strip. The LNA pair's drain feed pins hold exactly
the 10 Via3 that 3.755 mA takes. The review's crossing at ff devices, bcs passives, 85 C and
1.32 V put I1 at 5.32 mA (design-review L1), which these buses do not carry. The design point
does not hold that corner yet, and when it does the pair follows its highest corner.

The planted fault pair_bus_over_current_limit sizes each bus for half the current beside its
feed. drc and lvs pass it, and the structure check fails it ("the da bus is 0.700 um wide,
under the 0.940 um that 1.878 mA beside its feed takes on Metal3").

## Source resistance of the LNA pairs (rows pair_p_source_r_ohm and pair_n_source_r_ohm)

These two rows are the project's own. `benches/prims/pair_drop.py` takes the extracted R
network of each pair and holds the source pin at 0 V. Each finger's source terminal then
sinks an equal share of the current. The row figure is the mean drop over the current, which
is the series resistance that shifts the pair's bias and adds to R_IN and to the noise. The
worst finger is printed beside it. The network is the same at every corner.

| pin | fingers | mean (ohm) | worst finger (ohm) | limit (ohm) | drop at the highest corner (mV) |
|---|---|---|---|---|---|
| sa, LNA input pair | 16 | 0.2990 | 0.3861 | 0.3 | 1.12 at 3.755 mA |
| sb, LNA input pair | 16 | 0.2990 | 0.3862 | 0.3 | 1.12 at 3.755 mA |
| s, LNA pair M3/M4 | 32 | 0.1824 | 0.2491 | 0.33 | 0.54 at 2.945 mA |

The input pair's limit is 1 mV at the 3.4 mA of one input. The shared source carries both
sides, and 1 mV there lowers I3 by about 1.1 % (gm/Id of 11.2 /V), which the replica does not
see. Both rows are met in the 4f1a233 run, the input pair's with 0.3 % to spare. At ff_cold's
3.755 mA its drop is 1.12 mV. The extraction uses Magic's default cut resistances (9 ohm a via
cut, 17 ohm a contact), and the kit's high-resistance values (20 and 22 ohm) were not run.

tests/test_pair_drop_bench.py holds the bench to hand values on stand-in networks, to both
orders of the worse side, and to a numpy nodal solve of the extracted network within 1e-4.

We reached the input pair's figure in these steps. Each line is a `signoff extract` of the
pair drawn that way, solved as the bench defines the figure. Only the last line is a
committed layout (the 4f1a233 run).

| layout of the LNA input pair | mean (ohm) | worst finger (ohm) | area (um2) |
|---|---|---|---|
| 69a4be7: four equal 1.525 um buses, four Via2 a strip | 0.559 | 0.749 | 342.68 |
| drain buses at their 0.94 um need, 2.2 um source buses with five Via2 a strip | 0.473 | 0.633 | 342.68 |
| source buses drawn on Metal2 under their Metal3, strips joined without Via2 | 0.307 | 0.397 | 342.68 |
| the third line with a Metal4 strap and Via3 over each source bus | 0.310 | 0.400 | 342.68 |
| the third line with two fingers a unit, eight units a side | 0.250 | 0.292 | 403.06 |
| the third line with the Metal1 strips 0.29 um wide (4f1a233) | 0.2990 | 0.3862 | 342.68 |

What is left is mostly in the strips. Each source strip holds 22 contacts and 11 Via1 in
series with its share of the bus, about 1.6 ohm, and the middle strip of a unit carries two
fingers. The Metal4 strap gave nothing, because the bus is no longer the large part. A unit of
two fingers has only end strips, so the worst strip carries one finger and the mean falls to
0.25 ohm, but the row grows to 403 um2 (+18 %) and each input carries a third more source
diffusion. That capacitance sits on the input, where S11 at 1.7 GHz keeps 0.19 dB to the
sizing's aim of -11 dB at ss_hot (reports/lna.md). We kept four fingers a unit.

## Placement

The mismatch and mirror rows simulate the extracted netlist. That netlist carries each
device's W, L, AD, AS, PD and PS, and the wiring as resistors and capacitors. The rows
therefore see the IR drop along strips and buses and any difference in drawn device size.

The netlist carries no device position. A threshold or oxide gradient, well proximity, stress
from the trench isolation and the row order never reach the simulation. On 6b92869 the LNA
pair drawn AAAABBBB read 0.00045 % where its common-centroid order read 0.106 % (design
review V1). A gradient of 0.073 mV/um would cost the 0.5 % limit on that AAAABBBB layout
(gm/Id 6.5 /V, centroids 10.6 um apart). The present ABBABAAB order reads 0.00045 % as well,
for the same reason. Each unit of A mirrors a unit of B about the row's centre, and the two
sides' wiring is alike. The row tells whether the wiring is alike, not whether the placement
is matched. These rows do not simulate random mismatch either.

The structure check (`make check-structure`) reads the placement from the GDS instead. It
traces each unit's gate and diffusion nets from Activ up to Metal4, names them by the labels
and tells the sides apart by those nets. It fails a row in any of these cases:

- the unit order differs from the order the cell declares
- the two sides' gate centroids differ by more than one 5 nm grid step in x or in y
- a strip carries a different count of Cont, Via1 or Via2 on one side than on the other,
  compared per unit so that a 1:N mirror can be checked too
- the Metal4 diode straps are not centred on the row
- a unit's end strips are not on its own source net, which LVS cannot tell from the drain

Every ring of the catalog must also carry contacts along each side, with no stretch over
1 um without one. The matched MIM array is held the same way. Each unit's capacitor is read
from its TopMetal1 and Metal5 nets, and the units must stand in the declared order with the
two capacitors' MIM centroids within 5 nm. The faults that plant each of these cases are in
signoff/prims.toml.

## Matched-pair mismatch (row pair_mismatch_pct, limit 0.5 %)

The bench holds both halves at equal terminal voltages and searches the gate voltage for the
bias current.

| corner | LNA pair: VSG (V) | mismatch (%) | M3/M4 pair at 1.46 mA: VGS (V) | mismatch (%) | small nmos pair at 0.2 mA: VGS (V) | mismatch (%) | row figure (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.693 | 3.9e-5 | 0.565 | 8.5e-6 | 0.553 | 2.1e-6 | 3.9e-5 |
| ss_hot | 0.758 | 3.5e-5 | 0.600 | 8.2e-6 | 0.587 | 2.0e-6 | 3.5e-5 |
| ff_cold | 0.635 | 4.4e-5 | 0.538 | 8.9e-6 | 0.527 | 2.2e-6 | 4.4e-5 |

These are the 4f1a233 run's figures, with each pair at its bias current within 0.1 % (the LNA
pair at 3.4 mA a side). The bench took the LNA's M3/M4 pair on that commit. In the 5d4e109
run the LNA pair read 0.00045 % at tt and 0.00050 % at ff_cold.

On b99efd0 (ABBAABBA) the row read 0.106 % at tt and 0.118 % at ff_cold. The B units stood
1.5 and 2.5 pitches from the bus labels and the A units 0.5 and 3.5, so the two sides drew
current through different lengths of their Metal3 source buses. A hand estimate gave 0.11 %
for that layout (0.18 ohm a pitch of bus, 0.85 mA a unit, gm of about 25 mS assumed).

ABBABAAB places unit k of A where unit 7 - k of B mirrors it about the row's centre. The
buses and their labels are mirror images too. Both sides then see the same drops, and the
hand estimate gives zero. The residue of 0.00004 % is 1.3 nA on 3.4 mA.

## Mirror ratio error (row mirror_error_pct, limit 1 %)

An ideal E-source, present in the bench only, holds the output drain at the input's drain
voltage.

| corner | pmos 1:2, 425 uA in: Iout (uA) | error (%) | nmos 1:4, 133 uA in: Iout (uA) | error (%) | long nmos 1:4, 106.25 uA in: Iout (uA) | error (%) | long pmos 1:4, 33.25 uA in: Iout (uA) | error (%) | row figure (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 850.03 | 0.0033 | 531.87 | 0.025 | 424.91 | 0.020 | 132.99 | 0.0044 | 0.025 |
| ss_hot | 850.03 | 0.0030 | 531.87 | 0.024 | 424.93 | 0.017 | 133.00 | 0.0038 | 0.024 |
| ff_cold | 850.03 | 0.0037 | 531.87 | 0.025 | 424.89 | 0.026 | 132.99 | 0.0052 | 0.026 |

These are the 4f1a233 run's figures. Before the source buses took the rest of the strip
(5d4e109 run), the row read 0.046 % at ff_cold and the nmos mirror 0.038 % at tt.

The long mirrors' inputs sit at VGS 0.569 V (nmos) and VSG 0.633 V (pmos) at tt, and at
0.637 and 0.675 V at ss_hot.

The schematic netlist gave under 2e-5 % at tt (`--schematic` run on b99efd0). The gate bus
now runs over the ring's top side, and the figures have not moved from b99efd0's.

We estimated the nmos mirror's error by hand from the drop along its shared Metal3 source
bus. On commit 4f1a233 the bus is 3.44 um wide at a unit pitch of 1.62 um, which gives
r = 0.103 x 1.62 / 3.44 = 0.0485 ohm a pitch. The reference sits at the label, in the
centre. The output units 1 and 2 pitches out see 0.0485 x 266 uA = 12.9 uV and
12.9 + 6.5 = 19.4 uV of source drop, 16.1 uV on average. That lowers their current by
gm/Id x 16.1 uV, which is 0.019 % at gm/Id = 11.9 /V (the unit at 133 uA, at the operating
point of the mismatch section). The bench gives 0.025 %, with the output low in both. With
the 1.333 um bus of the 5d4e109 layout the same estimate gave 0.05 % against 0.038 %.

## Random mismatch (40 samples at tt)

These figures come from `signoff sim signoff/prims.toml BENCH --corner tt --samples 40` on
commit ccb40b6, on extracted netlists with fixed seeds. Each bench prints a signed figure for
every matched cell:

- (Id_a - Id_b) / mean for the pairs
- Iout / (N Iin) - 1 for the mirrors
- (C_a - C_b) / mean for the matched MIM pair

The table gives the sigma over the 40 samples beside a Pelgrom estimate from the kit's
mismatch parameters (`python3 -m sugiweave.analysis.pelgrom`, same commit). The two
long-channel bias mirrors have project rows of their own, bias_mirror_n_sigma_pct and
bias_mirror_p_sigma_pct (at most 1 %). The sign-off on a756ced read them as 0.624 and
0.561 %, from the same samples as below. The 5d4e109 run reads 0.477 and 0.477 %. The
extraction now lists the devices in another order, so with the same fixed seed each device
takes a different draw. A sigma from 40 samples has a standard error of about 11 %, and
both figures lie within 1.4 standard errors of the Pelgrom estimates (0.565 and 0.555 %).

| cell | bias | simulated sigma (%) | Pelgrom sigma (%) | simulated / Pelgrom |
|---|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | 3.4 mA a side | 0.976 | 1.033 | 0.94 |
| pair_n_w2_l0p13_f2_u4_sh | 0.2 mA a side | 5.19 | 4.77 | 1.09 |
| mirror_p_w3p75_l0p13_f2_r2x2 | 425 uA in, 1:2 | 2.34 | 1.98 | 1.18 |
| mirror_n_w5_l0p13_f2_r1x4 | 133 uA in, 1:4 | 4.51 | 5.06 | 0.89 |
| mirror_n_w5_l2_f2_r1x4 | 106.25 uA in, 1:4 | 0.624 | 0.565 | 1.10 |
| mirror_p_w5_l1_f2_r1x4 | 33.25 uA in, 1:4 | 0.561 | 0.555 | 1.01 |
| mim_600f_u2x2 | 0.6 pF a side | 0.0727 | 0.071 | 1.03 |

The mim_600f_u2x2 row was not run again after its A and B plates moved apart on commit
ba5fb8f. Its units kept their size.

The kit's model (sg13g2_moslv_mismatch.lib) gives every device instance a threshold shift
of A_VT / sqrt(W L) and a mobility factor of A_beta / sqrt(W L), with A_VT = 3.9 mV um and
A_beta = 0.5 % um for nmos (2.2 mV um and 0.33 % um for pmos). It also draws a width error
of 4 nm and a length error of 2 nm once an instance, whatever its size. The MIM model scales
1 % um by 1 / sqrt(W L) of each unit.

The estimate takes gm/Id and the slopes of ln Id against ln L and ln W from one device at
the bench's current, with its gate and drain at the VGS it takes as a diode. For the pairs
the bench's drain voltage differs from that by about 0.05 V. tests/test_pelgrom.py holds
that gm/Id to PSP's own within 1 %.

As a worked case, the long nmos mirror's reference is two fingers of 5 x 2 um (20 um2) at
gm/Id = 5.56 /V. Its threshold term is 5.56 x 3.9 mV um / sqrt(20 um2) = 0.485 %, the
mobility term 0.112 %, the length term 0.84 x 2 nm / 2 um / sqrt(2) = 0.059 % and the width
term 0.064 %, 0.505 % together. The eight output fingers give half of that, 0.253 %, and the
ratio spreads sqrt(0.505^2 + 0.253^2) = 0.565 %. With 40 samples a sigma is known to about
11 % (one standard error), and every cell lands within 0.89 to 1.18 of its estimate.

The length term dominates the 0.13 um cells, so their spread depends on how the netlist
splits a device. The extracted netlists hold one instance a finger. The schematics hold one
a unit, which draws the 2 nm length error over fewer instances. The LNA pair spreads 1.78 %
on the schematic (`--schematic`, same command), where the estimate with one instance a unit
gives 1.86 %. The long mirrors hardly move between the two (0.554 and 0.583 % on the
schematic), because 2 nm is small against 1 or 2 um.

The LNA's replicas must stay at 0.13 um to track M1 and M3, so the current that feeds them
goes through the long mirrors. The 0.13 um mirrors would spread 2.3 and 4.5 % there. The
faults bias_mirror_n_short_channel (L 0.5 um, 2.31 %) and bias_mirror_p_short_channel
(L 0.13 um, 3.57 %) show that the rows fail a short-channel mirror. In return the long
mirrors take more area than the 0.13 um mirrors (see the cells table).

## Pair capacitance balance (row pair_cap_balance_pct, limit 1 %)

This is a project row of its own, not in the locked specification. `benches/prims/pair_cap.py`
takes the extracted netlist and drops the MOS devices, whose capacitances are equal on both
sides by construction and would dilute the figure. It then runs `pair_cap.sp` on the R and C
network and takes C = |Im(I)| / (2 pi f V) at 1 MHz, with 1 V on the port and every other
port at 0 V. The network is the same at every corner, so the three corner runs give one
value.

| port | LNA pair A (fF) | LNA pair B (fF) | imbalance (%) | nmos pair A (fF) | nmos pair B (fF) | imbalance (%) |
|---|---|---|---|---|---|---|
| d | 40.650 | 40.650 | 0.000 | 9.001 | 9.001 | 0.000 |
| g | 9.146 | 9.140 | 0.062 | 3.941 | 3.937 | 0.110 |
| s | 49.159 | 49.159 | 0.000 | (shared) | | |

The row reads 0.110 %, on the small nmos pair's gates, in the 4f1a233 run. The LNA's M3/M4
pair is not in this bench. With the drain buses at their need and the sources on Metal2, the
LNA pair's drains lost 6.5 fF and its sources 6.0 fF against the 5d4e109 layout (47.139 and
55.201 fF), which read 0.115 % as well. The same bench on commit 6b92869's layout
read 3.28 % on the LNA pair's sources (sa against sb, 54.57 against 52.81 fF), 1.80 % on its
gates (ga against gb) and 4.83 % on the gates of the two-unit nmos pair. Two changes brought
the imbalance down:

- The gate buses now run over the ring's top (ga) and bottom (gb) sides, with side B's gate
  straps below the row. Before, gb lay above ga and past the NWell.
- The LNA pair's order went from ABBAABBA to ABBABAAB, so each side holds one row end. In
  ABBAABBA both end units are A, and their outer source strips face the dummies, which put
  1.9 fF more on sa than on sb. The fault pair_ends_on_one_side (ABBA order back at four
  units a side) reads 3.91 %.

A pair of two units a side has no such order. The bench on commit 776fc22, with the nmos
catalog pair set back to two units in a scratch copy, read ga 1.991 against gb 1.876 fF,
5.93 %. The catalog therefore holds that pair at four units, and two-unit pairs stay
uncharacterised.

tests/test_pair_cap_bench.py checks the bench. It runs it on stand-in netlists of known
capacitance and compares every measured port of both extracted pairs with the plain sum of
the extracted capacitors on that net, within 0.5 %. The largest difference was 0.01 %, on
sa of the LNA pair (54.5729 fF simulated against 54.573 fF summed, on 6b92869's layout).

## Resistor arrays (row res_error_pct, limit 2 %, tt)

The bench takes R = 10 mV / I, with the far end and the body at 0 V. Each array states the R
that the kit's ngspice model gives at the drawn size, at typical sheet resistance and 27 C.
For rppd that is R_unit = 260 ohm x l / (w + 0.012 um) + 2 x 35 ohm um / w, and rsil takes
7 ohm, 0.02 um and 4.5 ohm um in their place.

Note that the model subcircuits add the width bias (0.006 um, 0.01 um) to w, and the r3_cmc
model adds it again as xw. The PCells print R with the bias counted once, so they read higher
than the simulation (397 against 393.9 ohm for a 0.5 x 0.5 um rppd unit).
tests/test_res_mim.py holds the formula to single-unit ngspice runs at three sizes of each
kind, and the two heads (rz = Rzspec / w each) to the intercept of two lengths of a 10 um
unit, within 0.1 %. In `make test` on 68c9ebf the largest difference was 1e-5 %.

The figures below come from `signoff sim signoff/prims.toml res --corner tt --schematic`
(schematic) and `signoff sim signoff/prims.toml res --corner tt` (extracted) on 68c9ebf,
signoff 1.6c. The formula part of the error is (schematic - stated) / stated, and the wiring
part is (extracted - schematic) / stated.

| cell | unit (um) | area (um2) | stated (ohm) | schematic (ohm) | extracted (ohm) | error (%) | formula part (%) | wiring part (%) |
|---|---|---|---|---|---|---|---|---|
| res_rppd_50k_w0p5_s8_p1 | 0.5 x 12.03 | 187.82 | 49991.9 | 49991.9 | 50100.2 | 0.217 | < 1e-5 | +0.217 |
| res_rppd_200_w2_s1_p4 | 2 x 5.92 | 196.59 | 200.002 | 200.002 | 200.271 | 0.134 | < 1e-5 | +0.134 |
| res_rsil_25_w2_s1_p2 | 2 x 13.13 | 222.36 | 25.000 | 25.000 | 25.348 | 1.390 | < 1e-5 | +1.390 |

The row reads 1.39 %, on the rsil array. The areas are the LEF SIZE of each cell in the
5d4e109 run. On 776fc22
the arrays stated the PCells' R, and the row read 0.93 % (the 50 kohm array, -1.15 % formula
part and +0.22 % wiring part). In the rsil array a formula part of -0.48 % then hid most of
its +1.39 % of wiring, which now stands alone with 0.61 % to spare.

Most of that 1.39 % sits at the heads. The extracted rsil netlist (prims run) holds one
2.598 ohm resistor from each port to each unit's head, for the head's contacts and its
Metal1 path. The unextracted model counts rz = 4.5 ohm um / 2 um = 2.25 ohm a head. That is
0.35 ohm more at each of a unit's two heads, and with two units in parallel it is the
array's 0.35 ohm. The heads' share of a unit is 2 rz / (rsh l), so only longer units (and
wider ones, for the same value) would shrink it. That costs area, and the row holds, so the
array was left as it is.

The extracted netlists carry the straps, contacts and buses as resistors, because Magic's
"rc" extraction ran on these cells with no MOS in them. The kit's models take postsim=1 there
and drop their own head-contact part, so the wiring part is the layout's. The rsil array
shows why this matters. A "c" netlist joins the resistor bodies with ideal wires and would
not show its 1.4 %.

For sizing, the 50 kohm rppd array at 0.5 um width takes 3.8 um2/kohm, ring, dummies and
edge margin included (50 kohm in 188 um2). Low values are set by width (current) rather than
by value. The 200 ohm rppd array has 8 um of width in 197 um2, and the 25 ohm rsil array 4 um
in 222 um2.

## MIM arrays (row mim_error_pct, limit 5 %, tt)

The bench drives the top plate and takes C = Im(I) / (2 pi f V) at 10 MHz, with every other
port at 0 V. Each array states C_unit = 1.5 fF/um2 x A + 0.04 fF/um x P, from the model's CJ
and CJSW. The PCell prints 74.6 fF for 6.99 um, which test_res_mim.py holds the formula to.

| cell | stated (pF) | extracted (pF) | error (%) | schematic (pF) |
|---|---|---|---|---|
| mim_1p2p_u4_r2 | 1.2002 | 1.2095 | 0.78 | 1.2002 |
| mim_600f_u2x2, A | 0.6001 | 0.6201 | 3.33 | 0.6001 |
| mim_600f_u2x2, B | 0.6001 | 0.6195 | 3.23 | 0.6001 |

The extracted figures are the ba5fb8f run's. A and B lie 0.09 % apart (0.11 % before the
plates moved to the wide-line space). The matched pair's 20 fF of excess is its straps. The top strap of
A (and of B) on TopMetal1 runs over its own bottom strap on Metal5. Moving the Metal5 strap
out from under it would cut most of the excess. We did not do it, because the row holds with
1.7 % to spare.

For sizing, the 1.2 pF array takes 829 um2/pF with its edge margin. The MIM alone takes
667 um2/pF at 1.5 fF/um2, so 80 % of the cell is capacitor. The matched pair takes
1206 um2/pF with its straps.

## Sign-off time

`taskset -c 0,1 signoff run signoff/prims.toml`, with the views already built, took 141 s
wall on commit 5933a3c for eighteen cells and 23 faults. The faults took 113 s, drc 21 s and
spec 27 s with the 40 mismatch samples. The checks overlap, so these parts add up to more
than the wall time. The prims sign-off has a budget of 7 minutes.

The same command took 653 s on commit 4f1a233, 623 s of it the faults, over that budget.
Every planted fault rebuilds the views, and there each cell had a klayout run of its own at
about 2.5 s, nearly all of it start-up and the kit's PCell library. On 5933a3c one klayout run
draws all eighteen cells in about 4 s. On all cores, `bash .ci/run` on 4f1a233 was green in
655 s, both sign-offs included.

Earlier runs of the same command:

| commit | wall time (s) | what ran |
|---|---|---|
| a756ced | 249 | twelve cells, 15 faults |
| 776fc22 | 171 | 13 faults |
| b99efd0 | 96 | six faults |
| dc6d771 | 56 | five cells, six faults |
| da477f1 | 9.6 | three cells, no faults |

## Not measured

- ring_ntap_mos_p_w2_l0p13_f2 has no bench, and signoff notes it as a cell no bench
  measured. Its checks are drc, lvs, pex and lef.
- The resistor and MIM rows are measured at tt only, as the specification states.
- Random mismatch is simulated at tt only, on the extracted netlists. The pair rows and the
  0.13 um mirrors have no sigma limit, so their sigma is reported but not gated.
- Pairs of two units a side are not characterised (see the capacitance balance section).
