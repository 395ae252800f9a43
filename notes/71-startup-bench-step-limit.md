# 71: the startup bench took 20 minutes a corner

The first cut of benches/startup.sp ran CLK at 200 MHz through the whole 20 us reset and called
`tran 50p tstop`. At tt it took 23 minutes; a 1 us version took 58 s for 23,000 time points.

## Cause
ngspice's largest step defaults to the smaller of tstep and (tstop - tstart)/50: 50 ps here, so
the quiet stretch of the reference's settling was stepped at 50 ps, each step loading about 400
kit devices (0.6 ms a matrix load). The co-simulation's clock events add little beside that.

## Fix
`tran 50p tstop 0 2n` (largest step 2 ns; the clock and the bridges set breakpoints at their
edges), and CLK runs only for 40 periods from t = 0 and for 40 periods before the release: with
RST_N low each edge only reloads the reset state. 33 s at tt, with the first cut's figures:
vref_err_mv 0.910 (0.910), vref_settle_us 13.79 (13.79), early_wwl 0 (0), first_writes 2 (2),
wwl_peak_mv 25.7 (25.8); sae_delay_ns 1.08 against 0.98, the SAE edge read between coarser
points (VREF moves by microvolts in that time).
