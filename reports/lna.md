# LNA on the schematic

The LNA cell (sugiweave/cells/lna.py) is built from the library at the design point of
design/lna.toml, which the small-signal analysis chose (reports/lna-analysis.md). Its
netlist, build/spice/lna.spice, holds only kit devices, and no ideal source stays in the
block.

The layout is not drawn yet, so each row is met or missed on the schematic only, and the
sign-off is OPEN. Every figure below comes from `signoff run signoff/lna.toml` on commit
22b0053 (SIGNOFF OPEN) and from the logs of that run, unless a section names another run.
The "8cb17b3 run" is the same command at the previous design point. The "11a808f run" is the
same command on commit 11a808f, which added three crossings of the corner ranges as corners
(ff_hot_lo, ss_cold_lo, ss_bcs_lo, see Crossings), the CMRR bench and the rows over mismatch
samples of the supply current and S11. The "d84e36c run" is the same command on commit
d84e36c, at the design point with R1/R2 at 25 kohm and with the load density row, and the
"d7594df run" the same on commit d7594df, with the iip3 bench at -35 and -30 dBm after
300 ns (see Start-up and Two-tone intercept).

## Rows against their limits

In the d7594df run, at eight corners, the supply row misses at ff_hot_lo, and so does its
row over mismatch samples, there and at ss_bcs_lo. At 1.2 V the supply row also misses with
typical transistors and passives at 85 C and with fast transistors and bcs passives at 27 C,
crossings outside the eight corners that no make target runs. The stretch rows and the
area row, which waits for the layout, are not met either. Every other row is met on the
schematic. These rows have the least to spare:

| row | limit | worst corner | figure | spare |
|---|---|---|---|---|
| gain_db | 16 dB | ss_bcs_lo | 16.57 dB | 0.57 dB |
| nf_db | 4.5 dB | ff_hot_lo | 4.02 dB | 0.48 dB |
| s11_db | -10 dB | ss_hot | -11.19 dB | 1.19 dB |
| iip3_dbm | 0 dBm | ss_hot | 3.68 dBm | 3.68 dB |
| idd_ma | 8 mA at 1.2 V | ff_hot_lo | 10.34 mA | missed by 2.34 mA |
| idd_mc_ma | 8 mA at 1.2 V, 40 samples | ss_bcs_lo | 8.108 mA | missed by 0.108 mA |
| sat_margin_m3_v | 0.1 V | ss_cold_lo | 0.177 V | 0.077 V |
| load_density_ma_per_um | 0.6 mA/um | ff_hot_lo | 0.288 mA/um | 0.312 mA/um |
| startup_time_us | 1 us after the ramp | ss_cold_lo | 0.32 us | 0.68 us |
| im3_slope | 2.7 to 3.3 dB/dB | ss_cold_lo | 3.13 dB/dB | 0.17 dB/dB |
| im3_floor_margin_db | 30 dB | ff_cold | 37.8 dB | 7.8 dB |

At ss_bcs_lo the nominal supply current is 7.60 mA, and the 40 samples have a mean of 7.57
mA and a sigma of 0.22 mA. In the 11a808f run the highest sample read 7.996 mA. The nominal
current did not move with the gate resistors, but the samples did, because the mismatch
draw follows the netlist's instances. At the five locked corners alone the lowest gain is
17.16 dB and the highest NF 4.00 dB, both at ss_hot, and the supply current is 7.36 mA at
sf. nf_stretch_db and iip3_stretch_dbm are missed on the schematic, and the stretch row
cmrr_db reads 43.9 dB at its worst sample against 50 dB (see Common-mode rejection).

## Parts

| instance | cell | size |
|---|---|---|
| M1, M2 | pair_p_w7p5_l0p13_f4_u4_sep | 120 / 0.13 um a side, 4 units of 4 fingers, separate sources |
| M3, M4 | pair_n_w5p5_l0p13_f4_u4_sh | 88 / 0.13 um a side, 4 units of 4 fingers, shared source |
| R5, R6 | res_rppd_225_w2_s1_p4 | 225 ohm, four 2 um strings |
| R1, R2 | res_rppd_25k_w0p5_s4_p1 | 25 kohm, 4 units of 0.5 um |
| R3, R4 | res_rppd_100k_w0p5_s16_p1 | 100 kohm, 16 units of 0.5 um |
| C3, C4 | mim_2p5p_u4_r2 | 2.5 pF onto M1's and M2's gates, bottom plate on the input |
| C1, C2 | mim_1p2p_u4_r2 | 1.2 pF onto M3's and M4's gates, bottom plate on the input |
| bias | bias_p7p5f1_n5p5f1_un10x2f2_up10x1f2_r3p9k_k4_8x4 | reference, start-up, two mirrors, two replicas |

Against the previous point, R5 fell from 500 to 225 ohm and M3's current from 2.5 to
1.46 mA (its mirror from 6 to 4 times the reference). W3 rose from 60 to 88 um and C3 from
1.2 to 2.5 pF. R1 and R2 fell from 100 to 25 kohm with commit d84e36c (see Start-up). The
capacitors, gate resistors and pairs take an estimated 7532 um2 by the LEF areas of the
catalog cells after the guard ring change, 8066 um2 with R1/R2 at 100 kohm.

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

## Common-mode rejection

Bench cmrr runs the differential drive of bench ac and then a common-mode drive. The
common-mode source Vct sits in series with the balun's centre tap (benches/lna/balun.inc,
zero in every other bench), so both inputs move together while the core's own supply pin
stays quiet. cmrr_min_db is the lowest of 20 log |A_dm / A_cm_to_dm| over 170-1700 MHz,
where A_cm_to_dm is v(outp, outn) over the common-mode drive. A floor of 1e-9 on
|A_cm_to_dm| keeps a balanced circuit's figure finite. The nominal schematic reads 178 dB at
tt, which is that floor. tests/test_cmrr_bench.py holds the arithmetic to stand-in cells of
known gains (each side the larger in turn), a balanced stand-in, a mismatch that grows at
either band edge, and dead outputs, which get no figure.

Over 40 mismatch samples at tt the rejection has a mean of 54.2 dB and falls to 43.9 dB
(sample 6), and 9 samples read under the 50 dB of the stretch row cmrr_db (11a808f run).
The stretch row gates nothing.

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

Bench iip3 drives two tones of equal available power at 708 and 720 MHz, first at -35 and
then at -30 dBm a tone. The transient settles for 300 ns and keeps one 83.33 ns period of the
12 MHz grid at a fixed step of 5.21 ps. Both tones and both IM3 products (696, 732 MHz)
therefore fall on bins of one DFT (sugiweave/measure/iip3.py). Each product's intercept is
taken against its own tone, and iip3_dbm is the lowest of the four. The figures come from
the d7594df run.

| corner | IIP3 696 / 732 MHz at -35 dBm | at -30 dBm | iip3_dbm | hand | im3_slope dB/dB | iip3_delta_db | floor margin dB |
|---|---|---|---|---|---|---|---|
| tt | 6.48 / 6.61 | 6.36 / 6.47 | 6.36 | 6.71 | 3.05 | 0.12 | 41.2 |
| ss_hot | 3.83 / 3.92 | 3.68 / 3.75 | 3.68 | 4.04 | 3.06 | 0.15 | 45.7 |
| ff_cold | 9.02 / 9.23 | 8.93 / 9.11 | 8.93 | 9.29 | 3.04 | 0.09 | 37.8 |
| sf | 6.73 / 6.86 | 6.62 / 6.73 | 6.62 | 6.96 | 3.04 | 0.11 | 40.8 |
| fs | 6.16 / 6.29 | 6.03 / 6.14 | 6.03 | 6.40 | 3.05 | 0.14 | 41.8 |
| ff_hot_lo | 4.40 / 4.46 | 4.30 / 4.35 | 4.30 | | 3.04 | 0.10 | 46.4 |
| ss_cold_lo | 4.30 / 4.43 | 3.97 / 4.08 | 3.97 | | 3.13 | 0.33 | 45.4 |
| ss_bcs_lo | 4.53 / 4.62 | 4.36 / 4.43 | 4.36 | | 3.07 | 0.18 | 46.3 |

The hand column is the Volterra prediction from the devices' Taylor coefficients, which is
small-signal, so it gives one figure a corner. It lies 0.34 to 0.37 dB over the bench at
-30 dBm at the five locked corners. By the analysis, M3 and M4 carry about 0.58 of the IM3
at ss_hot and M1 and M2 the rest, mostly through the drain-voltage terms of M3 on outp.

From commit 22b0053 to d84e36c the tones were -30 and -25 dBm. At -25 dBm ss_cold_lo left
the cubic region (im3_slope 3.45 dB/dB, iip3_spread_db 1.15 dB in the d84e36c run), and
iip3_dbm read 2.94 dBm there. At -35 dBm after 100 ns the IM3 products stood only 22.6 to
28.4 dB over the floor at four corners, ff_cold the lowest (trial at d84e36c, outside CI).
That floor was what was left of the gate networks' start, which settles with R3 C1 (120 ns),
and 300 ns of settling lifts the margin to 37.8 dB or more (design-review finding P15). The
bench now takes about twice as long a corner.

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
quarter of its fingers in its place. With R5 at 225 ohm, outp rises only about 0.2 V at the
five locked corners. The analysis predicted that neither the NF, the gain nor M1's margin
would catch the fault there, and the fault runs agree. At ff_hot_lo outp rises 0.23 V from
a higher level, M1 keeps only 0.057 V, and entry m3_quarter_headroom is caught on row
sat_margin_m1_v. The entries on the NF (m3_quarter) and the gain (m3_quarter_gain) are not
caught, and they are listed in signoff/pending. Entry m3_quarter_offset catches the fault on
row dc_offset_mv (124.5 to 248.5 mV over the eight corners), and m3_quarter_balance on row
balance_amp_db at seven of the eight corners (0.42 to 1.73 dB against 0.5 dB, all in the
d7594df run).

| corner | gain_min_db under the fault | hand | NF max dB | hand | outp V | hand | M1 margin V | hand |
|---|---|---|---|---|---|---|---|---|
| tt | 17.27 | 17.28 | 3.48 | 3.46 | 0.629 | 0.620 | 0.304 | 0.312 |
| ss_hot | 16.68 | 16.71 | 4.10 | 4.08 | 0.609 | 0.601 | 0.190 | 0.197 |
| ff_cold | 17.79 | 17.79 | 2.79 | 2.78 | 0.635 | 0.625 | 0.441 | 0.451 |
| sf | 17.48 | 17.49 | 3.43 | 3.41 | 0.644 | 0.634 | 0.288 | 0.297 |
| fs | 17.13 | 17.14 | 3.52 | 3.50 | 0.614 | 0.606 | 0.321 | 0.329 |
| ff_hot_lo | 16.52 |  | 3.98 |  | 0.706 |  | 0.057 |  |
| ss_cold_lo | 16.79 |  | 3.01 |  | 0.436 |  | 0.446 |  |
| ss_bcs_lo | 16.21 |  | 3.69 |  | 0.531 |  | 0.288 |  |

The table comes from `signoff sim signoff/lna.toml op ac noise --schematic` on the netlist
built from a patched copy of commit d84e36c. design/lna.toml has no prediction at the last
three corners.

Fault load_one_string (tests/faults/load_one_string.patch) draws R5 and R6 as one 2 um string
each (design-review finding D11). The netlist then states one string, the op bench's probes
follow it, and every other row holds, while row load_density_ma_per_um reads 0.64 to
1.15 mA/um against 0.6 mA/um (d7594df run). Four strings read 0.16 to 0.29 mA/um.

Fault c3_own_input feeds C3 from inp, the input of its own half (design-review finding D5).
The table gives `signoff sim signoff/lna.toml ac --schematic` on the netlist built from a
patched copy of commit d84e36c.

| corner | gain_min_db | balance_amp_db | balance_phase_deg |
|---|---|---|---|
| tt | 14.03 | 9.70 | 1.10 |
| ss_hot | 13.70 | 9.32 | 1.29 |
| ff_cold | 14.34 | 10.23 | 1.07 |
| sf | 14.25 | 9.75 | 1.10 |
| fs | 13.90 | 9.64 | 1.09 |
| ff_hot_lo | 13.94 | 9.14 | 1.02 |
| ss_cold_lo | 13.36 | 10.31 | 1.31 |
| ss_bcs_lo | 13.07 | 9.47 | 1.14 |

Entries c3_own_input (amplitude balance), c3_own_input_gain (gain) and c3_own_input_netlist
(`make check-symmetry`) catch the fault. The phase balance moves only about 1 degree, so
c3_own_input_phase is not caught and stands in signoff/pending. At the design point of
commit c3d6547 the same fault left the gain at 16.37 dB, over its limit.

We also left C3 open with `make c3-open-study`, which runs ac and sp on the schematic of
commit c6cff43 (R1 at 25 kohm) with C3's line taken out of the netlist. M1's gate then hangs
on R1 and its own capacitances. The gain falls to 13.53 dB at tt and 13.19 dB at ss_hot,
against 13.52 and 13.20 dB predicted, and S11 rises to -6.71 and -5.66 dB (-6.67 and -5.65
predicted). With R1 at 100 kohm (commit 22b0053) the study gave 13.54 and 13.21 dB. At the
point before that the same study gave 16.43 dB at tt against 16.44 dB from the netlist. The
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

The figures come from the d7594df run. The errors are M1's current 3 us after the ramp
against the operating point.

| corner | 1 us ramp: time (us) | error (%) | 100 us ramp: time (us) | error (%) |
|---|---|---|---|---|
| tt | 0.247 | 0.00004 | 0.254 | 0.0004 |
| ss_hot | 0.306 | 0.00001 | 0.313 | 0.00004 |
| ff_cold | 0.197 | 0.0001 | 0.209 | 0.0001 |
| sf | 0.244 | 0.0001 | 0.258 | 0.0004 |
| fs | 0.250 | 0.0001 | 0.250 | 0.0003 |
| ff_hot_lo | 0.192 | 0.00007 | 0.212 | 0.0002 |
| ss_cold_lo | 0.323 | 0.00001 | 0.348 | 0.00005 |
| ss_bcs_lo | 0.216 | 0.00004 | 0.223 | 0.0003 |

Rows startup_time_us and startup_slow_time_us hold both times to 1 us, which is the former
row's 2 us from the start of a 1 us ramp, and the error rows hold 1 %. The reference itself
runs within about 20 ns of the release and has settled within 0.1 us at tt and ss_hot (own
runs). Most of the time goes to M1's gate, which falls from near the supply to its bias
through R1 onto C3. With R1 at 100 kohm (R1 C3 250 ns, against 62.5 ns now) both rows missed at ss_cold_lo and ss_hot, 1.25 and 1.16 us after the 1 us ramp (11a808f
run), and at ff_wcs_lo and ff_wcs_hi among the crossings. The sizing now bounds every gate
network to 125 ns (reports/lna-analysis.md). Own runs of the bench at ss_cold_lo read 0.33,
0.63 and 1.25 us with R1 C3 at 62.5, 125 and 250 ns, about 0.02 us + 4.9 R1 C3, and R3 C1
moved the time by under 0.01 us. At the six crossings (reports/crossings.md, run of commit
d4802a1) the times are 0.19 to 0.35 us.

Fault bias_startup_removed (tests/faults/bias_startup_removed.patch) removes S1 to S3. With
the netlist built from a patched copy of commit d84e36c, `signoff sim signoff/lna.toml startup
--schematic -D netlist=lna-startup-removed` gives:

| corner | 1 us ramp: time (us) | error (%) | 100 us ramp: time (us) | error (%) |
|---|---|---|---|---|
| tt | none | 99.999 | none | 99.962 |
| ss_hot | 2.029 | 0.008 | 2.017 | 0.010 |
| ff_cold | none | 99.999 | none | 99.999 |
| sf | none | 99.998 | none | 99.979 |
| fs | none | 84.83 | none | 79.86 |
| ff_hot_lo | 0.478 | 0.0001 | 0.483 | 0.0001 |
| ss_cold_lo | none | 99.999 | none | 100.000 |
| ss_bcs_lo | none | 99.999 | none | 99.999 |

At ff_hot_lo the junction leakage at 85 C starts the loop without the branch, within the
row. All four entries now catch the fault: the two time rows (no time at six corners, 2.03
and 2.02 us at ss_hot) and the two error rows.

In our own ngspice runs at the former point, with the same hold and a longer tail, the loop
without its branch reached 90 % 2.7 to 8.0 us after the release at tt, ss_hot, sf and fs, and
not within 19 us at ff_cold. Without the hold the ramp starts it.

## Crossings

The five locked corners never pair heat with fast devices, nor slow devices with low-value
passives. `make crossings` runs the op, startup, ac, sp and noise benches and the
primitives' own benches at six crossings of the ranges, and writes reports/crossings.md
(run of commit d4802a1):

| crossing | MOS | passives | VDD (V) | temperature (C) |
|---|---|---|---|---|
| ss_cold_lo | ss | wcs | 1.08 | -40 |
| ff_hot_lo | ff | bcs | 1.08 | 85 |
| ss_bcs_lo, ss_bcs_hi | ss | bcs | 1.08, 1.32 | 27 |
| ff_wcs_lo, ff_wcs_hi | ff | wcs | 1.08, 1.32 | 27 |

Every case starts and reaches an operating point. These rows are worse at a crossing than
at any locked corner:

- The supply current at 1.2 V reads 10.34 mA at ff_hot_lo (I1 4.91 mA), against 8 mA. The
  constant-gm reference raises the current as the mobility falls, so gain, S11 and NF hold
  there while the current does not. The row is missed and listed. At 1.2 V it also misses
  with typical transistors and passives at 85 C and with fast transistors and bcs passives
  at 27 C, crossings that make crossings does not run. With wcs passives the fast
  transistors hold at 27 C (ff_wcs_lo and ff_wcs_hi).
- The start-up times are longest at ss_cold_lo, 0.32 and 0.35 us (they missed at the three
  crossings with wcs passives with R1 at 100 kohm, see Start-up).
- The gain falls to 16.57 dB at ss_bcs_lo, where R5 is low and M1's current is that of a
  slow corner, 0.57 dB over the limit.
- NF rises to 4.02 dB at ff_hot_lo, and M3's margin falls to 0.177 V at ss_cold_lo.

The primitives' rows that hold at every corner (pair_mismatch_pct, mirror_error_pct) are met
at every crossing. The value rows of the resistor and MIM arrays hold at tt only, and their
figures at the crossings are printed for reference.

ff_hot_lo, ss_cold_lo and ss_bcs_lo are now corners of signoff/lna.toml, one for each row
that they bind, so every bench runs there in CI. The iip3 bench, which `make crossings`
does not run, missed the slope and spread rows at ss_cold_lo while its upper level was
-25 dBm; at -35 and -30 dBm it meets them (see Two-tone intercept). The other three
crossings bind no row and are not corners.

## Mismatch

Five rows run over 40 fixed-seed mismatch samples. `make mc-table` on commit abaa82f
writes their mean, sigma and worst sample to reports/lna-mc.md:

| row | corner | mean | sigma | worst sample | limit |
|---|---|---|---|---|---|
| gain_mc_db | tt | 17.59 dB | 0.098 dB | 17.35 dB | 16 dB |
| nf_mc_db | tt | 3.463 dB | 0.011 dB | 3.486 dB | 4.5 dB |
| s11_mc_db | ss_hot | -11.17 dB | 0.056 dB | -11.01 dB | -10 dB |
| idd_mc_ma | ss_bcs_lo | 7.566 mA | 0.221 mA | 8.108 mA | 8 mA |
| idd_mc_ma | ff_hot_lo | 10.32 mA | 0.383 mA | 11.27 mA | 8 mA |
| cmrr_db (stretch) | tt | 54.2 dB | 8.1 dB | 43.9 dB | 50 dB |

The table's sigma is the sample standard deviation; signoff's own summary of the samples of
the 11a808f run printed the same figures as the table of that run (0.209 mA at ss_bcs_lo,
0.334 mA at ff_hot_lo). The supply current spreads by 2.9 % sigma at ss_bcs_lo, and one
sample of 40 misses there by 0.108 mA. In the 11a808f run, at the former gate resistors, the
worst sample stood 4 uA under the limit. The nominal current is the same, 7.60 mA, so the
row had no margin before either, and only the draw moved with the netlist's instances. At
ff_hot_lo every sample misses, as the nominal point does. The row runs at these two corners
because they have the highest nominal current (10.34 and 7.60 mA, against 7.36 mA at sf,
the highest of the five locked corners). Under mismatch the DC offset between outp and outn
reached 22.4 mV at ff_hot_lo and 13.4 mV at ss_bcs_lo (abaa82f), against the 20 mV of row
dc_offset_mv, which runs at the nominal point only. No row holds the offset over the samples
yet.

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

The d7594df run took 8 min 46 s on two cores (`taskset -c 4,5`), with eight corners, the
cmrr bench, three rows over mismatch samples and fourteen fault entries, against the LNA's
share of 22 minutes. The spec check took 402 s and the fault entries 123 s. The iip3 bench
now settles for 300 ns, which took the d84e36c run's spec check from 266 s to 402 s. The
11a808f run took 6 min 36 s.

`make check-design-point` runs the sizing again over 150 candidates in about 3 min 20 s on
one core (d84e36c). The startup bench runs two transients, about 8 s a corner.
