# Review table

Every finding of the plan's design review (first round) by its id, with the test or run that
answers it and that run's result; "open" where nothing answers it yet, with the reason.
Figures of the hand analysis are from `make design-point` (reports/lna-analysis.md, generated;
`make check-design-point` holds it equal to a fresh run). Runs named "prims run" are `signoff run signoff/prims.toml` on commit b99efd0, signoff 1.6c,
2026-12-23 (ten cells, six faults): SIGNOFF PASS.

| id | finding | answered by | result |
|---|---|---|---|
| O1 | a guard ring alone cannot pass LVS | cell ring_ntap_mos_p_w2_l0p13_f2 (ring around one pmos whose body is the ring's net), prims run | lvs PASS (also drc, pex, lef PASS) |
| O2 | gate-bias resistor noise left out of (5) | hand analysis carries R1-R4 as gate noise (sugiweave/analysis/model.py); reports/lna-analysis.md gives NF at 170 MHz with and without them at every corner; R C^2 = 1.44e-19 in the design point (design/lna.toml). The comparison against the whole LNA's .noise waits for the LNA netlist (lna_proofs:nf_expression) | R1-R4 take 0.06-0.14 of F - 1 at 170 MHz over the corners (under 0.3); NF 3.30 dB with them, 3.08 dB without at tt; .noise comparison open |
| O3, L4 | c3_open may not trip the gain row or may void the run | open: the LNA and its faults are not built | - |
| O4 | GDS box against LEF SIZE not checked by signoff | partly: tests/test_views.py holds each built LEF's SIZE to its GDS box (exact, in nm); the own check with its fault lef_size_dbu is issue 3 | tests pass (make test); check and fault open |
| O5, L2 | IIP3 over the wrong set; signed spread passes | open: IIP3 bench not built | - |
| L1 | balun pushes the DC bias through the 50 ohm source | open: the balun fixture is not built | - |
| L3 | m3_quarter barely moves NF | reports/lna-analysis.md, predicted faults, every corner (sugiweave/analysis/faults.py: DC point solved on ngspice I-V curves, then the small-signal model) | NF moves -0.07 to +0.26 dB and stays 0.4 dB or more under 4.5 dB; gain falls 0.8 to 3.6 dB and stays over 16 dB (18.8 dB at ss_hot); outp rises to 0.88-0.93 V and M1 leaves saturation at ss_hot. Neither row is predicted to catch it: lna_faults:m3_quarter and m3_quarter_gain are expected misses, to be listed when the faults run |
| L5 | rsil loads lose tracking at corners | open: loads and op bench not built | - |
| B1 | CI budget has no room for later designs | prims sign-off timed on two cores: reports/prims.md | 96 s against a 7 minute share |
| B2 | units of work far over three hours | the issues as filed (2 to 5), each ending in a landing | issues 2, 3, 4 and 5 each ended green in CI |
| M1 | rows for unbuilt items under a design's name break the run | signoff/pending kept unbuilt parts under prims_cells:, prims_faults:, prims_checks: until each was built; prims run | every prims row dropped as met; SIGNOFF PASS |

## Found in the project's own work

| id | finding | answered by | result |
|---|---|---|---|
| P1 | the pair bench printed id_mismatch_pct = 0 (a pass) when a pair drew no current: the gate search failed and its errors did not stop the figure | tests/test_pair_bench.py (a pair off its bias prints no figure); the bench prints the row's figure only when both searches land within 0.1 % of the bias | test passes |
| P2 | the mirror bench would print a ratio error for an output running backwards | tests/test_mirror_bench.py; the bench prints no figure unless both output currents are positive | test passes |
| P3 | klayout runs that start together lose the kit's PCell library: it writes preprocessed modules to $TMPDIR/NAME_pre.py and deletes them (6 of 24 failed with 8 runs at once, in signoff's faults check too) | Makefile: a TMPDIR of its own for each klayout run | 0 of 32 failed with 8 at once; faults 6 of 6 |
| P5 | the first hand analysis took each device's white channel noise only; the single-device check (`make check-device`) put M1's drain noise at 100 MHz 53 % over it: these 0.13 um devices' flicker corner lies near the band | the analysis takes S_id = white + flicker (PSP's sid and sfl, devices.OpPoint.s_id); the check compares it with .noise at 100 MHz | M1 -0.04 %, M3 -2.4 % (tolerance 10 %) |
| P6 | the paper's (4) is twice the gain from the source's EMF (with R5 // r_o3 for its R_S // r_o3), and its (6) is not this balun's cancellation condition, A_y g_m3 = 2 / R_S | tests/test_analysis.py (sympy) and reports/lna-analysis.md | the design uses the derived forms |
| P4 | guard rings: the ntap ring is a plain NWell tie without nBuLay, so NBL.a's 1 um width does not bind it; ring width is a cell parameter, 0.36 um by default | drc PASS on every cell with an ntap ring (prims run) | PASS |

## Second review (issue 7)

The cases of the second review are entered in doc/design_review.rst with their resolution.
Case 1 (resistor row blind to wiring resistance): fixed; the resistor arrays take "rc" (held
by tests/test_res_mim.py::test_res_cells_take_rc_parasitics) and the 25 ohm rsil array shows
+0.35 ohm of wiring in its extracted netlist (reports/prims.md).

## Third review (issue 9)

Findings V1, V4 and D1-D4 of the review of the signed-off primitives, with its side
findings, are entered in doc/design_review.rst as a table with the fault or test that covers
each and the prims run on commit 776fc22 (SIGNOFF PASS, 13 of 13 faults caught).

