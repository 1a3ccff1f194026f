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

Rule for the resistor array (issue 4): its characterisation cell holds a small MOS so that
"rc" extraction runs; ``res_error_pct`` is taken only from an "rc" netlist; until it is,
the row stays on signoff/pending with this reason.

State: not built yet. The resistor array is not built; the rule stands in the reasons of the
pending rows ``prims:spec:res_error_pct`` and ``prims_cells:res_array`` (a new row key is
refused by ``signoff lock``: the project's list may only drop or narrow the locked rows).
