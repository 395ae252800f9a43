# 72: a failed write voided the wbl_latch run instead of failing its row

Met while planting the fault keeper_as_strong_as_driver (tests/faults/wbl_keeper_strong.patch):
with the keeper as strong as the write driver, the zero is never written, `meas t_wb4` finds
nothing and the deck printed "ERROR: 1 measures failed ...". signoff reads a line that starts
with ERROR, and a failed measure that other lines use, as a broken run: the fault counted as a
crash, which catches nothing.

## Fix
The deck prints `write_fails = N` (the measures that found nothing) in place of the ERROR line,
and still sets write_ns = 1e6 when a write never arrives; the bench lists t_wb1 and t_wb4, the
two write measures, in may_fail. Any other measure that fails still voids the run. The project
row wbl_latch_write (write_ns at most 1.2 ns, the architecture's latch-write budget) then fails
at every corner under the fault: 1e6 ns.
