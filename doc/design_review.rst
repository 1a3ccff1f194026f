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

Third review: matching that the checks can see (issue 9)
--------------------------------------------------------

Findings V1, V4 and D1-D4 of the review of the signed-off primitives (commit 6b92869), its
side findings, and one case found while mending them. Runs named "prims run" are
``signoff run signoff/prims.toml`` on commit 776fc22 (SIGNOFF PASS, 13 of 13 faults caught).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A pair drawn AAAABBBB and a mirror with its reference at one row end pass drc, lvs,
       the structure check and their rows: extracted devices carry no position.
     - high
     - The structure check traces each unit's gate and diffusion nets from Activ to Metal4
       and fails a row whose order is not the cell's declared pattern or whose two sides'
       gate centroids differ by more than 5 nm in x or y.
     - faults ``pair_not_common_centroid`` (10.56 um apart) and
       ``mirror_not_common_centroid`` (4.05 um); ``tests/test_structure.py`` (a unit moved
       by 24 nm fails, by 16 nm passes, both sides and both senses)
   * - V4
     - The pair's gate buses were stacked ga then gb above the row, gb outside the ring and
       past the NWell edge; side A also held both row ends, so its end strips faced the
       dummies. LNA pair sa/sb 54.57/52.81 fF (3.28 %), ga/gb 1.80 %; the two-unit nmos
       pair ga/gb 4.83 %.
     - medium
     - Gate buses over the ring's top (ga) and bottom (gb) sides with the B units' gate
       straps below the row; ABBABAAB for four units a side, so each side holds one row
       end; the nmos catalog pair at four units. New project row ``pair_cap_balance_pct``
       (max 1 %) from ``benches/prims/pair_cap.sp`` on the extracted R and C network.
     - prims run: 0.115 % worst (nmos ga/gb), LNA pair sa = sb = 55.201 fF; fault
       ``pair_ends_on_one_side`` (3.91 %); ``tests/test_pair_cap_bench.py`` (stand-ins and
       each port against the sum of its extracted capacitors)
   * - D1
     - One Via2 fewer (4 to 3) on one of side A's drain strips of the LNA pair: nothing
       failed.
     - medium
     - The structure check compares the Cont, Via1 and Via2 counts of every source, drain
       and gate strip of one side with the other's, per unit.
     - fault ``pair_via2_missing``; ``tests/test_structure.py::test_one_via2_fewer_fails``
   * - D2
     - Mirror reference units moved to one row end (OOROO to ROOOO): nothing failed.
     - medium
     - As V1.
     - fault ``mirror_not_common_centroid``
   * - D3
     - ``Canvas.cuts`` without its big-array space branch: no catalog cell draws such an
       array.
     - low
     - Unit tests of ``cuts()`` on boxes past the 4 x 4 (Cont) and 3 x 3 (Via1-Via4) limits,
       measured from the drawn shapes against Cnt.b1, V1.b1 and Vn.b1.
     - fault ``cuts_no_big_space``; ``tests/test_route.py``
   * - D4
     - The mirror's Metal4 diode strap at one row end only: only the rebuilt check saw it.
     - low
     - The structure check fails Metal4 joins whose centroid is more than 5 nm off the
       row's centre, or fewer than two.
     - fault ``mirror_diode_strap_one_end``
   * - S1
     - A resistor array's ring without contacts passes drc and lvs (only pex crashed), and
       the structure check covered pairs and mirrors only.
     - medium
     - The structure check covers every ring of the catalog (pairs, mirrors, resistor
       arrays, the ring cell) and fails a ring side with no contact or with more than 1 um
       between neighbouring contacts.
     - fault ``res_ring_no_contacts``; ``tests/test_structure.py`` (each side emptied; two
       contacts taken out fail at 1.02 um, one passes at 0.68 um)
   * - S2
     - The ``lef_size_dbu`` fault expected a message with the pair's width, so any change of
       the pair's width broke it.
     - low
     - The LEF check gives a failing axis as a ratio of the GDS box; the fault expects
       "SIZE width is 1000 times the GDS box".
     - fault ``lef_size_dbu``; ``tests/test_lef_size.py``
   * - P7
     - A pair of two units a side (ABBA) cannot give each side a row end, so side A's end
       strips and gate straps still face the dummies. The pair_cap bench on commit 776fc22
       with the catalog's nmos pair set back to two units (a scratch copy) read ga 1.991
       against gb 1.876 fF, 5.93 %.
     - low
     - Documented at ``pair.pattern``; the catalog holds no such pair, so the balance row
       does not cover one.
     - open: a pair of two units a side is not characterised
