# LNA and bias cells

The LNA cell (`Lna` in sugiweave/cells/lna.py) is the noise-cancelling LNA: M1/M2 in common
gate, M3/M4 in common source, with cross-coupled gates. It is built from the library cells
at the design point of design/lna.toml:

    python3 -m sugiweave.cells.lna spice design/lna.toml [REPLICA_SCALE]

The Makefile writes build/spice/lna.spice this way. The LNA and its bias cell exist as
schematics only. Neither draws a layout yet, so this page has no picture. The figures of
the design (operating point, gain, match, noise, linearity) are in
[reports/lna.md](../../reports/lna.md), and the design point's analysis in
[reports/lna-analysis.md](../../reports/lna-analysis.md).

## LNA subcircuit

| port | connects to |
|---|---|
| vdd | supply, M1/M2 body and the bias cell |
| vss | ground, M3/M4 sources and body, the loads, every resistor body and the bias cell |
| inp | M1's source, the bottom plates of C4 and C2 |
| inn | M2's source, the bottom plates of C3 and C1 |
| outp | M1's and M3's drains, R5 |
| outn | M2's and M4's drains, R6 |

| instance | cell | connections |
|---|---|---|
| XM12 | input pair (pmos, separate sources) | da outp, db outn, ga g1, gb g2, sa inp, sb inn, b vdd |
| XM34 | gm pair (nmos, shared source) | da outp, db outn, ga g3, gb g4, s vss, b vss |
| XR5, XR6 | load | outp or outn to vss |
| XC3, XC4 | cap_x | g1 to inn, g2 to inp |
| XC1, XC2 | cap_y | g3 to inn, g4 to inp |
| XR1, XR2 | gate_res_x | g1 and g2 to vbp |
| XR3, XR4 | gate_res_y | g3 and g4 to vbn |
| XBIAS | bias | vdd, vss, vbp, vbn |

The MIM bottom plates (Metal5, the larger parasitic) face the inputs and the top plates the
gates. g1 to g4, vbp and vbn are internal nets.

After its subcircuits the netlist states one `.param` line for the op bench's probe devices:
the finger width and length of each pair, the width and length of one load unit, and the
load's string count (lna_m1_finger_w, lna_m1_l, lna_m3_finger_w, lna_m3_l, lna_load_w,
lna_load_l, lna_load_strings). benches/lna/op.sp reads them, so the probes follow the cell,
and an extracted netlist must carry the same line. A load of more than one unit in series
raises, because a probe is one unit.

## Design point

`Lna.from_design` reads these keys of design/lna.toml. The other keys there (currents,
voltages, the budget and the predicted figures) belong to the analysis, and the cell does
not read them.

| key | part | how it is used |
|---|---|---|
| m1.w, m1.l, m1.fingers | input pair | fingers split into 4 units a side if they fit, else 2, each of an even finger count, finger width w / fingers |
| m3.w, m3.l, m3.fingers | gm pair | the same split, shared source |
| loads.r5_ohm | load | rppd, 2 um wide, round(1 kohm / r5) strings in parallel (at least 1) |
| gates.cx_pf, gates.cy_pf | cap_x, cap_y | MIM arrays of 4 units in 2 rows |
| gates.rx_kohm, gates.ry_kohm | gate_res_x, gate_res_y | rppd, 0.5 um wide, round(R / 6.25 kohm) units in series |
| bias.pmos_replica_w, bias.nmos_replica_w | bias replicas | one-finger devices at L of m1 and m3 |
| bias.sink_ratio, bias.source_ratio, bias.r_ref | bias mirrors and reference | as given |

REPLICA_SCALE (the bias study, `make bias-study`) multiplies each replica's width and finger
count and both mirror ratios. The LNA raises for parts of the wrong type or kit, for an
input pair with a shared source and for a gm pair without one.

## Bias cell

The bias cell (`Bias` in sugiweave/cells/bias.py) is a beta-multiplier reference with a
start-up, two long-channel mirrors and the diode replicas of M1 and M3. The reference current
Ib is set by the difference of the gate voltages of a one-unit nmos diode and a `k`-unit
device over r_ref. The nmos mirror sinks sink_ratio x Ib out of the pmos replica (vbp), and
the pmos mirror feeds source_ratio x Ib into the nmos replica (vbn). During start-up, S3
holds su high until the reference runs and S2 pulls it down. Meanwhile S1 pulls the pmos
gates low.

| port | connects to |
|---|---|
| vdd | supply, pmos sources and bodies |
| vss | ground, nmos sources and bodies, r_ref |
| vbp | the pmos replica's gate and drain, to R1/R2 |
| vbn | the nmos replica's gate and drain, to R3/R4 |

| instance | cell | d, g, s (or ports) |
|---|---|---|
| XMN | nmos mirror, unit_n, 1:sink_ratio | iin nr, iout vbp, s vss |
| XMP | pmos mirror, unit_p, 1:source_ratio | iin nl, iout vbn, s vdd |
| XRREF | r_ref, rppd 1 um wide | rs to vss |
| XP2 | unit_p in a ring | nr, nl, vdd |
| XN1 | k units of unit_n in a ring | nl, nr, rs |
| XS3 | pmos 0.5 / 10 um in a ring | su, vss, vdd |
| XS2 | nmos 1 / 1 um in a ring | su, nr, vss |
| XS1 | nmos 1 / 0.5 um in a ring | nl, su, vss |
| XRP | pmos_replica in a ring | vbp, vbp, vdd |
| XRN | nmos_replica in a ring | vbn, vbn, vss |

Every pmos body is on vdd and every nmos body on vss. nr, nl, rs and su are internal nets.

| field | unit | default | meaning |
|---|---|---|---|
| pmos_replica | | pmos 7.5 um, 0.13 um, 1 finger | diode replica of M1 |
| nmos_replica | | nmos 3.75 um, 0.13 um, 1 finger | diode replica of M3 |
| unit_n | | nmos 10 um, 2 um, 2 fingers | unit of the nmos mirror and of N1 |
| unit_p | | pmos 10 um, 1 um, 2 fingers | unit of the pmos mirror and P2 |
| r_ref | ohm | 3.9k | reference resistor |
| r_split | | 1 | r_ref as r_split strings of r_split units |
| k | | 4 | units of N1 |
| sink_ratio | | 8 | nmos mirror ratio |
| source_ratio | | 6 | pmos mirror ratio |

The design point sets the replicas, the ratios and r_ref, and the other fields keep their
defaults. The LNA's own fields (input_pair, gm_pair, load, gate_res_x, gate_res_y, cap_x,
cap_y, bias) have defaults too, but the build always takes them from design/lna.toml.
