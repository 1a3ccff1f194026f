# Primitives: characterisation report

Figures from `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml BENCH
--corner C` on commit b99efd0, signoff 1.6c, 2026-12-23 (extracted netlists, parasitics "rc").
The pair's figures were first made on commit da477f1 and the mirror's on dc6d771; their
layouts are the same at b99efd0 (LEF views unchanged) and the runs there gave the same values.

## Cells

| cell | what | area_um2 | wiring_fF |
|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | LNA input pair M1/M2: pmos, 4 units x 4 fingers x 7.5 um a side (120 um), L 0.13 um, separate sources, ABBAABBA, ntap ring | 271.70 | 121.6 |
| pair_n_w2_l0p13_f2_u2_sh | small nmos pair: 2 units x 2 fingers x 2 um a side (8 um), shared source, ABBA, ptap ring | 50.98 | 12.2 |
| mirror_p_w3p75_l0p13_f2_r2x2 | pmos bias mirror (M1/M2 gates): 7.5 um units, reference 2 units, 1:2, pattern OROORO, ntap ring | 95.05 | 26.5 |
| mirror_n_w5_l0p13_f2_r1x4 | nmos bias mirror (M3/M4 gates): 10 um units, reference 1 unit, 1:4, pattern OOROO, ptap ring | 90.03 | 26.9 |
| res_rppd_50k_w0p5_s8_p1 | 50 kohm rppd: 8 units of 0.5 x 11.89 um in series, dummies, ptap ring | 178.11 | 20.0 |
| res_rppd_200_w2_s1_p4 | 200 ohm rppd load: 4 units of 2 x 5.90 um in parallel | 187.55 | 15.4 |
| res_rsil_25_w2_s1_p2 | 25 ohm rsil: 2 units of 2 x 13.06 um in parallel | 212.15 | 20.3 |
| mim_1p2p_u4_r2 | 1.2 pF cap_cmim: 4 units of 14.09 um square, 2 x 2, one top plate | 935.14 | 19.4 |
| mim_600f_u2x2 | two matched 0.6 pF cap_cmim, ABBA, straps above (A) and below (B) | 1306.24 | 57.4 |
| ring_ntap_mos_p_w2_l0p13_f2 | ntap ring around one pmos (2 um, 2 fingers), body = ring | 18.41 | 1.6 |

drc, lvs, pex ("rc" on every cell, the resistor and MIM arrays included), lef and rebuilt:
PASS on all ten cells; faults: 6 of 6 caught; SIGNOFF PASS (run on commit b99efd0).
The own checks (`make check`): structure PASS on the two pairs and two mirrors, LEF SIZE
against the GDS box PASS on all ten cells.

## Matched-pair mismatch (row pair_mismatch_pct, limit 0.5 %)

Both halves at equal terminal voltages; the gate voltage is searched for the bias current.

| corner | LNA pair: Id a / b (mA) | VSG (V) | mismatch (%) | nmos pair: Id a / b (uA) | mismatch (%) | row figure (%) |
|---|---|---|---|---|---|---|
| tt | 3.4018 / 3.3982 | 0.694 | 0.106 | 199.94 / 200.06 | 0.055 | 0.106 |
| ss_hot | 3.4016 / 3.3984 | 0.759 | 0.096 | 199.95 / 200.05 | 0.053 | 0.096 |
| ff_cold | 3.4020 / 3.3980 | 0.636 | 0.118 | 199.94 / 200.06 | 0.058 | 0.118 |

The schematic netlist gives 0 % at tt (`--schematic` run), so the figure is the layout's.

Hand estimate of the order, for the LNA pair: each side's Metal3 source bus is 1.525 um wide
with a unit pitch of 2.64 um, r = 0.103 ohm/sq x 2.64 / 1.525 = 0.18 ohm a pitch. With the
label at the bus centre, the B units (inner, 1.5 and 2.5 pitches out) sit one r x I_unit
further down their bus than the A units (0.5 and 3.5 out) on average: 0.18 ohm x 0.85 mA =
0.15 mV of VSG; at gm of about 25 mS (an assumed value, not simulated here) that is 3.8 uA,
0.11 %, against the 3.6 uA (0.106 %) simulated at tt. The sense agrees too: A draws more.

## Mirror ratio error (row mirror_error_pct, limit 1 %)

Output drain held at the input's drain voltage by an ideal E-source (bench only).

| corner | pmos 1:2: Iout (uA), Iin 425 uA | ratio error (%) | nmos 1:4: Iout (uA), Iin 133 uA | ratio error (%) | row figure (%) |
|---|---|---|---|---|---|
| tt | 850.11 | 0.013 | 531.80 | 0.038 | 0.038 |
| ss_hot | 850.10 | 0.012 | 531.81 | 0.036 | 0.036 |
| ff_cold | 850.12 | 0.014 | 531.79 | 0.040 | 0.040 |

The schematic netlist gives under 2e-5 % at tt (`--schematic` run).

Hand estimate for the nmos mirror: the shared Metal3 source bus is 1.333 um wide, unit pitch
1.62 um, r = 0.103 x 1.62 / 1.333 = 0.125 ohm a pitch. The reference sits at the label (the
centre); the output units 1 and 2 pitches out see 0.125 x 266 uA = 33 uV and 33 + 17 = 50 uV
of source drop, 42 uV on average, which lowers their current by gm/Id x 42 uV: 0.04 % at an
assumed gm/Id of 10 /V (not simulated here), against 0.038 % simulated, with the output low
in both.

## Resistor arrays (row res_error_pct, limit 2 %, tt)

R = 10 mV / I, far end and body at 0 V. Stated: the kit's formula at the drawn size,
R_unit = 260 ohm x l / (w + 0.006 um) + 2 x 35 ohm um / w for rppd (7 ohm, 4.5 ohm um and
0.01 um for rsil), the PCells' own R (tests/test_res_mim.py: 397 and 24.9 ohm at 0.5 x 0.5 um).

| cell | stated (ohm) | extracted (ohm) | error (%) | schematic (ohm) | layout - schematic |
|---|---|---|---|---|---|
| res_rppd_50k_w0p5_s8_p1 | 49995.9 | 49532 | 0.93 | 49423 | +109 ohm |
| res_rppd_200_w2_s1_p4 | 199.93 | 199.62 | 0.15 | 199.36 | +0.26 ohm |
| res_rsil_25_w2_s1_p2 | 25.000 | 25.226 | 0.91 | 24.879 | +0.35 ohm (+1.4 %) |

The extracted netlists carry the straps, contacts and buses as resistors (Magic's "rc"
extraction ran on these cells with no MOS in them); the kit's models take postsim=1 there
and drop their own head-contact part, so the difference to the schematic is the layout's.
The rsil array shows why that matters (review case 1, doc/design_review.rst): its wiring adds
1.4 % to 25 ohm, which a "c" netlist would not show.

Sizing: area per kohm, ring and dummies included: 3.6 um2/kohm for the 50 kohm rppd array
at 0.5 um width (50 kohm in 178 um2). Low values are set by width (current) rather than by
value: 200 ohm rppd at 8 um of width in 188 um2; 25 ohm rsil at 4 um in 212 um2.

## MIM arrays (row mim_error_pct, limit 5 %, tt)

C = Im(I) / (2 pi f V) at 10 MHz, top driven, every other port at 0 V. Stated:
C_unit = 1.5 fF/um2 x A + 0.04 fF/um x P (the model's CJ and CJSW; the PCell prints 74.6 fF for
6.99 um, test_res_mim.py).

| cell | stated (pF) | extracted (pF) | error (%) | schematic (pF) |
|---|---|---|---|---|
| mim_1p2p_u4_r2 | 1.2002 | 1.2095 | 0.78 | 1.2002 |
| mim_600f_u2x2, A | 0.6001 | 0.6204 | 3.38 | 0.6001 |
| mim_600f_u2x2, B | 0.6001 | 0.6197 | 3.26 | 0.6001 |

A against B: 0.11 % apart. The matched pair's 20 fF of excess is its straps: the A (B) top
strap on TopMetal1 runs over its own bottom strap on Metal5; moving the Metal5 strap out
from under would cut most of it (not done: the row holds with 1.6 % to spare).

Sizing: 779 um2/pF for the 1.2 pF array (the MIM alone is 667 um2/pF at 1.5 fF/um2: 86 %
of the cell is capacitor); 1088 um2/pF for the matched pair with its straps.

## Sign-off time

`taskset -c 0,1 signoff run signoff/prims.toml` (views already built), ten cells and six
faults: 96 s wall on commit b99efd0, 2026-12-23 (faults 83 s, drc 12 s, spec 9 s; the checks
overlap). Budget for the prims sign-off: 7 minutes (architecture section 10). Earlier: 9.6 s
on da477f1 (three cells, no faults), 56 s on dc6d771 (five cells, six faults).

## Not measured

- ring_ntap_mos_p_w2_l0p13_f2 has no bench; signoff notes it as a cell no bench measured.
  Its checks are drc, lvs, pex and lef.
- The resistor and MIM rows are measured at tt only, as the specification states.
