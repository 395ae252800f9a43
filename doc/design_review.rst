Design review: cases of the second plan review that held
=========================================================

The second review of the plan (filed as an issue, found by reading the plan and the
specification) raised three cases. Each was tested with the shortest run that could show it;
the project's review table, ``docs/review.md``, names the run and its figures. The cases that
held for the plan:

1. Cell mismatch was never simulated. It held, and worse than the case said: the kit gives
   nfet_01v8 at 0.42/0.15 a threshold sigma of 55 mV, so the worst of 1600 cells wrote its one
   too low and read it as a zero at ss and fs (``benches/weak_cell.py``; notes 50 and 51). The
   cell was resized (MW 1.0/0.15, MS 1.26/0.35) and the project row ``weak_cell`` now gates the
   worst-of-1600 read, with three sigma of sense offset taken off, at every corner.

3. The macro bench would have run the sequencer with no clock-to-out. It held for the plan: the
   d_cosim outputs change at the clock edge unless told otherwise. The macro bench delays every
   sequencer output by 0.95 ns (the clock-to-out the architecture budgets for WD at ss, used at
   every corner until the routed sequencer gives each corner's own), makes WCS from CLK in
   transistors, and prints the latch write time and the RD setup, which the project rows
   ``latch_write`` and ``rd_setup`` gate.

Case 2 (coupling between neighbouring read bitlines) needs the drawn column with an abutted copy
on each side; the column is not drawn yet, so the case is untested and stands in the pending list
as ``neighbour_coupling``.
