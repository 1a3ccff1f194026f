# Primitives: characterisation report

Figures from `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml BENCH
--corner C` on commit dc6d771, signoff 1.6c, 2026-12-23 (extracted netlists, parasitics "rc").
The pair's figures were first made on commit da477f1; the layout is the same at dc6d771 (its
LEF views are unchanged) and the runs there gave the same values.

## Cells

| cell | what | area_um2 | wiring_fF |
|---|---|---|---|
| pair_p_w7p5_l0p13_f4_u4_sep | LNA input pair M1/M2: pmos, 4 units x 4 fingers x 7.5 um a side (120 um), L 0.13 um, separate sources, ABBAABBA, ntap ring | 271.70 | 121.6 |
| pair_n_w2_l0p13_f2_u2_sh | small nmos pair: 2 units x 2 fingers x 2 um a side (8 um), shared source, ABBA, ptap ring | 50.98 | 12.2 |
| mirror_p_w3p75_l0p13_f2_r2x2 | pmos bias mirror (M1/M2 gates): 7.5 um units, reference 2 units, 1:2, pattern OROORO, ntap ring | 95.05 | 26.5 |
| mirror_n_w5_l0p13_f2_r1x4 | nmos bias mirror (M3/M4 gates): 10 um units, reference 1 unit, 1:4, pattern OOROO, ptap ring | 90.03 | 26.9 |
| ring_ntap_mos_p_w2_l0p13_f2 | ntap ring around one pmos (2 um, 2 fingers), body = ring | 18.41 | 1.6 |

drc, lvs, pex, lef and rebuilt: PASS on all five cells; faults: 6 of 6 caught (same run).
The own checks (`make check`): structure PASS on the two pairs and two mirrors, LEF SIZE
against the GDS box PASS on all five cells.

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

## Sign-off time

`taskset -c 0,1 signoff run signoff/prims.toml` (views already built), all checks with the six
faults: 56 s wall on commit dc6d771, 2026-12-23 (faults 46 s, drc 10 s, spec 7 s; the checks overlap). Budget for the prims sign-off: 7 minutes (architecture section 10). On commit
da477f1 (three cells, no faults) it was 9.6 s.

## Not measured yet

- ring_ntap_mos_p_w2_l0p13_f2 has no bench; signoff notes it as a cell no bench measured.
  Its checks are drc, lvs, pex and lef.
- Resistor and MIM arrays: not built (signoff/pending).
