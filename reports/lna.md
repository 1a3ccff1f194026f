# LNA on the schematic

The LNA cell (sugiweave/cells/lna.py) is built from the library at the design point of
design/lna.toml. Its netlist, build/spice/lna.spice, holds only kit devices: no ideal source
stays in the block. Every figure below comes from `signoff run signoff/lna.toml` on commit
7aeb98a (SIGNOFF OPEN: the layout is not drawn, so each row is met or missed only on the
schematic) and from `signoff sim signoff/lna.toml BENCH --schematic` on the same commit for
the figures no row names. The noise, two-tone, transient, NF-proof and m3_quarter sections
come from `signoff run signoff/lna.toml` on commit 8cb17b3, at the same design point, and
from the logs of that run.

## Parts

| instance | cell | size |
|---|---|---|
| M1, M2 | pair_p_w7p5_l0p13_f4_u4_sep | 120 / 0.13 um a side, 4 units of 4 fingers, separate sources |
| M3, M4 | pair_n_w7p5_l0p13_f2_u4_sh | 60 / 0.13 um a side, 4 units of 2 fingers, shared source |
| R5, R6 | res_rppd_500_w2_s1_p2 | 500 ohm, two 2 um strings |
| R1 to R4 | res_rppd_100k_w0p5_s16_p1 | 100 kohm, 16 units of 0.5 um |
| C1 to C4 | mim_1p2p_u4_r2 | 1.2 pF, bottom plate on the input |
| bias | bias_p7p5f1_n3p75f1_un10x2f2_up10x1f2_r3p9k_k4_8x6 | reference, start-up, two mirrors, two replicas |

The design point moved M3 from 6 fingers of 10 um to 8 fingers of 7.5 um, since a pair cell
needs an even number of units with an even number of fingers each. The hand analysis was
run again at that size (reports/lna-analysis.md). Its figures changed by under 0.05 dB.

## Bias

The bias cell (sugiweave/cells/bias.py) is a beta multiplier. A one-unit nmos diode and a
four-unit device with 3.9 kohm of rppd in its source carry the same current Ib, set by the
difference of their gate voltages. Ib is about 25 uA (bias_ma / 16). The diode is the
reference unit of a 1:8 nmos mirror (L 2 um) that sinks the pmos replica's current, and the
pmos diode of the loop is the reference unit of a 1:6 pmos mirror (L 1 um) that feeds the
nmos replica. The replicas are single devices at 1/16 of M1's and M3's width (7.5 um and
3.75 um, L 0.13 um). They set the gates through R1 to R4. A start-up branch pulls the pmos
gates low until the loop runs.

We chose this with the benches. At 1.2 V the reference holds M1's current over the five
corners within -2.9 % to +1.9 % (3.31 to 3.48 mA), because the rppd spread (wcs at ss_hot,
bcs at ff_cold) works against the temperature slope of the gate-voltage difference, so idd
stays within 7.00 to 7.36 mA. With the supply, the current follows VDD. At tt, I1 is 3.07,
3.41 and 3.74 mA at 1.08, 1.2 and 1.32 V. The reference gives about ±7 % of that (bias_ma
0.379 to 0.435 mA), and M1's drain voltage, which the diode replica does not see, gives the
rest. The review (V9) found that a VDS-tracking servo held M1's current within 0.7 % but
left M1 short of headroom at 1.08 V. We did not run a servo here. With this bias, M1 keeps
0.40 V of saturation margin and M3 0.16 V at ss_hot.

The bias draws 0.40 to 0.41 mA, of which the replicas take about 0.35 mA and the reference
loop and start-up the rest.

## Operating point at every corner

Each corner at its own supply. The hand model holds the currents at 3.4 and 2.5 mA.

| corner | vdd V | I1 mA | I3 mA | outp V | hand outp V | M1 margin V | hand | M3 margin V | hand | idd mA | idd at 1.2 V mA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 3.411 | 2.502 | 0.455 | 0.450 | 0.474 | 0.479 | 0.228 | 0.224 | 7.229 | 7.229 |
| ss_hot | 1.08 | 3.100 | 2.387 | 0.395 | 0.499 | 0.399 | 0.284 | 0.161 | 0.265 | 6.598 | 7.310 |
| ff_cold | 1.32 | 3.672 | 2.522 | 0.516 | 0.403 | 0.557 | 0.678 | 0.302 | 0.186 | 7.751 | 7.005 |
| sf | 1.2 | 3.476 | 2.533 | 0.472 | 0.450 | 0.456 | 0.480 | 0.248 | 0.227 | 7.365 | 7.365 |
| fs | 1.2 | 3.343 | 2.472 | 0.436 | 0.450 | 0.496 | 0.479 | 0.209 | 0.223 | 7.089 | 7.089 |

M2 and M4 read the same as M1 and M3. The margins are VDS - Vdsat of one unit, Vdsat
from the PSP device (op bench). outp moves the other way from the hand table at ss_hot and
ff_cold, because there the real currents follow the supply.

## Gain and input match

| corner | gain_min_db | gain at 700 MHz dB | hand gain at 700 MHz dB | s11_max_db | S11 at 700 MHz dB | S11 from hand R_IN dB |
|---|---|---|---|---|---|---|
| tt | 20.02 | 20.48 | 22.91 | -8.54 | -9.88 | -14.09 |
| ss_hot | 19.52 | 20.08 | 22.35 | -8.37 | -9.07 | -10.41 |
| ff_cold | 20.40 | 20.78 | 23.27 | -8.64 | -10.74 | -18.44 |
| sf | 20.21 | 20.67 | 23.09 | -8.46 | -9.89 | -14.50 |
| fs | 19.89 | 20.36 | 22.82 | -8.60 | -9.89 | -13.76 |

The last column is the resistive match that the analysis's R_IN alone gives, (2 R_IN - 50) /
(2 R_IN + 50), because the balun shows the source twice one side's resistance.

The gain row (16 dB) is met with 3.5 dB to spare. S11 misses -10 dB at every corner, worst
at 1.7 GHz. At 700 MHz the simulated R_IN of 44.45 ohm alone would give -11.06 dB at tt, and the
input capacitance takes it to -9.88 dB. At ss_hot it misses at 700 MHz as well, where the hand analysis puts R_IN highest (46.6 ohm). This is review
V8, and the design point must be chosen again with S11(f) in the analysis.

## Noise figure

Bench noise runs `.noise` from the source to v(outp,outn) at 1 MHz steps over the band.
The source resistor is noiseless (`noisy=0`), so inoise holds only the cell's noise, and
F = 1 + inoise^2 / (4 k 290 K 50 ohm) keeps the 290 K reference at every corner. The highest
NF is at the band's low edge at every corner, where the flicker noise of the 0.13 um
devices and the gate-bias resistors count most.

| corner | nf_max_db (170 MHz) | NF at 708 MHz dB | NF at 1700 MHz dB | hand NF at 170 MHz dB |
|---|---|---|---|---|
| tt | 3.43 | 3.01 | 3.00 | 3.30 |
| ss_hot | 3.96 | 3.58 | 3.58 | 3.81 |
| ff_cold | 2.83 | 2.39 | 2.37 | 2.73 |
| sf | 3.41 | 2.99 | 2.98 | 3.29 |
| fs | 3.44 | 3.03 | 3.02 | 3.31 |

The last column is reports/lna-analysis.md's. The nf_db row (4.5 dB) is met with 0.54 dB to
spare at ss_hot. Over 40 mismatch samples at tt (row nf_mc_db) NF stays within 3.41 to
3.45 dB (sigma 0.012 dB). The 3 dB stretch row is missed at every corner but ff_cold.

## Noise figure against the hand analysis

Bench nf_proof (sugiweave/analysis/nf_proof.py) reads every core device's PSP operating
point from one run, summed over the four units of each side, and the resistors and
capacitors of the cell at the corner from copies of them in the same deck. It evaluates the
hand analysis's noise factor (sugiweave/analysis/model.py) with those values and sets it
beside `.noise` of the same deck at 170 and 708 MHz. Row proof_nf_db holds the larger
difference to 0.3 dB at every corner.

| corner | simulated 170 MHz dB | hand 170 MHz dB | simulated 708 MHz dB | hand 708 MHz dB | proof_nf_db |
|---|---|---|---|---|---|
| tt | 3.43 | 3.31 | 3.01 | 2.90 | 0.117 |
| ss_hot | 3.96 | 3.85 | 3.58 | 3.46 | 0.120 |
| ff_cold | 2.83 | 2.72 | 2.39 | 2.29 | 0.107 |
| sf | 3.41 | 3.30 | 2.99 | 2.87 | 0.116 |
| fs | 3.44 | 3.33 | 3.03 | 2.91 | 0.117 |

The row is met, but the agreement is partly two errors that offset each other. A breakdown
of `.noise` by source at tt (a run outside CI) shows that the hand model leaves out the
induced gate noise and the gate-resistance noise of M3 and M4, about 0.145 of F - 1. It also
gives M3's and M4's channel noise a larger share than the simulation (0.379 against 0.324 a
side at 708 MHz), because its gate networks take C_gg to ground and leave out the feedback
through C_gd, the same fault that puts A_x at 0.89 where the simulation has 0.45 (review V7).
The analysis is repaired in the next issue and the proof must hold there too.

## Two-tone intercept

Bench iip3 drives two tones of equal available power at 708 and 720 MHz, at -35 and then
-30 dBm a tone. The transient starts from the operating point, settles for 100 ns and keeps
one 83.33 ns period of the 12 MHz grid at a fixed step of 5.21 ps, so both tones and both
IM3 products (696, 732 MHz) fall on bins of one DFT (sugiweave/measure/iip3.py). The tone
power is read from the EMF's own spectrum. Each product's intercept is taken against its own
tone, and iip3_dbm is the lowest of the four. The slope follows the product that is larger at
-30 dBm, and the spread is the difference of the worse intercepts at the two levels.

| corner | IIP3 696 / 732 MHz at -35 dBm | at -30 dBm | iip3_dbm | im3_slope dB/dB | iip3_delta_db | floor margin dB |
|---|---|---|---|---|---|---|
| tt | -1.82 / -1.78 | -2.12 / -2.07 | -2.12 | 3.12 | 0.31 | 44.5 |
| ss_hot | -4.98 / -4.95 | -5.24 / -5.21 | -5.24 | 3.09 | 0.26 | 52.4 |
| ff_cold | 1.45 / 1.49 | 1.18 / 1.26 | 1.18 | 3.11 | 0.27 | 37.3 |
| sf | -1.29 / -1.26 | -1.60 / -1.55 | -1.60 | 3.12 | 0.31 | 43.0 |
| fs | -2.46 / -2.43 | -2.77 / -2.72 | -2.77 | 3.12 | 0.31 | 46.4 |

IIP3 misses 0 dBm at every corner but ff_cold, by 5.24 dB at ss_hot, where M1 has the
least headroom at 1.08 V. This is review V8 (-1.5 dBm at tt there, with another bench), and
the design point is chosen again with IIP3 in the analysis. The slope and the spread meet
their rows, so the two levels lie in the weakly nonlinear region.

The floor margin is the weaker IM3 product over the largest bin within 20 bins of the
products that no mixing product of the tones under order 21 reaches (456-588 and
840-972 MHz). The post gives no intercept under 30 dB, and row im3_floor_margin_db prints the
margin at every corner. In trial runs at tt (outside CI) the floor fell as the window started
later and hardly moved with the step, so it comes from settling, not from the integration. A trial of the same deck at tt and
-35 dBm with a 2.08 ps step (outside CI) moved the IM3 products by 0.09 and 0.14 dB, so the
intercepts by under 0.07 dB, for 2.4 times the run time.

## Transient gain

Bench tran drives a 708 MHz sine of -40 dBm available and sets the gain of one DFT period
against the ac gain of the same deck (row gain_proof_db, 0.5 dB).

| corner | ac gain dB | transient gain dB | gain_delta_db |
|---|---|---|---|
| tt | 20.482 | 20.480 | 0.0012 |
| ss_hot | 20.073 | 20.071 | 0.0025 |
| ff_cold | 20.776 | 20.775 | 0.0005 |
| sf | 20.667 | 20.666 | 0.0011 |
| fs | 20.354 | 20.352 | 0.0014 |

## M3 at a quarter of its width

The patch tests/faults/m3_quarter.patch ties M3's pair side off and puts one device of a
quarter of its fingers in its place. Its three entries run the NF row, the gain row and M1's
saturation margin on the patched schematic. The fault lifts outp by about 0.5 V. M1's margin
falls under the row's 0.1 V at every corner and below zero at three, which
m3_quarter_headroom catches. The NF and gain entries
are not caught and are listed, as the hand analysis predicted for NF.

| corner | gain_min_db clean / fault | hand fault gain dB | NF max clean / fault dB | hand fault NF 170 MHz dB | outp under the fault V | M1 margin under the fault V |
|---|---|---|---|---|---|---|
| tt | 20.02 / 18.08 | 21.03 | 3.43 / 3.49 | 3.33 | 0.951 | -0.010 |
| ss_hot | 19.52 / 16.88 | 18.86 | 3.96 / 4.17 | 4.06 | 0.876 | -0.070 |
| ff_cold | 20.40 / 19.22 | 22.52 | 2.83 / 2.77 | 2.66 | 1.001 | 0.085 |
| sf | 20.21 / 18.09 | 21.23 | 3.41 / 3.46 | 3.30 | 0.966 | -0.026 |
| fs | 19.89 / 18.14 | 20.91 | 3.44 / 3.51 | 3.35 | 0.935 | 0.009 |

The gain and NF columns under the fault are the fault runs' rows. outp and the margin come
from `signoff sim signoff/lna.toml op` on a netlist built from a patched copy, at each
corner's own supply. NF rises by at most 0.21 dB (ss_hot), under the review's 0.27 dB, and
gain falls by 1.2 to 2.6 dB, less than the 4.7 dB of the first hand estimate.

## Hand analysis against the whole LNA at tt

Bench op_proof (sugiweave/analysis/op_proof.py) runs the schematic at tt and sets each
figure beside design/lna.toml's. R_IN is 1 / Re(Y) of one side at 700 MHz with the 300 fF
pad taken off. M3's current is M1's less R5's, which tests/test_op_proof.py holds to the
sum of M3's PSP units within 0.1 %.

| figure | hand | simulated | difference | row bound |
|---|---|---|---|---|
| I1 | 3.4 mA | 3.411 mA | 0.31 % | 2 % |
| I3 | 2.5 mA | 2.502 mA | 0.07 % | 2 % |
| outp | 0.450 V | 0.455 V | 4.6 mV | 20 mV |
| R_IN | 37.33 ohm | 44.45 ohm | 19.1 % | 5 % |
| A_x | 0.890 | 0.451 | 49.4 % | 5 % |
| A_y | 0.938 | 0.675 | 28.0 % | 5 % |
| gain at 700 MHz | 22.91 dB | 20.48 dB | 2.43 dB | 0.5 dB |

The bias meets the design point. The analysis's coupling gains miss, as review V7 found (C_gs1
ties M1's gate to its moving source, C_gd1 to outp), and R_IN and the gain miss with them.
The four rows stay in signoff/pending until the analysis writes the nodal equation at each
gate.

## Start-up

Bench startup ramps the supply from 0 V to VDD in 1 us with every node at 0 V. M1's current
first reaches 90 % of its operating point at 0.96 us (tt), 1.10 us (ss_hot), 0.89 us
(ff_cold), 0.95 us (sf) and 0.97 us (fs), and 3 us after the ramp it equals the operating
point within 0.0002 %. Rows startup_time_us (2 us) and startup_error_pct (1 %) hold it.

## Mismatch

Over 40 fixed-seed samples at tt (`signoff sim signoff/lna.toml op --schematic --samples
40`, and the gain_mc_db row), the gain stays within 19.87 to 20.16 dB (sigma 0.058 dB), but
the bias spreads: I1 sigma 0.098 mA (2.9 %), I3 sigma 0.116 mA (4.6 %), outp 0.398 to
0.531 V (sigma 33 mV), idd 6.82 to 7.78 mA and M3's margin down to 0.154 V. I1 and I2 move
together (correlation 0.95 over the samples), so the spread is in the shared bias, and the
differential output and CMRR see little of it. The op bench sums all four units of M3 and
of M4 (commit 7aeb98a took four times one unit, which under mismatch read I3's sigma as
4.9 %).

`make bias-study` takes the spread apart. It runs 100 samples of the kit's MOS mismatch
with every device but one group set to mm_ok=0, and 100 of the resistors' mismatch alone
(sugiweave/analysis/mismatch_parts.py, commit 7aeb98a):

| mismatch in | sigma of I1 % | sigma of the bias current % |
|---|---|---|
| the two replicas | 2.08 | 0.06 |
| the two long-channel mirrors | 1.64 | 1.74 |
| the reference loop and start-up | 1.01 | 1.11 |
| M1 to M4 | 0.87 | 0 |
| the resistors | 0.54 | 0.64 |
| every MOS device together | 2.36 | 1.91 |

The parts' root-sum-square (3.01 %) exceeds the whole (2.36 %), so the parts are not
independent in these draws, and we take only the ranking from the table. The replicas lead
because the kit draws a length error of 2 nm sigma once for each instance, which is 1.5 % of
0.13 um whatever the width. The same study doubled the replicas (two fingers each, with
1:16 and 1:12 mirrors): I1's sigma read 0.102 mA over 40 samples, no better within the
samples' 11 % uncertainty, for 0.36 mA more supply current (idd 7.73 mA at sf). We kept the
1/16 replicas. Splitting the replicas into more instances, and larger mirror units, are the
next steps when a row holds the spread.

The long-channel mirrors in the bias (1:8 and 1:6 at about 25 uA a unit) run below the
currents at which the catalog's long mirrors are characterised (106.25 and 33.25 uA a unit),
so their own sigma is measured only through this table.

## Sign-off run

`taskset -c 0,1 signoff run signoff/lna.toml` took 3 min 56 s on two cores (commit 8cb17b3),
against the LNA's share of 22 minutes. Of that, the iip3 bench takes about 50 s a corner
(two 183 ns transients at a 5.21 ps step); the spec check took 228 s and the fault check 7 s.
The run covers op at five corners at their own supply and at 1.2 V, ac and noise at five
corners and 40 samples, sp, noise, iip3, tran, startup and nf_proof at five corners, op_proof
at tt, and the three m3_quarter entries. On commit 7aeb98a, with op, ac, sp, startup and
op_proof only, it took 12 s. A whole `bash .ci/run` on a clean clone of commit 8cb17b3 with an
empty HOME, pinned to two cores, took 13 min 2 s, of which the prims sign-off's fault check
alone took 341 s.
