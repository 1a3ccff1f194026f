Design review: cases held for the plan
======================================

Cases of the second review (issue 7) that held for the plan, each in short, with its state.
The first review's findings and the runs that answer them are in docs/review.md.

Case 1: the resistor-array row cannot see wiring resistance from a "c" netlist
-------------------------------------------------------------------------------

Row ``res_error_pct`` compares the extracted array's resistance with the value the cell
states. Extracted with parasitics "c" (the plan's fallback for cells with no MOS, where
Magic's resistance extraction can fail), the netlist joins the resistor bodies with ideal
wires, so straps and vias between units and pins never reach the bench. For a low-value
parallel array the straps are a large share: 1 ohm of wiring on a 25 ohm rsil array is a
4 % error that such a run would report as almost none.

Rule for the resistor array: ``res_error_pct`` is taken only from an "rc" netlist; where
Magic's resistance extraction fails on the array, its characterisation cell holds a small
MOS so that "rc" runs, and until it does the row stays on signoff/pending.

State: fixed. Magic's "rc" extraction ran on all three resistor arrays without a MOS (prims
run on commit b99efd0): their extracted netlists hold the straps, contacts and buses as
resistors. The 25 ohm rsil array reads 24.879 ohm on the schematic and 25.226 ohm extracted:
the layout adds 0.35 ohm (1.4 %), which the row now sees (error 0.91 % against the stated
25.000 ohm). The case stands in the project's configuration as a ``[[cell]]`` entry with
``parasitics = "rc"`` for each resistor array (signoff/prims.toml), and
``tests/test_res_mim.py::test_res_cells_take_rc_parasitics`` fails if a resistor cell lacks
one or the configuration ever gives it "c". The small MOS was not needed, so it was not
added.
