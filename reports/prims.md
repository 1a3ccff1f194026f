# Characterisation of the primitives

We characterise the library on the twelve cells of sugiweave/catalog.py and prove their
boundaries on five abutment cells, all listed in signoff/prims.toml. Areas and wiring
capacitance come from `signoff run signoff/prims.toml` on commit 5d4e109, signoff 1.6c,
2026-12-23, on extracted netlists with parasitics "rc" (the 5d4e109 run). The measured
figures in the sections below come from the run on commit a756ced unless a section names
another run. The 5d4e109 run read the same figures, except the two mismatch sigmas noted in
their section. The a742e14 run, the same command inside `bash .ci/run` on commit a742e14,
read the same areas and rows as the 5d4e109 run and caught 22 of 22 faults, the two new ones
(mim_not_common_centroid and pair_strip_roles_swapped) among them.

## Cells

| cell | what | area_um2 | wiring_fF |
|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | LNA input pair M1/M2: pmos, 4 units x 4 fingers x 7.5 um a side (120 um), L 0.13 um, separate sources, ABBABAAB, ntap ring | 342.68 | 120.6 |
| pair_n_w2_l0p13_f2_u4_sh | small nmos pair: 4 units x 2 fingers x 2 um a side (16 um), shared source, ABBABAAB, ptap ring | 87.43 | 22.0 |
| mirror_p_w3p75_l0p13_f2_r2x2 | pmos bias mirror (M1/M2 gates): 7.5 um units, reference 2 units, 1:2, pattern OROORO, ntap ring | 135.75 | 26.6 |
| mirror_n_w5_l0p13_f2_r1x4 | nmos bias mirror (M3/M4 gates): 10 um units, reference 1 unit, 1:4, pattern OOROO, ptap ring | 96.16 | 27.0 |
| mirror_n_w5_l2_f2_r1x4 | long-channel nmos bias mirror: 10 um units at L 2 um, reference 1 unit, 1:4, OOROO, ptap ring | 272.32 | 41.4 |
| mirror_p_w5_l1_f2_r1x4 | long-channel pmos bias mirror: 10 um units at L 1 um, reference 1 unit, 1:4, OOROO, ntap ring | 242.16 | 31.3 |
| res_rppd_50k_w0p5_s8_p1 | 50 kohm rppd: 8 units of 0.5 x 12.03 um in series, dummies, ptap ring | 187.82 | 20.2 |
| res_rppd_200_w2_s1_p4 | 200 ohm rppd load: 4 units of 2 x 5.92 um in parallel | 196.59 | 15.4 |
| res_rsil_25_w2_s1_p2 | 25 ohm rsil: 2 units of 2 x 13.13 um in parallel | 222.36 | 20.4 |
| mim_1p2p_u4_r2 | 1.2 pF cap_cmim: 4 units of 14.09 um square, 2 x 2, one top plate | 994.77 | 19.4 |
| mim_600f_u2x2 | two matched 0.6 pF cap_cmim, ABBA, straps above (A) and below (B) | 1429.40 | 57.4 |
| ring_ntap_mos_p_w2_l0p13_f2 | ntap ring around one pmos (2 um, 2 fingers), body = ring | 37.26 | 1.6 |
| abut_pairs | pair_p with pair_p on two sides and pair_n on two (doc/cells/abutment.md) | 2167.0 | 404.0 |
| abut_mirrors | mirror_p_w5_l1 with itself on two sides and mirror_n_w5_l2 on two | 2309.4 | 174.9 |
| abut_res | res_rppd_50k with itself on two sides and res_rsil_25 on two | 1791.5 | 101.3 |
| abut_mims | mim_600f_u2x2 with itself on two sides and mim_1p2p_u4_r2 on two | 12108 | 211.3 |
| abut_mixed | pair_p with res_rppd_200, mirror_n_w5_l0p13, mim_1p2p_u4_r2 and the ring cell | 2968.8 | 184.0 |

The sign-off and the own checks (`make check`) gave these results:

| check | result |
|---|---|
| drc, lvs, pex ("rc" on every cell, the resistor and MIM arrays included), lef, rebuilt | PASS on all seventeen cells |
| spec | 8 of 8 rows met |
| faults | 20 of 20 caught (22 of 22 in the a742e14 run) |
| last line of the run | SIGNOFF PASS |
| structure | PASS on the two pairs, the four mirrors, the three resistor arrays and the ring cell |
| LEF SIZE against the GDS box | PASS on all seventeen cells |

The areas are the LEF SIZE, which is now the prBoundary of each cell with every layer's
edge margin inside it (doc/cells/abstract.md). Against the a756ced run, the pmos cells grew
most because their NWell keeps 0.9 um from the boundary. The LNA pair grew by 25 % (274.24 to
342.68 um2), the small pmos mirror by 43 % and the ring cell by 102 %. The nmos cells grew 5
to 8 %, the resistor arrays about 4.5 % and the MIM arrays 6 to 9 %. The wiring capacitance
is unchanged, because the margin adds no metal. Before that, the LNA pair grew from 271.70 to
274.24 um2 (+0.9 %) when side B's gate straps moved below the row, so its gate buses run over
the ring rather than past the NWell.

## Abutment

The five abutment cells place a centre cell and four neighbours that touch it by their
boundaries (doc/cells/abutment.md). All five pass drc and lvs in the 5d4e109 run, and the
planted faults abutment_no_margin and abutment_nwell_margin fail drc on them. In probe runs
before they were planted, no margin at all gave Act.b, pSD.b, NW.f and TM1.b errors and
shorted the pmos wells in lvs, and an NWell margin of 0.31 um gave NW.b1 errors on the three
cells where two pmos cells meet.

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

| corner | LNA pair: Id a / b (mA) | VSG (V) | mismatch (%) | nmos pair: Id a / b (uA) | mismatch (%) | row figure (%) |
|---|---|---|---|---|---|---|
| tt | 3.39998 / 3.40000 | 0.694 | 0.00045 | 200.001 / 200.001 | 1.1e-6 | 0.00045 |
| ss_hot | 3.39999 / 3.40000 | 0.759 | 0.00041 | 199.999 / 199.999 | 1.1e-6 | 0.00041 |
| ff_cold | 3.40000 / 3.40002 | 0.636 | 0.00050 | 200.001 / 200.001 | 1.2e-6 | 0.00050 |

On b99efd0 (ABBAABBA) the row read 0.106 % at tt and 0.118 % at ff_cold. The B units stood
1.5 and 2.5 pitches from the bus labels and the A units 0.5 and 3.5, so the two sides drew
current through different lengths of their Metal3 source buses. A hand estimate gave 0.11 %
for that layout (0.18 ohm a pitch of bus, 0.85 mA a unit, gm of about 25 mS assumed).

ABBABAAB places unit k of A where unit 7 - k of B mirrors it about the row's centre. The
buses and their labels are mirror images too. Both sides then see the same drops, and the
hand estimate gives zero. The residue of 0.0005 % is 17 nA on 3.4 mA.

## Mirror ratio error (row mirror_error_pct, limit 1 %)

An ideal E-source, present in the bench only, holds the output drain at the input's drain
voltage.

| corner | pmos 1:2, 425 uA in: Iout (uA) | error (%) | nmos 1:4, 133 uA in: Iout (uA) | error (%) | long nmos 1:4, 106.25 uA in: Iout (uA) | error (%) | long pmos 1:4, 33.25 uA in: Iout (uA) | error (%) | row figure (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 850.11 | 0.013 | 531.80 | 0.038 | 424.85 | 0.036 | 132.99 | 0.010 | 0.038 |
| ss_hot | 850.10 | 0.012 | 531.81 | 0.036 | 424.87 | 0.030 | 132.99 | 0.008 | 0.036 |
| ff_cold | 850.12 | 0.014 | 531.79 | 0.040 | 424.81 | 0.046 | 132.99 | 0.011 | 0.046 |

The long mirrors' inputs sit at VGS 0.569 V (nmos) and VSG 0.633 V (pmos) at tt, and at
0.637 and 0.675 V at ss_hot.

The schematic netlist gave under 2e-5 % at tt (`--schematic` run on b99efd0). The gate bus
now runs over the ring's top side, and the figures have not moved from b99efd0's.

We estimated the nmos mirror's error by hand from the drop along its shared Metal3 source
bus. The bus is 1.333 um wide at a unit pitch of 1.62 um, which gives
r = 0.103 x 1.62 / 1.333 = 0.125 ohm a pitch. The reference sits at the label, in the
centre. The output units 1 and 2 pitches out see 0.125 x 266 uA = 33 uV and 33 + 17 = 50 uV
of source drop, 42 uV on average. That lowers their current by gm/Id x 42 uV, which is
0.05 % at gm/Id = 11.9 /V (the unit at 133 uA, at the operating point of the mismatch
section). The bench gives 0.038 %, with the output low in both.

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
| d | 47.139 | 47.139 | 0.000 | 7.549 | 7.549 | 0.000 |
| g | 8.751 | 8.745 | 0.065 | 3.763 | 3.758 | 0.115 |
| s | 55.201 | 55.201 | 0.000 | (shared) | | |

The row reads 0.115 %, on the nmos pair's gates. The same bench on commit 6b92869's layout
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
| mim_600f_u2x2, A | 0.6001 | 0.6204 | 3.38 | 0.6001 |
| mim_600f_u2x2, B | 0.6001 | 0.6197 | 3.26 | 0.6001 |

A and B lie 0.11 % apart. The matched pair's 20 fF of excess is its straps. The top strap of
A (and of B) on TopMetal1 runs over its own bottom strap on Metal5. Moving the Metal5 strap
out from under it would cut most of the excess. We did not do it, because the row holds with
1.6 % to spare.

For sizing, the 1.2 pF array takes 829 um2/pF with its edge margin. The MIM alone takes
667 um2/pF at 1.5 fF/um2, so 80 % of the cell is capacitor. The matched pair takes
1191 um2/pF with its straps.

## Sign-off time

`signoff run signoff/prims.toml` on all cores, with the views already built, took 287 s
wall on commit 5d4e109 for seventeen cells and 20 faults, 269 s of it the faults.
`taskset -c 0,1 signoff run signoff/prims.toml` took 249 s wall on commit a756ced for
twelve cells and 15 faults. The faults took 231 s, drc 13 s and
spec 18 s with the 40 mismatch samples. The checks overlap, so these parts add up to more
than the wall time. The prims sign-off has a
budget of 7 minutes.

Earlier runs of the same command:

| commit | wall time (s) | what ran |
|---|---|---|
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
