Design review
=============

Every finding so far, from the reviews and from our own work, is listed here with its
severity for the circuit, its fix and what covers it. A "prims run" is ``signoff run
signoff/prims.toml`` on commit a756ced (SIGNOFF PASS, 8 of 8 rows, 15 of 15 faults caught,
every fault named below among them except those of D7 and D8), and the "b99efd0 run" is the
same command on commit b99efd0 (SIGNOFF PASS, six faults). An "lna run" is ``signoff run signoff/lna.toml`` on
commit 7aeb98a (SIGNOFF OPEN, schematic items only, reports/lna.md), and the "8cb17b3 run"
is the same command on commit 8cb17b3, with the noise, iip3, tran and nf_proof benches and
the m3_quarter faults (SIGNOFF OPEN, schematic items only). The "22b0053 run" is the same
command on commit 22b0053, at the design point that the small-signal analysis chose (SIGNOFF
OPEN, schematic items only). The "5d4e109 run" is ``signoff run signoff/prims.toml`` on
commit 5d4e109 (SIGNOFF PASS, 17 cells, 20 of 20 faults caught), and the "e6c1436 run" is
the same command on commit e6c1436 (SIGNOFF PASS, 22 of 22 faults caught). The "4f1a233
run" is the same command inside ``bash .ci/run`` on a clean clone of commit 4f1a233 (SIGNOFF
PASS, 18 cells, 10 of 10 rows, 23 of 23 faults caught), where ``make test`` passed with the
tests named under R2. Hand-analysis
figures come from ``make design-point`` (reports/lna-analysis.md). The tests and own checks named
here pass in ``make test`` on commit 7aeb98a (``make unit`` and ``make check``), and those
of D7 and D8 pass in ``pytest tests`` and ``make check-structure`` on commit e6c1436. Ids O, L, B and M are the plan's first
review, case 1 the second review, V and D the review of the signed-off primitives and its
two fault draws (D9 to D12 come from the third draw of the review of commit 69a4be7), R the layout review, 6L the findings L1 to L6 of the review of commit 69a4be7 (the
sixth-landing review, kept apart from the plan's L ids), 6N the cases that review found
as a new user, and P and S our own findings. The "d84e36c run" is ``taskset -c 0,1
signoff run signoff/lna.toml`` on commit d84e36c (SIGNOFF FAIL only on pending rows that
the run met and that are now removed, eight corners).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - A cell holding only a guard ring cannot pass LVS, because ntap1 and ptap1 are wires
       to signoff's LVS ("the schematic holds no device").
     - low
     - The ring's characterisation cell is a ring around one pmos whose body is the ring's
       net (ring_ntap_mos_p_w2_l0p13_f2).
     - The prims run passes drc, lvs, pex and lef on the ring cell.
   * - O2
     - The paper's (5) leaves out the gate-bias resistors. With R3 = 10 kohm and C1 = 1 pF,
       R3 and R4 alone give F - 1 of about 2.1 at 170 MHz (NF of 4.9 dB or more).
     - high
     - The hand analysis carries R1 to R4 as gate noise (sugiweave/analysis/model.py). Every
       gate network has R C^2 of at least 7e-20 ohm F^2. The sizing asks 9e-20 and the
       design point has 1.44e-19 on both networks. The small-signal netlist
       (sugiweave/analysis/smallsignal.py) carries 4kT/R of each of R1 to R4 as well.
     - In the 8cb17b3 run, row proof_nf_db held the hand noise factor, evaluated at the
       simulated operating point, within 0.107 to 0.120 dB of ``.noise`` at 170 and 708 MHz
       over the five corners. In the 22b0053 run it holds within 0.059 to 0.071 dB (see P12).
   * - O3, L4
     - C3 open leaves a plate with no DC path, which can void the run. One side keeps its
       boost, so the gain drop of 1 to 3 dB can stay inside the design's margin.
     - medium
     - Planned: rshunt = 1e12 in ``[spice]``, c3_open against a gain floor 1 dB under the
       first signed-off worst-corner gain, and c3_open_lvs for lvs.
     - Open, because the LNA's layout and its faults are not built (lna_faults:c3_open,
       lna_goals:gain_floor). The predicted drop is 3.91 to 4.12 dB on the schematic (see
       V10).
   * - O4
     - signoff's lef check accepts a LEF larger than the GDS box, and a SIZE written in
       database units (80000 BY 60000) passes.
     - medium
     - The check ``make check-lef`` holds SIZE to the GDS box within one 5 nm grid step on
       each axis, in both directions.
     - Fault lef_size_dbu. tests/test_lef_size.py fails one step wider, taller or smaller,
       passes 4 nm, and fails a missing or garbled input. ``make check-lef`` passes all twelve
       cells.
   * - O5, L2
     - IIP3 taken from one IM3 product reads +11 dBm where the true value is +9 dBm, and a
       signed spread of -2.5 dB passes its limit of 1 dB.
     - high
     - IIP3 is the lowest over both products and both levels, the slope follows the
       product larger at the higher level, and the spread, from the worse product at each
       level, is printed as its magnitude (sugiweave/measure/iip3.py).
     - tests/test_iip3_bench.py: synthetic spectra with the larger product on either side,
       a spread of +0.5 and -0.5 dB both printed as 0.5 dB, and a cubic stand-in cell behind
       a tank tuned above and then below the tones, whose intercepts agree with the hand
       values within 0.02 dB. In the 8cb17b3 run the lowest product and level give
       -2.12 dBm at tt.
   * - L1
     - A centre-tapped balun with primary current equal to secondary current pushes 3 mA of
       bias through the 50 ohm source. That puts 150 mV on rfin and a 37 % bias imbalance
       into every bench.
     - high
     - Two half-windings, with primary current (ia - ib) / 2 (benches/lna/balun.inc, which
       every LNA bench includes).
     - tests/test_lna_fixture.py: 3 mA sinks on each side read 0 V at rfin, 25 ohm a side is
       matched, 50 ohm a side reads -9.54 dB, a common-mode drive puts nothing on rfin.
   * - L3
     - M3 at a quarter of its width barely moves NF, so m3_quarter may pass the NF row.
     - medium
     - The hand analysis predicts NF, gain and DC point under the fault at every corner.
       Fault m3_quarter_gain holds the same change against the gain row. A miss is listed,
       not designed toward.
     - In the 8cb17b3 run, neither entry was caught (NF 4.17 dB, gain 16.88 dB at ss_hot),
       and m3_quarter_headroom was caught by sat_margin_m1_v (-0.070 V at ss_hot). At the
       new design point R5 is 225 ohm, so outp rises only about 0.2 V under the fault, and
       the analysis predicted that none of the three would catch it (NF 4.05 dB, gain
       16.70 dB, M1's margin 0.197 V at ss_hot). In the 22b0053 run none does (NF 4.07 dB,
       gain 16.68 dB, margin 0.190 V, listed in signoff/pending). Entry m3_quarter_offset
       catches it on the new row dc_offset_mv (see P14).
   * - L5
     - With rsil loads (a 14 % spread, +3100 ppm/K) R5 is about 1.35 times nominal at
       ss_hot, outp rises from 0.55 to 0.74 V and M1 keeps 0.34 V at 1.08 V. At ff_cold the
       gain drops 3.3 dB.
     - high
     - Loads and bias reference in rppd (a 10 % spread, +170 ppm/K). The op bench prints
       outp and the saturation margins at every corner.
     - The lna run: R5, R6 and the bias reference are rppd. outp reads 0.395 to 0.516 V over
       the five corners, M1's margin 0.40 V and M3's 0.16 V at ss_hot at the least (rows
       sat_margin_m1_v and sat_margin_m3_v, 0.1 V). In the 22b0053 run outp reads 0.413 to
       0.465 V, M1's margin 0.38 V and M3's 0.23 V at ss_hot at the least.
   * - B1
     - Sign-off times of 5, 10, 35 and 35 min (DS as a design of its own) use 85 min before
       the DLL, past CI's budget.
     - medium
     - A budget for every design on two cores that sums to 60 min, DS as a change to cell
       lna, and every sign-off timed on two cores when it lands.
     - The prims run on two cores took 249 s (171 s on 776fc22, 96 s for the b99efd0 run)
       against a share of 7 min (reports/prims.md). The lna run took 12 s on two cores with
       op, ac, sp, startup and op_proof on the schematic, and the 8cb17b3 run 3 min 56 s
       against a share of 22 min (reports/lna.md). ``make check-design-point`` now runs the
       small-signal sizing over 54 candidates, about 2 min 20 s on one core.
   * - B2
     - One LNA layout step (a 35 min sign-off, three fault plants and CI) is about 1 h
       45 min of flow runs, so a unit of work runs far past three hours.
     - low
     - The order of work is split into units that each land (architecture section 9).
     - The issues as filed. Issues 2 to 5 each ended green in CI.
   * - M1
     - A pending row for an unbuilt item under a design's name breaks the run.
       ``lna:views:verilog_a`` gives SIGNOFF ERROR, and ``tres:faults:foo`` fails with
       "nothing fails under the pending row".
     - low
     - Unbuilt parts stand under names of their own (prims_cells:, lna_steps:, lna_faults:
       and others). A built part that misses gets a row under the design's name.
     - signoff/pending holds no prims row, and the prims run passes.
   * - case 1
     - A "c" netlist joins the resistor bodies with ideal wires, so res_error_pct cannot see
       straps and vias. 1 ohm of wiring on the 25 ohm rsil array is a 4 % error.
     - medium
     - Every resistor array is extracted "rc" (a ``[[cell]]`` entry each in
       signoff/prims.toml). Magic's rc extraction ran on the arrays without a MOS, so the
       planned small MOS was not added.
     - In the prims run the rsil array reads 25.000 ohm on the schematic and 25.348 ohm
       extracted (+0.35 ohm), 1.39 % from the stated 25.000 ohm. tests/test_res_mim.py
       ``test_res_cells_take_rc_parasitics`` fails a resistor cell without "rc".
   * - V1
     - A pair drawn AAAABBBB and a mirror with its reference at one row end pass drc, lvs,
       the structure check and their rows, because extracted devices carry no position.
     - high
     - The structure check traces each unit's gate and diffusion nets from Activ to Metal4.
       It fails a row out of its declared order, or with side centroids more than 5 nm apart
       in x or y.
     - Faults pair_not_common_centroid and mirror_not_common_centroid (4.05 um).
       tests/test_structure.py fails a unit moved by 24 nm and passes 16 nm. Since the
       buses are sized for the current beside their centre feed (R2), an AAAABBBB pair
       puts a side's whole current on one half of each bus and no longer fits its strip, so
       the fault plants AABBAABB (5.28 um apart) in the 4f1a233 run.
   * - V2
     - Random mismatch was never characterised. 20 samples at tt gave a sigma of 1.0 % on
       the LNA pair and 3.4 % on the ratio of the nmos mirror at L 0.13 um.
     - high
     - Sigma over 40 fixed-seed samples at tt for every matched catalog cell, beside a
       Pelgrom hand calculation. Long-channel mirror cells (L of 0.5 um or more) bias the
       LNA, with a project row on sigma(ratio) of at most 1 %.
     - ``signoff sim signoff/prims.toml BENCH --corner tt --samples 40`` on commit ccb40b6:
       LNA pair 0.976 %, nmos pair 5.19 %, the 0.13 um mirrors 2.34 and 4.51 %, the long
       mirrors 0.624 and 0.561 %, the matched MIM pair 0.073 %, each within 0.89 to 1.18
       of its Pelgrom estimate (reports/prims.md, tests/test_pelgrom.py). Rows
       bias_mirror_n_sigma_pct and bias_mirror_p_sigma_pct in the prims run. Faults
       bias_mirror_n_short_channel (2.31 %) and bias_mirror_p_short_channel (3.57 %).
   * - V3
     - The resistor formula is 1.15 % off the kit model.
     - medium
     - The stated value follows the kit's simulation model, which counts the width bias
       twice. A hazard comment stands at the formula.
     - tests/test_res_mim.py ``test_unit_formula_is_the_models`` (three sizes of rppd and
       rsil against single-unit ngspice runs, 0.1 %) and
       ``test_unit_formula_counts_the_bias_twice`` (6177.9 against 6249.5 ohm). In the
       prims run res_error_pct reads 1.39 % (the rsil array), all of it wiring. The formula
       parts are under 1e-5 % and the wiring parts +0.22, +0.13 and +1.39 %.
   * - V4
     - The pair's gate buses were stacked ga then gb, with gb outside the ring, and side A
       held both row ends. LNA pair sa/sb 54.57/52.81 fF (3.28 %), two-unit nmos pair ga/gb
       4.83 %.
     - medium
     - Gate buses over the ring's top (ga) and bottom (gb) sides, ABBABAAB for four units a
       side, and the nmos catalog pair at four units. Project row pair_cap_balance_pct (at
       most 1 %) on the extracted R and C network.
     - The prims run reads 0.115 % at worst (nmos ga/gb) and sa = sb = 55.201 fF on the LNA
       pair. Fault pair_ends_on_one_side reads 3.91 %. tests/test_pair_cap_bench.py checks
       the bench.
   * - V5
     - The LEF is unsafe for a placer. The MIM and two resistor cells have no OBS in their
       LEF, NWell reaches the box edge, and a source-bus pin fed at one end carries
       2.23 mA/um on Metal3 (limit 2).
     - high
     - Every cell has a prBoundary with each layer half its space rule inside it (NWell
       0.9 um for NW.b1), LEF OBS over the whole box on every metal the cell draws except
       above its pins, OBS on Metal1 to Metal4 over resistor bodies and MIM plates, and a
       2 um feed pin at the centre of every current-carrying bus (doc/cells/abstract.md).
       Five abutment cells abut two cells of each family.
     - The 5d4e109 run: drc and lvs PASS on abut_pairs, abut_mirrors, abut_res, abut_mims
       and abut_mixed, faults abutment_no_margin and abutment_nwell_margin (drc, NW.b1) and
       lef_obs_metal_only, feed_pin_whole_bus caught. tests/test_abutment.py holds the OBS,
       the margins and the feed pins of every built LEF. The pmos cells pay up to 25 % of
       area (LNA pair 274.24 to 342.68 um2). The buses' widths and feed pins follow the
       declared currents since R2.
   * - V6
     - Lengths were written with four significant digits, so 13065 nm became 13.06u.
     - medium
     - Length.spice() writes every nanometre (commit deca38d).
     - tests/test_units.py ``test_spice_text_keeps_every_nanometre`` (13065, 123455, 1 nm
       and more). The rsil unit reached the netlist and the PCell as 13.065u until V3 moved
       it to 13.13 um.
   * - V7
     - The coupling gains ignore Cgs and Miller. A_x is 0.89 by hand and 0.445 simulated,
       R_IN moves from 37.4 to 47.4 ohm and gain from 22.95 to 20.7 dB.
     - high
     - The sizing now uses a small-signal netlist of the whole LNA in lcapy
       (sugiweave/analysis/smallsignal.py): C_gs, C_gd, C_gb and the junctions of every
       device from its operating point, the fixture, the resistors' substrate capacitance.
       The nodal equation at each gate comes with it. Each corner's DC point comes from the
       bias cell and the devices' I-V curves (sugiweave/analysis/operating.py).
     - tests/test_smallsignal.py holds the failed case (tests/cases/lna_v7_point.toml):
       A_x 0.450 at 700 MHz within 5 % of 0.445, and R_IN 46.56 ohm at 170 MHz within 5 % of
       47.4 ohm. In the 22b0053 run, bench op_proof at tt and ss_hot meets every row: currents
       0.15 %, outp under 1 mV, R_IN 0.18 %, A_x 0.08 %, A_y 0.17 %, gain 0.005 dB and S11
       at 1.7 GHz 0.16 dB at the most.
   * - V8
     - The design point misses binding rows. S11 is -8.0 dB at worst (1.7 GHz at tt, ss_hot
       and ff_cold) and IIP3 is -1.5 dBm at tt.
     - high
     - A new design point chosen by the small-signal analysis with IIP3 on paper
       (sugiweave/analysis/taylor.py, volterra.py) over a grid at ss_hot, smallest area
       first, every aim met at all five corners: W3 88 um, R5 225 ohm, C3 2.5 pF, C1 1.2 pF,
       M3 at 1.46 mA (reports/lna-analysis.md).
     - The 22b0053 run meets every row on the schematic at the five corners: S11 -11.19 dB,
       IIP3 3.29 dBm (at -25 dBm a tone), gain 17.16 dB and NF 3.98 dB at ss_hot, the worst
       corner for each. The 8cb17b3 run had S11 -8.37 dB and IIP3 -5.24 dBm there.
   * - V9
     - The bias replicas sit at VDS = VGS while M1 runs at 0.63 to 0.81 V, so I1 moves -5 %
       at ss_hot and +8 % at ff_cold. A VDS-tracking servo held 0.7 % but cost IIP3 and S11
       at ss_hot.
     - medium
     - Diode replicas at 1/16 from an on-chip beta-multiplier reference (rppd), chosen with
       the benches (reports/lna.md). M1's current follows the supply, which keeps headroom at
       1.08 V. No servo was simulated in the project.
     - The lna run: I1 3.10 to 3.67 mA over the corners at their own supply, 3.31 to 3.48 mA
       at 1.2 V, idd 7.00 to 7.36 mA at 1.2 V. Start-up at every corner in 1.10 us at the
       most (row startup_time_us).
   * - V10
     - c3_open drops the gain 4.0 dB in simulation against 1.4 dB predicted. The open gate
       floats behind 100 kohm and follows its source and drain (v(g1)/v(inp) = +1.43).
     - medium
     - c3_open is predicted on the small-signal netlist with C3 removed, so M1's gate keeps
       R1 and its own capacitances to its source, drain and body (sugiweave/analysis/faults.py).
     - At the previous point the netlist gives v(g1)/v(inp) = +1.43 and 16.44 dB at tt,
       where the schematic with C3 removed gave 16.43 dB. At the new point it predicts
       13.25 dB at ss_hot and 13.57 dB at tt; ``make c3-open-study`` on the schematic of
       commit 22b0053 gives 13.21 and 13.54 dB (a drop of 3.95 dB at ss_hot).
   * - V11
     - The code does not follow the house style (26 % bare-label comments, summary headers
       in 29 of 30 files, comments citing the plan, short names, two review documents).
     - low
     - The two review documents are now this one. sugiweave/, benches/, the Makefile,
       README.md and reports/ were rewritten with no module headers, section markers in
       capitals, whole-word names and cell ports in tables under doc/cells/. A cell placed
       twice is drawn once (``Cell.draw``).
     - Views byte-equal before and after each part of the rewrite (build/spice, build/lef
       and build/gds, compared with ``diff -r`` once GDS timestamps were turned off, and
       ``make check-design-point``). Bare-label comments rose from 21 % to about 80 % by a
       comment count of sugiweave/, the Makefile and benches/. Fault draw_cache_off is
       caught by tests/test_abutment.py.
   * - D1
     - One Via2 fewer (4 to 3) on one of side A's drain strips of the LNA pair passed every
       check. Since R2 the drain strips carry two Via2, and the fault plants one.
     - medium
     - The structure check compares the Cont, Via1 and Via2 counts of every strip of one
       side with the other's, per unit.
     - Fault pair_via2_missing. tests/test_structure.py ``test_one_via2_fewer_fails``.
   * - D2
     - Mirror reference units moved to one row end (OOROO to ROOOO) passed every check.
     - medium
     - As V1.
     - Fault mirror_not_common_centroid.
   * - D3
     - ``Canvas.cuts`` without its big-array space branch passed, because no catalog cell
       draws such an array.
     - low
     - Unit tests of ``cuts()`` past the 4 x 4 (Cont) and 3 x 3 (Via1 to Via4) limits,
       measured against Cnt.b1, V1.b1 and Vn.b1.
     - Fault cuts_no_big_space. tests/test_canvas.py.
   * - D4
     - The mirror's Metal4 diode strap at one row end was seen only by the rebuilt check.
     - low
     - The structure check fails Metal4 straps whose centroid is more than 5 nm off the
       row's centre, or fewer than two.
     - Fault mirror_diode_strap_one_end.
   * - D5
     - C3 fed from inp, the input of its own half, left the gain at 16.37 dB and moved only
       S11, a listed row, at commit c3d6547.
     - high
     - ``make check-symmetry`` maps the LNA netlist onto itself under the swap of inp/inn,
       outp/outn, g1/g2 and g3/g4, and checks that every gate of the two pairs is fed
       through a capacitor from the other half's input. Bench ac prints the output balance, held by rows balance_amp_db
       (0.5 dB) and balance_phase_deg (3 degrees).
     - tests/test_symmetry.py. Faults c3_own_input (9.3 to 10.2 dB of amplitude balance),
       c3_own_input_gain and c3_own_input_netlist. Fault c3_own_input_phase (0.93 to 1.30
       degrees) is not caught and stands in signoff/pending.
   * - D6
     - The start-up bench could not fail. With the start-up branch (S1 to S3) removed, the
       supply ramp still started the reference, and M1 reached 90 % 1.70 to 1.93 us after
       the ramp's beginning over the five corners, under the 2 us row. A 100 us ramp
       started it as early as the design.
     - high
     - Every transient starts at 0 V of supply (uic), where every node at 0 V is already
       the zero-current state, so an initial condition adds nothing. Switches hold the
       pmos gates (nl) at the supply and the nmos gates (nr) at 0 V until the ramp ends.
       The bench ramps in 1 us and in 100 us and times M1 from the ramp's end. Rows
       startup_time_us and startup_slow_time_us allow 1 us from there, the former 2 us from
       the start of a 1 us ramp. A ramp whose M1 stays under 90 % for 3 us gets no time
       figure, and one where M1 is not held off gets none at all. Fault
       bias_startup_removed is held against all four start-up rows.
     - ``signoff sim signoff/lna.toml startup --schematic`` at the five corners on commit
       ae62d31: 0.78 to 1.16 us after the 1 us ramp and 0.75 to 1.04 us after the 100 us
       ramp. Both time rows miss at ss_hot (1.16 and 1.04 us), because M1's gate settles
       through R1 (100 kohm) on C3 (2.5 pF) for about 1 us, and stand in signoff/pending.
       Under the fault only ss_hot gives a time (2.82 and 2.73 us), and the error rows catch
       it (5.98 and 4.57 % at ss_hot, over 98 % elsewhere). The two time entries are listed
       misses.
       tests/test_lna_benches.py: a stand-in loop timed against its time constant, one
       that stays off, M1 held at 0.9 and 1.1 % of its current, a cell without the held
       nodes.
   * - D7
     - A matched MIM array drawn AABB instead of ABBA passed every check, because extraction
       carries no gradient. The review read a mismatch of 0.000003 % against 0.11 % for
       ABBA, and only the committed LEF differed.
     - medium
     - The structure check reads each MIM unit's capacitor from its TopMetal1 and Metal5
       nets and fails the array out of its declared order, or with the two capacitors' MIM
       centroids more than 5 nm apart in x or y.
     - Fault mim_not_common_centroid (31 um apart) in the e6c1436 run.
       tests/test_structure.py fails a unit moved by 12 nm (6 nm on its capacitor's
       centroid) and passes 8 nm, and fails a unit off its plates and an array without MIM.
   * - D8
     - With the even strips, the end strips among them, on the drain bus, drc, lvs, the
       structure check and the rows passed, because LVS takes source and drain as one. The
       review put the extra drain junction capacitance on outp at about 50 %.
     - medium
     - The structure check fails a pair or mirror unit whose end strips are not both on the
       unit's declared source net (sa, sb or s in the pairs, s in the mirrors).
     - Fault pair_strip_roles_swapped in the e6c1436 and 4f1a233 runs.
       tests/test_structure.py fails every row cell of the catalog with all its units
       swapped, one swapped unit of the LNA's nmos pair and of the nmos mirror, and one end
       strip of that pair. The input pair joins its sources on Metal2 since R2, where moving
       Via2 cuts changes no strip's net, so only the fault covers its strip roles.
   * - D9
     - The sizing's worst NF over the band was unchecked: np.max turned to np.min in
       sizing.small_signal was caught only because design/lna.toml differed from a fresh run,
       and that point read NF 4.06 dB at ss_hot on the bench against the 4.0 dB aim.
     - medium
     - smallsignal.nf_band gives the band's highest NF and where it falls. sizing.small_signal
       and faults.m3_quarter both take it.
     - tests/test_sizing.py ``test_sizing_takes_the_highest_noise_figure_of_the_band`` on
       stand-ins whose NF rises at the low edge (gate resistors behind 1 pF) and at the top
       edge (5 pF pads). With argmax turned to argmin in a copy, both cases fail.
   * - D10
     - The bias cell's sink mirror built with the source ratio (6 units, not 8) was first
       caught by the V7 point's pinned figures.
     - medium
     - A cell test reads both mirrors' output units from the LNA's netlist.
     - tests/test_lna_cell.py ``test_bias_mirrors_have_the_design_points_output_units``. With
       the sink mirror built from source_ratio in a copy, it fails.
   * - D11
     - A load string's current density was unchecked. R5/R6 drawn as one 225 ohm string met
       every row once the op probes' string count was changed too, while each 2 um string
       carried 1.15 mA/um at ff_cold.
     - medium
     - The LNA's netlist states the probes' sizes and the load's string count as lna_*
       parameters (Lna.probe_params), and the op bench reads them. Row load_density_ma_per_um
       holds each string to 0.6 mA/um, half the 1.2 mA/um that the kit's rppd PCell states,
       and fault load_one_string plants the one-string load.
     - In the d84e36c run the row reads 0.288 mA/um at ff_hot_lo and the fault is caught at
       1.151 mA/um. tests/test_op_probes.py holds I3 against the PSP units with one string and
       with four, the density against v(outp) / R by hand within 2 %, the larger side in both
       orders, and a netlist without the parameters, which fails. Open: the current-density
       check of layout step a, which is not built.
   * - D12
     - The ntap ring's clearance cited pSD.d (N+ Activ in PWell) and added 0.1 um. Taking the
       300 nm off passed drc and lvs and shrank the pmos pair by 7 %.
     - medium
     - Each ring is drawn at the space of the rule that binds it, from the shapes inside it
       (guard_ring.keep_out): pSD.d1 in NWell, Act.b, Gat.d and M1.e for every ring, pSD.d,
       pSD.j, pSD.b and EXTB.c for a ptap ring. No margin is added.
     - ``signoff run signoff/prims.toml`` passes drc and lvs on the 18 cells. Fault
       ring_space_short draws every ring 5 nm short and drc fails each cell with a ring on its
       binding rules. tests/test_guard_ring.py holds each rule on stand-in shapes. The areas
       before and after are in reports/prims.md (the input pair 342.68 to 312.99 um2).
   * - R1
     - The op bench read six PSP device parameters by instance name, which extraction
       renumbers, so the idd and margin rows would have failed on an extracted netlist.
     - high
     - The bench reads each margin from a one-finger probe device of the same kind whose
       terminals E-sources hold at the core's node voltages, and I3 as I1 less the current
       of a probe load string.
     - tests/test_op_probes.py holds the probes' margins to the PSP devices' within 1 mV and
       I3 within 0.1 % at the five corners (under 0.001 mV and 0.001 % seen), and sees a
       probe of twice the finger width.
   * - R2
     - The LNA pair's 1.525 um Metal3 buses carried 2.24 mA/um fed at one end, the input
       spent 0.56 ohm inside the pair cell, mostly in four Via2 cuts a strip, and no check
       held a bus to a current.
     - high
     - The kit module carries the technology LEF's DC limits. Pairs and mirrors take a
       declared current (the design point's highest corner for the LNA's pairs) and size
       each bus for the current beside its centre feed, each strip's Via2 and the feed
       pin's Via3, and the source buses take the rest of the strip. The input pair's
       sources are joined on Metal2 without Via2. The structure check reads every bus,
       strip and feed pin from the GDS. The source-drop bench measures each source pin's
       series resistance on the extracted network.
     - In the 4f1a233 run: the structure check passes all seven rows, fault
       pair_bus_over_current_limit is caught, and rows pair_p_source_r_ohm (0.299 ohm
       against 0.3) and pair_n_source_r_ohm (0.182 ohm against 0.33) are met.
       tests/test_structure.py (a bus one grid step under its need, a missing current, a
       via stack one cut short, Metal1 past the last Via1, a feed off centre both ways, a
       Metal2 source bus one Via2 short of its net) and
       tests/test_pair_drop_bench.py. Open: the row is met with 0.3 % to spare, at 3.4 mA
       (1.12 mV at ff_cold's 3.755 mA), and with Magic's default cut resistances, where the
       kit's high values (the sixth-landing review's L5) are left to layout step a.
   * - 6L1
     - The five corners never pair heat with fast devices or low-value passives, and the
       constant-gm reference raises its current as the mobility falls: idd at 1.2 V reads
       10.34 mA with ff devices, bcs passives and 85 C, against 8 mA.
     - high
     - Crossings run before the layout (``make crossings``, six crossings, reports/crossings.md),
       and the three that bind a row (ff_hot_lo, ss_cold_lo, ss_bcs_lo) kept as corners of
       signoff/lna.toml. The bias that holds the supply row hot is not designed yet.
     - In the 11a808f run (``signoff run signoff/lna.toml``, eight corners) idd_ma misses at
       ff_hot_lo (10.34 mA) and idd_mc_ma there on all 40 samples, both listed in
       signoff/pending; the same run found im3_slope and iip3_spread_db missed at ss_cold_lo
       (3.45 dB/dB, 1.14 dB), also listed. tests/test_tables.py holds the crossings and
       mismatch tables. Open: the whole grid of crossings, the iip3 bench at them, and the
       design change.
   * - 6N1
     - On a clean clone with the system's python3 3.13.5 first on PATH, ``make setup`` failed,
       because lcapy 1.26 declares the "importlib" package, a Python 2 backport that does not
       build under 3.13.
     - high
     - lcapy is installed without its declared dependencies (nodeps.txt), and the modules it
       imports are pinned in pyproject.toml. Every step that needs the analysis's packages
       (the proof and post commands of signoff/lna.toml, check-device, the tables) runs in
       the project's venv, because the system's 3.13 has no sympy.
     - tests/test_lcapy.py runs an RC network through lcapy against its hand value. ``bash
       .ci/run`` on clean clones of commit d15f0a2 with an empty HOME passed with 3.13.5
       first on PATH (632 s) and with 3.11.7 (630 s), 923 unit tests each.
   * - 6N2
     - Both start-up time rows missed at ss_hot and ss_cold_lo (1.16 and 1.25 us after the
       1 us ramp), because the sizing floored every gate resistor at 100 kohm and M1's gate
       settled through R1 on 2.5 pF.
     - high
     - Each gate resistor is a sizing knob, from the smallest 25 kohm step with R C^2 >= 9e-20
       up to the largest with R C <= 125 ns, the bound the start-up bench gives (0.02 us +
       4.9 R1 C3 at ss_cold_lo). The design point takes R1/R2 at 25 kohm (62.5 ns) and keeps
       R3/R4 at 100 kohm, 7532 um2 against 8066 um2 with the former floor.
       reports/lna-analysis.md states the rule as sizing.gate_options applies it.
     - In the d84e36c run the rows read 0.32 and 0.35 us at ss_cold_lo, and the faults
       bias_startup_removed and bias_startup_removed_slow are now caught. NF rose from 4.00 to
       4.02 dB at ff_hot_lo. tests/test_sizing.py holds both bounds of the gate resistor.
   * - 6N3
     - sugiweave/cell.py imported Box and Canvas from sugiweave/cells/route.py, one of its own
       cells' files.
     - low
     - The drawing helpers moved to sugiweave/canvas.py, below cell.py.
     - tests/test_imports.py fails a module below the cells (cell.py, canvas.py, units.py,
       the kit) that imports from cells/, and holds the walk to three spellings of such an
       import.
   * - P1
     - The pair bench printed id_mismatch_pct = 0 (a pass) for a pair that drew no current,
       because a failed gate search did not stop the figure.
     - high
     - The bench prints the figure only when both searches land within 0.1 % of the bias.
     - tests/test_pair_bench.py ``test_a_pair_off_its_bias_prints_no_figure``.
   * - P2
     - The mirror bench would print a ratio error for an output running backwards.
     - medium
     - The bench prints no figure unless every output current is positive.
     - tests/test_mirror_bench.py ``test_an_output_running_backwards_gets_no_figure``.
   * - P3
     - klayout runs started together lose the kit's PCell library, which writes and deletes
       its modules as $TMPDIR/NAME_pre.py. With 8 runs at once 6 of 24 failed, in signoff's
       faults check too.
     - medium
     - The Makefile gives every klayout run a TMPDIR of its own.
     - On commit 37408a1, 40 runs, 8 at a time on three cores (``make -j8`` of the GDS
       views, four times), all passed with every LEF equal to the committed one. The prims
       run caught 15 of 15 faults.
   * - P4
     - The ntap ring is a plain NWell tie without nBuLay, so the 1 um width of NBL.a does
       not bind it.
     - low
     - Ring width is a cell parameter, 0.36 um by default.
     - The prims run passes drc on the cells with an ntap ring.
   * - P5
     - The first hand analysis took white channel noise only. M1's drain noise at 100 MHz
       came out 53 % over it, because the flicker corner of these devices lies near the
       band.
     - high
     - The analysis takes S_id as white plus flicker (PSP's sid and sfl).
     - ``make check-device`` against ``.noise`` at 100 MHz: gamma of M1 -0.04 %, of M3 -3.39
       % (tolerance 10 %).
   * - P6
     - The paper's (4) is twice the gain from the source's EMF, and its (6) is not this
       balun's cancellation condition, A_y g_m3 = 2 / R_S.
     - high
     - The design uses the derived forms.
     - tests/test_analysis.py (sympy) and reports/lna-analysis.md. The review's simulation
       with an ideal balun confirmed both.
   * - S1
     - A resistor array's ring without contacts passed drc and lvs (only pex crashed), and
       the structure check covered pairs and mirrors only.
     - medium
     - The structure check covers every ring of the catalog. It fails a ring side with no
       contact or with more than 1 um between neighbouring contacts.
     - Fault res_ring_no_contacts. tests/test_structure.py fails two contacts out at 1.02 um
       and passes one out at 0.68 um.
   * - S2
     - The lef_size_dbu fault expected a message with the pair's width, so any change of the
       pair's width broke it.
     - low
     - The LEF check gives a failing axis as a ratio of the GDS box ("SIZE width is 1000
       times the GDS box").
     - Fault lef_size_dbu. tests/test_lef_size.py.
   * - P7
     - A pair of two units a side (ABBA) cannot give each side a row end. The pair_cap bench
       on commit 776fc22 with the nmos catalog pair at two units (a scratch copy) read ga
       1.991 against gb 1.876 fF, 5.93 %.
     - low
     - Documented at ``pair.pattern``. The catalog holds no such pair, so the balance row
       does not cover one.
     - Open, because a pair of two units a side is not characterised.
   * - P8
     - The shared bias spreads the core currents. Over 40 samples at tt, I1 spreads 2.9 %
       sigma, I3 4.6 %, outp 33 mV and idd reaches 7.78 mA. The replicas lead (the kit's
       2 nm length error an instance is 1.5 % at 0.13 um), then the long-channel mirrors and
       the reference loop.
     - medium
     - Not fixed yet. Doubled replicas cost 0.36 mA and gave no measurable gain over 40
       samples. More replica instances and larger mirror units are the next candidates.
     - ``signoff sim signoff/lna.toml op --schematic --samples 40`` and ``make
       bias-study`` (reports/lna.md). No row holds the spread.
   * - P9
     - The LNA's bias mirrors (1:8 nmos at L 2 um, 1:6 pmos at L 1 um, about 25 uA a unit)
       are not the characterised catalog mirrors (1:4 at 106.25 and 33.25 uA a unit).
     - low
     - Not fixed yet.
     - Open. Their spread is inside the lna run's op mismatch figures only.
   * - P10
     - In an ngspice control block, ``>`` and ``<`` redirect output, so ``let x = (a > b)``
       writes a file and leaves x undefined. The first ac and sp decks printed no figure.
     - low
     - The decks compare with ``gt`` and ``lt``.
     - signoff failed both rows ("not measured") until the decks were mended.
   * - P11
     - The first noise bench printed 0 dB for a cell with neither gain nor noise, because
       ngspice gives such a cell an inoise of 0, which passed the bench's finiteness test.
     - medium
     - The noise bench runs an ac sweep first and gives no figure when the gain is under
       -200 dB anywhere in the band.
     - tests/test_lna_noise_bench.py ``test_empty_cell_gets_no_figure``.
   * - P12
     - The hand noise factor met its 0.3 dB proof row partly because two of its errors
       offset each other. It leaves out the induced gate and gate-resistance noise of M3
       and M4 (about 0.145 of F - 1 at tt), and it gave their channel noise too large a
       share (0.379 against 0.324 a side at 708 MHz) because its gate networks ignored the
       feedback through C_gd (V7).
     - medium
     - The sizing's NF now comes from the small-signal netlist, which holds C_gd. Bench
       nf_proof still evaluates the mid-band model (sugiweave/analysis/model.py), and
       neither model carries the induced gate noise.
     - Row proof_nf_db: 0.059 to 0.071 dB in the 22b0053 run. The netlist's NF lies 0.02 to
       0.06 dB under the noise bench at the five corners (reports/lna.md).
   * - P13
     - At the new design point the iip3 bench at -35 and -30 dBm a tone gave no intercept
       at ff_cold: the IM3 products stood 26.2 dB over the numerical floor. The gate
       networks now settle with about 0.28 us (100 kohm and 2.5 pF), longer than the
       bench's 100 ns, and a reltol of 1e-5 or 1e-6 did not move the floor.
     - medium
     - The tones were -30 and -25 dBm from commit 22b0053 to commit d7594df, which went back
       to -35 and -30 dBm with 300 ns of settling (P15).
     - Row im3_floor_margin_db: 32.9 dB at ff_cold in the 22b0053 run, 37.8 dB in the
       d7594df run.
   * - P14
     - With R5 at 225 ohm no row catches M3 at a quarter of its width (L3).
     - medium
     - Row dc_offset_mv holds |v(outp) - v(outn)| at the operating point to 20 mV, and
       fault m3_quarter_offset plants the same patch against it.
     - tests/test_lna_benches.py ``test_offset_is_the_size_of_the_difference`` (outp high
       and outn high). In the 22b0053 run the fault reads 178.8 to 204.6 mV.
   * - P15
     - At -25 dBm a tone ss_cold_lo left the cubic region (im3_slope 3.45 dB/dB, iip3_spread_db
       1.14 dB in the 11a808f run), while at -35 dBm the IM3 products stood only 22.6 to
       28.4 dB over the floor at four corners after the bench's 100 ns of settling. That floor
       was what was left of the gate networks' start, which settles with R3 C1 (120 ns), not
       numerical noise.
     - medium
     - Bench iip3 drives -35 and -30 dBm a tone and settles for 300 ns. Three attempts are
       recorded: -35 and -30 dBm after 100 ns at the former design point (26.2 dB at ff_cold),
       the same at this point (22.6 dB at ff_cold, four corners under 30 dB), and the same
       after 300 ns, which meets every row.
     - In the d7594df run (``taskset -c 0,1 signoff run signoff/lna.toml`` on commit d7594df)
       im3_slope reads 3.04 to 3.13 dB/dB, iip3_spread_db 0.33 dB at the most, the floor
       margin 37.8 dB at ff_cold and iip3_dbm 3.68 dBm at ss_hot. tests/test_iip3_bench.py
       holds the deck's levels and the intercept of a cubic stand-in at them.
   * - P16
     - Documents put the supply row's miss at ff_hot_lo alone. At 1.2 V it also misses at
       tt 85 C and ff/bcs 27 C.
     - low
     - README, signoff/pending and reports/lna.md name both crossings.
     - Documents only. No make target runs them.
   * - P17
     - The matched MIM array set A and B bottom plates 0.21 um apart (Mn.b), though the
       15.29 um plates need Mn.f (0.6 um) and Mn.e (0.24 um). B's two plates left a notch
       of the same width. The kit's DRC deck and so signoff's drc pass two wide lines facing
       each other, because the line's own edge shields the space.
     - high
     - A and B plates keep ``Kit.space_nm`` (Mn.f here). Plates of one capacitor side by
       side are joined in Metal5. mim_600f_u2x2 grew from 1429.4 (d4802a1 run) to 1447.2 um2
       (+1.2 %, ba5fb8f run).
     - ``make check-wide-space`` (sugiweave/checks/wide_space.py) on every catalog cell,
       tests/test_wide_space.py (each limit just past and just met, a notch, the least of two
       spaces in both orders, missing and garbled inputs) and fault mim_plate_space_narrow.
       The ba5fb8f run is ``signoff run signoff/prims.toml`` on commit ba5fb8f (SIGNOFF PASS,
       25 of 25 faults caught), and the check passes on all eighteen cells there.
