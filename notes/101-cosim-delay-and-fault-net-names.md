# 101: d_cosim's own delay, and the dead-tail fault's copy without net names

Met in the clean-clone CI of dcabedd (2026-12-24): poplar-line `SIGNOFF FAIL` on two items.

## startup at sf: time reversal in the Icarus shim

Cause: the per-group bridges (note 98) left d_cosim's own delay at 1 ps and put each group's
clock-to-out in a transport d_buffer after it. At sf the startup bench stopped at 20.05 us with
"time reversal (2.004726e-05 -> 2.004725659e-05) in Icarus Shim VPI": an input event reached the
shim 3.4 fs before the time it had already reached with the last output, one picosecond after
the input before it. With one 0.95 ns delay for every output (every CI before) it never stopped.

Fix: d_cosim's own delay 400 ps (`COSIM_PS` in cells/levels/seq_cosim.py), the groups' delay
elements the rest; the generator stops if a group's figure is not above it (the smallest, WCS's
earliest fall at ff, is 0.46 ns). `signoff sim ... startup --corner sf` then met both rows
(startup_vref 1.33 mV, startup_wwl 0); the same at tt (0.91 mV, 0).

## strongarm_dead_tail: the fault's copy stopped instead of failing

Cause: weak_cell had started to take the production procedure's code (benches/trim_model_pick.py),
whose parameter decks include model/col_write.sp on the drawn column's extraction with `.ic` and
probes on `xcol.xc0_sn`. signoff names the extraction's nets from the LVS match against the
schematic; with the StrongARM's tail patched in the schematic the match is gone and every inner
net is `net_X_Y`, so the deck stopped (".ic syntax error") at every corner, and a crash is no
catch: faults 3 of 4.

Fix: weak_cell reads at trim_pick's code again (as the fault's landing had it), which also takes
back its 125 CPU-s a corner (signoff/pending weak_cell_trim_code: the procedure's code in weak_cell,
R26's test, stands on the helper runs only).
