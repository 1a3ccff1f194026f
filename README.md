# sugi-weave

sugi-weave is a Python library of layout primitives for the IHP SG13G2 process. We prove it
on an RF block, the inductorless, noise-cancelling wideband LNA of "An Open-Source-Input,
Ultra-Wideband LNA with Mixed-Voltage ESD Protection for Full-Band (170-to-1700 MHz) Mobile
TV Tuners", redesigned for 1.2 V sg13_lv devices.

Each cell is a frozen dataclass whose sizes are checked and snapped to the grid. A cell writes
its SPICE subcircuit, its GDS (through klayout.db, with the kit's SG13_dev PCells) and its
LEF.

## Building and testing

Two commands do the whole job, set-up included:

- `make` sets up the Python environment, builds every view (build/spice, build/gds,
  build/lef), runs the own checks and runs every sign-off (signoff/prims.toml and
  signoff/lna.toml). The environment is a venv in .venv on the python3 found first on PATH,
  with the pinned packages of pyproject.toml and, without its declared dependencies, lcapy
  (nodeps.txt). Every step that needs those packages runs in the venv.
- `make test` does the same and runs the unit tests as well. This is what CI runs.

CI calls `.ci/run`. It checks that the tools below and PDK_ROOT are present (installing make
and git if they are missing), runs `make test` and prints signoff/pending at the end.

The other targets are for work on one part:

| command | what it does |
|---|---|
| `make check` | the own checks: structure, LEF SIZE against the GDS box, the wide-line space of Metal1 to Metal5, the design point equal to a fresh run, and the single-device check of the hand analysis |
| `make bus-table` | the DC figures of every catalog pair's and mirror's buses, read from the GDS (reports/prims.md) |
| `make design-point` | the sizing, which writes design/lna.toml and reports/lna-analysis.md (both committed) |
| `make c3-open-study` | ac and sp on the LNA's schematic with C3 removed (outside CI) |
| `make crossings` | the LNA's op, startup, ac, sp and noise benches and the primitives' benches at six crossings of the corner ranges, written to reports/crossings.md (outside CI) |
| `make mc-table` | mean, sigma and worst sample of every LNA row run over mismatch samples, written to reports/lna-mc.md (outside CI) |
| `make update-lef` | copies the built LEF views to lef/ (committed, and signoff's rebuilt check holds them equal to the built ones) |
| `make preview CELL=name` | a PNG of one cell, drawn through KLayout, written to doc/cells/img/NAME.png |

## Tools

The project needs the following on the machine:

- PDK_ROOT set, with ihp-sg13g2 under it
- KLayout, ngspice, Magic and Netgen
- python3, 3.11 or 3.13 (`.ci/run` passes on a clean clone with the machine's 3.11.7 and with its
  system 3.13.5 first on PATH)
- `signoff`, the machine's sign-off command

Only the last line of a `signoff run` decides, and only **SIGNOFF PASS** there means signed
off. SIGNOFF OPEN means that everything that failed is on the pending list. It is not a
sign-off.

signoff's drc runs the kit's KLayout deck. That deck checks the wide-line space rules of
Metal1 to Metal5 with the line's own edge shielding the space, so it passes two wide lines
that face each other at any space (two 15 um Metal5 plates 0.21 um apart pass). `make
check-wide-space` runs the same rules with shielding off on every catalog cell, and fault
mim_plate_space_narrow plants such a space.

## What is open

The prims sign-off holds no pending row and passes (SIGNOFF PASS on commit ba5fb8f, see
reports/prims.md). The LNA sign-off (signoff/lna.toml) is OPEN. Its layout is not drawn.
On the schematic the supply row misses at ff_hot_lo and, at 1.2 V, also with typical
transistors and passives at 85 C and with fast transistors and bcs passives at 27 C,
crossings outside the eight corners.
Its row over mismatch samples misses at ff_hot_lo and at ss_bcs_lo. Three fault entries
are not caught (see reports/lna.md and signoff/pending).

signoff/pending lists what is open, one row a line, a key and then the reason. CI prints it
at the end of every run. The keys read as follows:

- `NAME:CHECK:ITEM` (for example `lna:spec:s11_db`) is a check, or a row of that sign-off,
  that still fails. signoff runs it and prints it, and the run is OPEN, not PASS, while
  any such row stands.
- A row whose reason starts "no layout yet; met on the schematic" is met on the schematic
  and stays open until the layout exists.
- Keys under other names (`lna_steps:`, `lna_faults:` and others) are parts not built yet.

A row is dropped when its part is met.

## Cell pages

Each cell family has a page under doc/cells/:

- [pair.md](doc/cells/pair.md) covers the matched MOS pairs.
- [mirror.md](doc/cells/mirror.md) covers the current mirrors.
- [res_array.md](doc/cells/res_array.md) covers the resistor arrays.
- [mim_array.md](doc/cells/mim_array.md) covers the MIM capacitor arrays.
- [guard_ring.md](doc/cells/guard_ring.md) covers the guard rings.
- [abutment.md](doc/cells/abutment.md) covers the abutment cells.
- [lna.md](doc/cells/lna.md) covers the LNA cell.
- [abstract.md](doc/cells/abstract.md) describes the cell boundary and the LEF abstract that
  every cell shares.

A page's pictures come from `make preview` and are kept in doc/cells/img/.

## Source tree

| path | contents |
|---|---|
| sugiweave/units.py | lengths in integer nm and the electrical units. Every value comes with its unit, and a bare number raises an error. |
| sugiweave/kit/ | the one module that names the kit (layers, rules, models) |
| sugiweave/cell.py | the Cell base class with name(), ports(), spice(), draw() and lef() |
| sugiweave/canvas.py | the drawing helpers below the cells, Box, Canvas and the cut arrays (fit_cuts) |
| sugiweave/cells/ | one cell per file (mos, guard_ring, pair, mirror, res_array, mim_array, abutment, bias, lna), with row.py as a shared drawing helper |
| sugiweave/checks/ | the own layout checks. structure checks the ring and its contacts, the dummies, the unit order, the centroids, the nets of each unit's end strips and the cuts per strip, each bus, strip and feed pin against the cell's declared DC current, and the plate centroids of a matched MIM array. lef_size holds LEF SIZE to the GDS box. wide_space holds the wide-line space rules of Metal1 to Metal5 (M1.e, M1.f, Mn.e, Mn.f) between two wide lines, which the kit's DRC deck passes. symmetry maps the LNA netlist onto itself with its halves swapped. |
| sugiweave/analysis/ | the LNA's hand analysis (see below) |
| sugiweave/measure/ | the post scripts of the transient benches: the one-period DFT, the two-tone intercept (iip3.py) and the transient gain |
| sugiweave/analysis/tables.py | the tables of `make crossings` and `make mc-table`, read from signoff's values.csv |
| sugiweave/catalog.py | the characterisation cells that signoff/prims.toml lists, the LNA's two pairs taken from design/lna.toml with their highest-corner currents |
| sugiweave/draw.py | the `klayout -zz -r` entry that writes one cell's GDS and LEF |
| sugiweave/preview.py | the `klayout -zz -r` entry behind `make preview` |
| design/lna.toml | the LNA's design point (generated) |
| benches/prims/ | ngspice decks that print the primitives' figures. pair_cap.py runs pair_cap.sp on the extracted R and C network, and pair_drop.py measures the LNA pairs' source resistance on the extracted R network, both through extracted.py. |
| benches/lna/ | the LNA's decks (op, ac, sp, noise, iip3, tran, startup, cmrr) and balun.inc, the fixture that each of them includes (ideal balun with a common-mode source on its centre tap, pads, loads) |
| benches/crossings/ | the configurations of `make crossings`: signoff/lna.toml and signoff/prims.toml with the crossings that they lack as corners |
| tests/ | unit tests (pytest), with the planted faults' patches in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| reports/prims.md | areas, wiring capacitance, measured figures and sign-off time of the primitives |
| reports/lna.md | the LNA on the schematic: bias, figures at every corner beside the hand analysis, start-up, mismatch, crossings and sign-off time |
| reports/crossings.md, reports/lna-mc.md | the tables of `make crossings` and `make mc-table` (generated) |
| reports/lna-analysis.md | the hand analysis: derivation against the paper, sizes, corners and predicted faults (generated) |
| doc/design_review.rst | the review table, with each finding, its severity, fix and coverage |
| doc/cells/ | one page for each cell family, and the pictures in img/ |

The hand analysis in sugiweave/analysis/ is built from these parts:

- smallsignal.py holds the small-signal netlist of the LNA in lcapy.
- operating.py takes the DC point from the bias cell.
- taylor.py and volterra.py give IIP3 from the devices' Taylor coefficients.
- sizing.py does the sizing and faults.py the fault predictions.
- derivation.py holds the sympy closed forms against the paper, and check.py the
  single-device check.
- pelgrom.py estimates the mismatch of the matched cells.
- op_proof.py and nf_proof.py hold the analysis against the whole LNA (operating point,
  coupling, S11 and noise figure).
