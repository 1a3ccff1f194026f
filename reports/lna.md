# LNA on the schematic

The LNA cell (sugiweave/cells/lna.py) is built from the library at the design point of
design/lna.toml, which the small-signal analysis chose (reports/lna-analysis.md). Its
netlist, build/spice/lna.spice, holds only kit devices, and no ideal source stays in the
block.

The layout is not drawn yet, so each row is met or missed on the schematic only, and the
sign-off is OPEN. Every figure below comes from `signoff run signoff/lna.toml` on commit
22b0053 (SIGNOFF OPEN) and from the logs of that run, unless a section names another run.
The "8cb17b3 run" is the same command at the previous design point.

## Rows against their limits

On the schematic every row is met, apart from the stretch rows, the area row, which waits
for the layout, and the two start-up time rows, missed at ss_hot (see Start-up). These rows
have the least to spare:

| row | limit | worst corner | spare | 8cb17b3 run at that corner |
|---|---|---|---|---|
| gain_db | 16 dB | ss_hot | 1.16 dB | 19.52 dB |
| s11_db | -10 dB | ss_hot | 1.19 dB | -8.37 dB |
| nf_db | 4.5 dB | ss_hot | 0.52 dB | |
| iip3_dbm | 0 dBm | ss_hot | 3.29 dB | -5.24 dBm |
| idd_ma | 8 mA at 1.2 V | sf | 0.64 mA | |
| startup_time_us | 1 us after the ramp | ss_hot | missed by 0.16 us | |
| im3_floor_margin_db | 30 dB | ff_cold | 2.9 dB | |

The startup_time_us line comes from the start-up runs of commit ae62d31 (see Start-up). The
8cb17b3 run timed a different start, from the ramp's beginning without the hold.

The stretch rows are not met. nf_stretch_db and iip3_stretch_dbm are missed on the
schematic, and cmrr_db is not measured because the CMRR bench is not built yet.

## Parts

| instance | cell | size |
|---|---|---|
| M1, M2 | pair_p_w7p5_l0p13_f4_u4_sep | 120 / 0.13 um a side, 4 units of 4 fingers, separate sources |
| M3, M4 | pair_n_w5p5_l0p13_f4_u4_sh | 88 / 0.13 um a side, 4 units of 4 fingers, shared source |
| R5, R6 | res_rppd_225_w2_s1_p4 | 225 ohm, four 2 um strings |
| R1 to R4 | res_rppd_100k_w0p5_s16_p1 | 100 kohm, 16 units of 0.5 um |
| C3, C4 | mim_2p5p_u4_r2 | 2.5 pF onto M1's and M2's gates, bottom plate on the input |
| C1, C2 | mim_1p2p_u4_r2 | 1.2 pF onto M3's and M4's gates, bottom plate on the input |
| bias | bias_p7p5f1_n5p5f1_un10x2f2_up10x1f2_r3p9k_k4_8x4 | reference, start-up, two mirrors, two replicas |

Against the previous point, R5 fell from 500 to 225 ohm and M3's current from 2.5 to
1.46 mA (its mirror from 6 to 4 times the reference). W3 rose from 60 to 88 um and C3 from
1.2 to 2.5 pF. The capacitors, gate resistors and pairs take an estimated 7922 um2 (5756 um2
before).

## Bias

The bias cell (sugiweave/cells/bias.py) is a beta multiplier. A one-unit nmos diode and a
four-unit device with 3.9 kohm of rppd in its source carry the same current Ib, set by the
difference of their gate voltages. The diode is the reference unit of a 1:8 nmos mirror
(L 2 um) that sinks the pmos replica's current. The pmos diode of the loop is the reference
unit of a 1:4 pmos mirror (L 1 um) that feeds the nmos replica.

The replicas are single devices at 1/16 of M1's and M3's width (7.5 um and 5.5 um,
L 0.13 um), and they set the gates through R1 to R4. A start-up branch pulls the pmos gates
low until the loop runs. The bias draws 0.35 to 0.36 mA.

M1's current follows the supply, because its drain voltage moves with the supply and the
diode replica does not see it. I1 is 3.08 mA at ss_hot (1.08 V) and 3.75 mA at ff_cold
(1.32 V). The analysis takes this from a run of the bias cell alone and from the devices'
I-V curves (sugiweave/analysis/operating.py), so its DC point follows the bias at every
corner.

## Operating point at every corner

Each corner runs at its own supply. A "hand" column gives design/lna.toml's prediction for
that corner.

| corner | vdd V | I1 mA | hand | I3 mA | hand | outp V | hand | M1 margin V | hand | M3 margin V | hand | idd mA | idd at 1.2 V mA | hand |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 3.428 | 3.429 | 1.464 | 1.464 | 0.442 | 0.442 | 0.486 | 0.486 | 0.265 | 0.265 | 7.216 | 7.216 | 7.217 |
| ss_hot | 1.08 | 3.077 | 3.076 | 1.418 | 1.418 | 0.413 | 0.413 | 0.381 | 0.381 | 0.227 | 0.228 | 6.502 | 7.235 | 7.234 |
| ff_cold | 1.32 | 3.753 | 3.755 | 1.454 | 1.454 | 0.465 | 0.464 | 0.607 | 0.608 | 0.300 | 0.300 | 7.866 | 7.072 | 7.075 |
| sf | 1.2 | 3.499 | 3.499 | 1.473 | 1.473 | 0.456 | 0.456 | 0.471 | 0.471 | 0.282 | 0.282 | 7.361 | 7.361 | 7.362 |
| fs | 1.2 | 3.355 | 3.355 | 1.458 | 1.458 | 0.427 | 0.427 | 0.504 | 0.504 | 0.248 | 0.248 | 7.064 | 7.064 | 7.064 |

M2 and M4 read the same as M1 and M3, and row dc_offset_mv reads under 0.001 mV. The margins
are VDS - Vdsat of one finger. The op bench takes Vdsat from probe devices, one finger of M1
to M4 whose terminals E-sources hold at the core's node voltages, and I3 as I1 less the
current of a probe load string times the four strings. The bench names no device of the
LNA, so it runs on an extracted netlist as well, provided g1 to g4 are labelled in the top
cell. tests/test_op_probes.py holds the probes to the PSP devices' own figures at the five
corners. The margins agree to under 0.001 mV and I3 to under 0.001 %. A probe at twice the
finger width reads 4.0 mV (M1) and 7.6 mV (M3) off, so the 1 mV bound in the test sees a
probe that does not match its device.

## Gain and input match

| corner | gain_min_db | hand | gain at 700 MHz dB | hand | s11_max_db | hand | S11 at 700 MHz dB |
|---|---|---|---|---|---|---|---|
| tt | 17.59 | 17.59 | 17.91 | 17.91 | -11.98 | -11.84 | -16.77 |
| ss_hot | 17.16 | 17.16 | 17.55 | 17.56 | -11.19 | -11.03 | -13.93 |
| ff_cold | 18.03 | 18.01 | 18.29 | 18.27 | -12.28 | -12.16 | -19.09 |
| sf | 17.82 | 17.81 | 18.14 | 18.13 | -11.96 | -11.82 | -17.10 |
| fs | 17.44 | 17.44 | 17.77 | 17.76 | -11.98 | -11.83 | -16.49 |

The worst gain and the worst S11 both fall at 1.7 GHz at every corner. S11 at the band's top
is set by the input capacitance and by M1's output conductance. Of the input capacitance,
C_gs1 and C_gd1 (through the cross-coupled gate) and the pad take the most. The output
conductance carries the output swing back to the input.

## Output balance

Bench ac also prints the balance of v(outp) against -v(outn) over the band. On the schematic
both halves are the same, so rows balance_amp_db (0.5 dB) and balance_phase_deg (3 degrees)
read under 1e-8 dB and 1e-7 degrees at every corner. Together those limits put the
common-mode part of the output 28 dB under the differential part. `signoff sim signoff/lna.toml ac
--schematic` also runs the 40 mismatch samples of row gain_mc_db at each of the five corners,
and over those 200 runs the balance reaches 0.14 dB and 0.44 degrees. The rows are
there for the layout, whose routing must keep the halves alike.

`make check-symmetry` maps the LNA netlist onto itself under the swap of inp/inn, outp/outn,
g1/g2 and g3/g4, and checks that every gate of the two pairs is fed through a capacitor from
the input of the other half (sugiweave/checks/symmetry.py).

## Noise figure

Bench noise runs `.noise` from the source to v(outp,outn) at 1 MHz steps over the band, with
the source resistor noiseless, so F = 1 + inoise^2 / (4 k 290 K 50 ohm). The highest NF is at
the band's low edge at every corner, where flicker noise and the gate-bias resistors count
most.

| corner | nf_max_db (170 MHz) | hand | NF at 708 MHz dB | NF at 1700 MHz dB |
|---|---|---|---|---|
| tt | 3.45 | 3.42 | 3.17 | 3.18 |
| ss_hot | 3.98 | 3.96 | 3.72 | 3.74 |
| ff_cold | 2.82 | 2.80 | 2.54 | 2.54 |
| sf | 3.41 | 3.39 | 3.13 | 3.14 |
| fs | 3.47 | 3.44 | 3.19 | 3.21 |

The hand column is the small-signal netlist's. It leaves out the induced gate noise of M3
and M4 and reads 0.02 to 0.03 dB low.

## Noise figure against the hand analysis

Bench nf_proof (sugiweave/analysis/nf_proof.py) reads every core device's PSP operating
point from one run. It evaluates the mid-band hand noise factor (sugiweave/analysis/model.py)
with those values and sets it beside `.noise` of the same deck at 170 and 708 MHz. Row
proof_nf_db holds the larger difference to 0.3 dB at every corner.

| corner | simulated 170 MHz dB | hand 170 MHz dB | simulated 708 MHz dB | hand 708 MHz dB | proof_nf_db |
|---|---|---|---|---|---|
| tt | 3.45 | 3.38 | 3.17 | 3.10 | 0.067 |
| ss_hot | 3.98 | 3.92 | 3.72 | 3.65 | 0.071 |
| ff_cold | 2.82 | 2.76 | 2.54 | 2.48 | 0.059 |
| sf | 3.41 | 3.35 | 3.13 | 3.07 | 0.067 |
| fs | 3.47 | 3.41 | 3.19 | 3.13 | 0.068 |

## Two-tone intercept

Bench iip3 drives two tones of equal available power at 708 and 720 MHz, first at -30 and
then at -25 dBm a tone. The transient settles for 100 ns and keeps one 83.33 ns period of the
12 MHz grid at a fixed step of 5.21 ps. Both tones and both IM3 products (696, 732 MHz)
therefore fall on bins of one DFT (sugiweave/measure/iip3.py). Each product's intercept is
taken against its own tone, and iip3_dbm is the lowest of the four.

| corner | IIP3 696 / 732 MHz at -30 dBm | at -25 dBm | iip3_dbm | hand | im3_slope dB/dB | iip3_delta_db | floor margin dB |
|---|---|---|---|---|---|---|---|
| tt | 6.59 / 6.66 | 6.15 / 6.25 | 6.15 | 6.71 | 3.17 | 0.43 | 39.0 |
| ss_hot | 3.80 / 3.85 | 3.29 / 3.35 | 3.29 | 4.04 | 3.20 | 0.51 | 45.1 |
| ff_cold | 9.34 / 9.47 | 8.98 / 9.14 | 8.98 | 9.29 | 3.14 | 0.36 | 32.9 |
| sf | 6.87 / 6.95 | 6.47 / 6.56 | 6.47 | 6.96 | 3.16 | 0.40 | 38.1 |
| fs | 6.23 / 6.31 | 5.76 / 5.85 | 5.76 | 6.39 | 3.19 | 0.47 | 39.9 |

The hand column is the Volterra prediction from the devices' Taylor coefficients. It is
small-signal, so it gives one figure a corner. It lies within 0.25 dB of the bench at
-30 dBm at every corner. At ss_hot it lies 0.75 dB over the row's figure, because -25 dBm
already compresses the tones by about 0.5 dB there. By the analysis, M3 and M4 carry about
0.58 of the IM3 at ss_hot and M1 and M2 the rest, mostly through the drain-voltage terms of
M3 on outp.

The tones moved from -35 and -30 dBm to -30 and -25 dBm with commit 22b0053. At -35 dBm the
IM3 products at ff_cold stood only 26.2 dB over the numerical floor (a trial of this design
point), so the post gave no intercept there. The gate networks now settle with about
0.28 us (100 kohm and 2.5 pF), against the bench's 100 ns. A reltol of 1e-5 or 1e-6 did not
move the floor (trial runs outside CI). At 5 dB more drive the products rise 15 dB and the
floor about 8 dB, which keeps row im3_floor_margin_db met.

## Transient gain

Bench tran drives a 708 MHz sine of -40 dBm available and sets the gain of one DFT period
against the ac gain of the same deck (row gain_proof_db, 0.5 dB).

| corner | ac gain dB | transient gain dB | gain_delta_db |
|---|---|---|---|
| tt | 17.910 | 17.910 | 0.0003 |
| ss_hot | 17.550 | 17.550 | 0.0005 |
| ff_cold | 18.286 | 18.285 | 0.0001 |
| sf | 18.136 | 18.136 | 0.0003 |
| fs | 17.765 | 17.764 | 0.0003 |

## Hand analysis against the whole LNA

Bench op_proof (sugiweave/analysis/op_proof.py) runs the schematic at each corner and sets
each figure beside design/lna.toml's prediction for that corner. Its rows hold at tt and at
ss_hot. R_IN is 1 / Re(Y) of one side at 700 MHz with the 300 fF pad taken off. M3's current
is taken as M1's less R5's.

| figure | tt hand | tt simulated | ss_hot hand | ss_hot simulated | row bound |
|---|---|---|---|---|---|
| I1 | 3.429 mA | 3.428 mA | 3.076 mA | 3.077 mA | 2 % |
| I3 | 1.464 mA | 1.464 mA | 1.418 mA | 1.421 mA | 2 % |
| outp | 0.4420 V | 0.4420 V | 0.4133 V | 0.4128 V | 20 mV |
| R_IN | 30.06 ohm | 30.03 ohm | 34.96 ohm | 34.89 ohm | 5 % |
| A_x | 0.7648 | 0.7653 | 0.7944 | 0.7950 | 5 % |
| A_y | 0.6676 | 0.6686 | 0.7139 | 0.7151 | 5 % |
| gain at 700 MHz | 17.907 dB | 17.911 dB | 17.557 dB | 17.552 dB | 0.5 dB |
| S11 at 1.7 GHz | -11.84 dB | -11.98 dB | -11.03 dB | -11.19 dB | 0.5 dB |

Every row is met, and the largest differences are 0.18 % on R_IN and 0.16 dB on S11. At the
previous point the mid-band analysis missed A_x by 49 % and the gain by 2.43 dB (design-review
finding V7).

## Faults on the schematic

The patch tests/faults/m3_quarter.patch ties M3's pair side off and puts one device of a
quarter of its fingers in its place. With R5 at 225 ohm, outp rises only about 0.2 V. The
analysis predicted that neither the NF, the gain nor M1's margin would catch the fault, and
the fault runs agree. The three entries that look for it on those rows
(m3_quarter on the NF, m3_quarter_gain on the gain and m3_quarter_headroom on M1's margin)
are not caught, and they are listed in signoff/pending.
Entry m3_quarter_offset does catch the fault, on row dc_offset_mv (178.8 to 204.6 mV over
the corners).

| corner | gain_min_db under the fault | hand | NF max dB | hand | outp V | hand | M1 margin V | hand |
|---|---|---|---|---|---|---|---|---|
| tt | 17.27 | 17.27 | 3.45 | 3.43 | 0.629 | 0.620 | 0.304 | 0.312 |
| ss_hot | 16.68 | 16.70 | 4.07 | 4.05 | 0.609 | 0.601 | 0.190 | 0.197 |
| ff_cold | 17.79 | 17.78 | 2.75 | 2.74 | 0.635 | 0.625 | 0.441 | 0.451 |
| sf | 17.48 | 17.48 | 3.40 | 3.38 | 0.644 | 0.634 | 0.288 | 0.297 |
| fs | 17.13 | 17.14 | 3.49 | 3.47 | 0.614 | 0.606 | 0.322 | 0.329 |

Fault c3_own_input feeds C3 from inp, the input of its own half (design-review finding D5).
The table gives `signoff sim signoff/lna.toml ac --schematic` on the faulted netlist.

| corner | gain_min_db | balance_amp_db | balance_phase_deg |
|---|---|---|---|
| tt | 14.03 | 9.69 | 1.12 |
| ss_hot | 13.70 | 9.31 | 1.30 |
| ff_cold | 14.34 | 10.21 | 0.93 |
| sf | 14.25 | 9.74 | 1.12 |
| fs | 13.90 | 9.63 | 1.11 |

Entries c3_own_input (amplitude balance), c3_own_input_gain (gain) and c3_own_input_netlist
(`make check-symmetry`) catch the fault. The phase balance moves only about 1 degree, so
c3_own_input_phase is not caught and stands in signoff/pending. At the design point of
commit c3d6547 the same fault left the gain at 16.37 dB, over its limit.

We also left C3 open with `make c3-open-study`, which runs ac and sp on the schematic of
commit 22b0053 with C3's line taken out of the netlist. M1's gate then hangs on R1 and its
own capacitances. The gain falls to 13.54 dB at tt and 13.21 dB at ss_hot, against 13.57 and
13.25 dB predicted, and S11 rises to -6.72 and -5.69 dB (-6.71 and -5.68 predicted). At the
previous point the same study gave 16.43 dB at tt against 16.44 dB from the netlist. The
mid-band analysis had predicted a drop of 1.4 dB there instead of the 4.0 dB seen
(design-review finding V10).

The start-up fault, bias_startup_removed, is described under Start-up.

## Start-up

Bench startup starts the LNA from the reference's zero-current state. At 0 V of supply every
node at 0 V is that state, so each transient starts there (uic). A ramp alone starts the
loop even without its start-up branch, so switches hold the reference's pmos gates (nl) at
the supply and its nmos gates (nr) at 0 V until the ramp ends. From then on only the start-up
can start the loop. The bench ramps the supply in 1 us and then in 100 us, and times M1's
current from the ramp's end until it first reaches 90 % of its operating point. A ramp gets
no time figure when M1 stays under 90 % for 3 us after it, and no figure at all when M1
still carries 1 % of its current at the ramp's end, since the hold then did not hold.

The figures come from `signoff sim signoff/lna.toml startup --schematic --corner
tt,ss_hot,ff_cold,sf,fs` on commit ae62d31. The errors are M1's current 3 us after the ramp
against the operating point.

| corner | 1 us ramp: time (us) | error (%) | 100 us ramp: time (us) | error (%) |
|---|---|---|---|---|
| tt | 0.956 | 0.008 | 0.872 | 0.006 |
| ss_hot | 1.162 | 0.047 | 1.038 | 0.032 |
| ff_cold | 0.777 | 0.0007 | 0.755 | 0.0008 |
| sf | 0.946 | 0.008 | 0.891 | 0.006 |
| fs | 0.968 | 0.008 | 0.856 | 0.005 |

Rows startup_time_us and startup_slow_time_us hold both times to 1 us, which is the former
row's 2 us from the start of a 1 us ramp, and the error rows hold 1 %. Both time rows are
missed at ss_hot (1.16 and 1.04 us) and stand in signoff/pending. The reference itself runs
within about 20 ns of the release and has settled within 0.1 us at tt and ss_hot (own runs).
Most of the time goes to M1's gate, which falls from near the supply to its bias through R1
(100 kohm) onto C3 (2.5 pF), about 0.25 us a time constant. The previous bench let the ramp
start the loop and read 1.24 to 1.74 us from the ramp's beginning (22b0053 run).

Fault bias_startup_removed (tests/faults/bias_startup_removed.patch) removes S1 to S3. With
the netlist built from the patched copy, the same command with `-D
netlist=lna-startup-removed` gives:

| corner | 1 us ramp: time (us) | error (%) | 100 us ramp: time (us) | error (%) |
|---|---|---|---|---|
| tt | none | 99.999 | none | 99.962 |
| ss_hot | 2.824 | 5.98 | 2.733 | 4.57 |
| ff_cold | none | 99.999 | none | 99.999 |
| sf | none | 99.998 | none | 99.979 |
| fs | none | 99.826 | none | 98.609 |

In our own ngspice runs with the same hold and a longer tail, the loop without its branch
reached 90 % 2.7 to 8.0 us after the release at tt, ss_hot, sf and fs, and not within 19 us
at ff_cold. Without the hold the ramp starts it. The previous bench read 1.70 to 1.93 us from
the ramp's beginning under the fault, and with a 100 us ramp and no hold M1 reached 90 % at
90.5 us at tt with and without the branch. The two error rows catch the fault
(entries bias_startup_removed_error and bias_startup_removed_slow_error). The entries on the
two time rows cannot, because those rows are already missed at ss_hot without the fault, and
they stand in signoff/pending.

## Mismatch

Over 40 fixed-seed samples at tt the gain stays within 17.44 to 17.83 dB (row gain_mc_db,
sigma 0.095 dB) and NF within 3.44 to 3.47 dB (row nf_mc_db, sigma 0.008 dB).

The bias spread was taken apart at the previous point (commit 7aeb98a, `make bias-study`,
100 samples a group). Each group alone spread I1 by these amounts:

- the replicas, 2.1 %
- the long-channel mirrors, 1.6 %
- the reference loop, 1.0 %
- M1 to M4, 0.9 %
- the resistors, 0.5 %

Every MOS device together gave 2.4 %. The nmos replica is now 5.5 um at four times the
reference, and the study has not been run again at this point.

## Sign-off run

`taskset -c 0,1 signoff run signoff/lna.toml` took 4 min 3 s on two cores (commit 22b0053),
against the LNA's share of 22 minutes. Another job shared one of the two cores for the first
half minute of that run. The iip3 bench takes about 50 s a corner, two 183 ns transients at a
5.21 ps step. `make check-design-point` runs the sizing again over 54 candidates in about
2 min 20 s on one core.

The startup bench of commit ae62d31 runs two transients, about 8 s a corner. On that commit
`signoff run signoff/lna.toml --only faults` took 5 min 31 s for its eight entries, four of
them bias_startup_removed, without being held to two cores. The whole run was not timed
again.
