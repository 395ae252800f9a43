# 99: the trim procedure's cost in the margin bench

Met after 9fced7d (the margin bench takes its code from the production trim procedure): the
margin bench took 388 CPU-s a corner at tt and at fs (`signoff sim ... margin`, two runs side by
side, five macro runs of another CI beside them), against 40 to 48 before the procedure (CI of
db1329b, README "CI's cost": 3.3 CPU-minutes over five corners). Where it
went, measured at fs with the run's own header, netlist and signoff's ngspice start-up file
(`set ngbehavior=hsa` among its lines), one run at a time:

| part | CPU-s before | after | change |
|---|---|---|---|
| trim.pick_code on the model (Python) | about 72 | 1.4 | RBL at each measured point worked out once: it does not depend on the supply and temperature asked for, and the grid asked 26 of them for each (read_model.py, `_rbl_ratio`) |
| model/cell.sp, five points | 82.1 | 6.2 + 3.4 | the device tables' DC sweeps in a deck of one cell; beside the write deck's six cells, whose storage nodes float at DC, each sweep point cost about twelve times as much (model/cell_write.sp holds the write) |
| model/edges.sp bit 0, five points | 41.4 (VREF table included) | 38.3 | VREF and its tap at 32 codes from the reference alone (model/vref.sp, 7.1 CPU-s), not from 32 operating points of the whole read circuit |
| the procedure's test reads | a VREF table of 32 operating points | none | trim_model_pick takes VREF from the model, so the die's read of a one no longer sweeps it |

Parameters before against after (build/base_fs and build/new_fs, tt likewise): equal but for the
stack currents (within 8e-6 of each value over 1 nA) and VREF's table (within 40 uV, the whole
circuit's operating-point tolerance). The procedure's figures: code equal (0 at tt, 29 at fs),
window edges within 0.006 code, 0.2 mV. The margin bench's figures equal to the printed digit.

A step ceiling of 100 ps in place of 50 in model/edges.sp's transient (a commit of its own) takes
params.measure at GRID from 125 to 89 ngspice CPU-s (tt and fs alike) and moves the parameters
it measures: rbl_step by up to 0.30 mV, the VREF kick by up to 0.66 mV, t_read by up to 1.8 ps;
the procedure's code stays (0 at tt, 29 at fs), its edges move by up to 0.033 code (0.4 mV), the
model bench's margin_error_mv at fs reads 1.09 against 1.06 mV, and the margin bench at fs prints
the same figures in 134.5 CPU-s. The saving moves with the machine: in signoff sim weak_cell at
fs the edges decks took 31.6 against 43.3 s (from their files' times), the whole bench 121.4
against 127.5 CPU-s.

After the first three changes: margin bench 165 CPU-s at tt, 151 at fs (the same pair of runs, the machine quieter); ss
133, ff 126, sf 143.
What stays is the column decks: edges.sp's two transients per point (about 74 CPU-s of the 125
that params.measure takes at GRID), col_write.sp (17) and rbl_cap.sp (16). Not cut: the edges
transient's 10 ns of idle before the other half's read (the figures equal with tr = 22 ns, the
saving within the machine's run-to-run spread, 4.8 to 8.2 CPU-s for the same deck), the bit-1
edges run (its VREF kick lies 1 to 3 mV from bit 0's, a quarter of a code), and the stack
table's seven low RWL levels (0.05 to 0.35 V: the model reaches them only at z above 7).
