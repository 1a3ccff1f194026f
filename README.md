# sugi-weave

A Python library of layout primitives for the IHP SG13G2 process, proven on an RF block: the
inductorless, noise-cancelling wideband LNA of "An Open-Source-Input, Ultra-Wideband LNA with
Mixed-Voltage ESD Protection for Full-Band (170-to-1700 MHz) Mobile TV Tuners", redesigned
for 1.2 V sg13_lv devices. Each cell is a frozen dataclass with checked, grid-snapped sizes
that writes its SPICE subcircuit, its GDS (through klayout.db, with the kit's SG13_dev PCells)
and its LEF.

## Two commands

    make         # set-up, every view (build/spice, build/gds, build/lef), every sign-off
    make test    # set-up, every view, the unit tests, the own checks, every sign-off: what CI runs
                 # (signoff/prims.toml and signoff/lna.toml)
    make check   # the own checks: structure, LEF SIZE against the GDS box, the design point
                 # equal to a fresh run, the single-device check of the hand analysis
    make design-point   # sizing and design/lna.toml, reports/lna-analysis.md (committed)
    make c3-open-study  # C3 removed from the LNA's schematic, ac and sp (outside CI)

`make update-lef` copies the built LEF views to lef/ (committed; signoff's rebuilt check holds
them equal to the built ones).

## Tools it needs

PDK_ROOT with ihp-sg13g2, KLayout, ngspice, Magic, Netgen, python3 (3.11 or later) and
`signoff`, the machine's sign-off command. Only the last line of a `signoff run`,
**SIGNOFF PASS**, means signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, and is not a sign-off.

## Layout

    sugiweave/units.py        lengths in integer nm, electrical units; strings with units only
    sugiweave/kit/            the one module that names the kit (layers, rules, models)
    sugiweave/cell.py         Cell base: name(), ports(), spice(), draw(), lef()
    sugiweave/cells/          one cell per file: mos, guard_ring, pair, mirror, res_array,
                              mim_array, bias, lna; row.py and route.py are shared drawing
                              helpers
    sugiweave/checks/         own layout checks: structure (ring and its contacts, dummies,
                              unit order, centroids, cuts per strip), lef_size
    sugiweave/analysis/       the LNA's hand analysis: the small-signal netlist in lcapy
                              (smallsignal.py), the DC point from the bias cell
                              (operating.py), IIP3 from the devices' Taylor coefficients
                              (taylor.py, volterra.py), sizing, fault predictions, the
                              sympy closed forms against the paper, the single-device
                              check; pelgrom.py, the matched cells' mismatch estimate;
                              op_proof.py and nf_proof.py, the analysis against the
                              whole LNA (operating point, coupling, S11, noise figure)
    sugiweave/measure/        the post scripts of the transient benches: one-period DFT,
                              the two-tone intercept (iip3.py), the transient gain
    design/lna.toml           the LNA's design point (generated)
    sugiweave/catalog.py      the characterisation cells that signoff/prims.toml lists
    sugiweave/draw.py         the `klayout -zz -r` entry that writes one cell's GDS and LEF
    benches/prims/            ngspice decks that print the specification's figures;
                              pair_cap.py runs pair_cap.sp on the extracted R and C network
    benches/lna/              the LNA's decks (op, ac, sp, noise, iip3, tran, startup) and
                              balun.inc, the fixture every one of them includes (ideal
                              balun, pads, loads)
    tests/                    unit tests (pytest); tests/faults/ the planted faults' patches
    signoff/                  sign-off configurations, the locked limits, the pending list
    reports/prims.md          areas, wiring capacitance, measured figures, sign-off time
    reports/lna.md            the LNA on the schematic: bias, figures at every corner, the
                              hand analysis beside them, start-up, mismatch, sign-off time
    reports/lna-analysis.md   the hand analysis: derivation against the paper, sizes, corners,
                              predicted faults (generated)
    doc/design_review.rst     the review table: each finding, its severity, fix and coverage

## Reading signoff/pending

One row a line: a key, then the reason. A key `NAME:CHECK:ITEM` (`lna:spec:s11_db`) is a
check or a row of that sign-off that still fails; signoff runs and prints it, and the run is
OPEN, not PASS, while any such row stands. An item ending in `/schematic` is a row held to
the schematic until the layout exists. Keys under other names (`lna_steps:`,
`lna_faults:` ...) are parts not built yet. A row is dropped when its part is met; CI prints
the list at the end of every run. The prims sign-off holds no row: SIGNOFF PASS (commit
a756ced, reports/prims.md). The LNA sign-off (signoff/lna.toml) is OPEN: the layout is not
drawn, every row is met on the schematic, and three fault entries (m3_quarter,
m3_quarter_gain, m3_quarter_headroom) are not caught (reports/lna.md).
