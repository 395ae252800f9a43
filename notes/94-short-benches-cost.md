# 94: the short benches' CPU (issue 12, item 8; pending ci_cost_parts)

Met at the clean-clone CI of db1329b: the short benches took 26.5 CPU-minutes against the 10 of
architecture.md "CI's cost", the offset bench's 100 samples 10.7 of them. Three changes, each
measured at tt on this machine (8 cores, six other runs beside them):

| bench | change | before | after | figures |
|---|---|---|---|---|
| offset | the transient's step ceiling 50 ps (`tran 10p 412n 0 50p`): with no ceiling given, ngspice held every step to tstep, 10 ps, through the 1.1 ns between decisions | 4.6 CPU-s a sample | 1.5 | sigma of 20 samples (seeds 1..20) 5.39 against 5.32 mV; each sample's offset equal or one 0.8 mV decision apart |
| wbl_latch | tcq_max by bisection over the same 13 steps (1.0 to 2.2 ns): 4 transients in place of 13 | 25 CPU-s a corner | about 9 | tcq_max_ns equal at tt (2.1), ss (2.0), ff (2.1) |
| ref_ac | the ten idle StrongARMs at each VREF wire segment as one load copy, strongarm_x10 (m=10 on each kit device line, cells/levels/copies.py) | 133.7 CPU-s, five corners | 62.8 | pm_deg, ugb_mhz, tap_err_mv and ref_uw equal at all five corners to the printed digits |

The offset figure moves by 0.07 mV (1.3 %) at the looser ceiling; the row's limit is 10 mV.
The equal figures of wbl_latch rest on the hold being held at early WD and lost at late WD
(a later WD only shortens the hold), which the linear sweep also assumed when it kept the last
held step.

Not cut: load_eq and load_eq_col (their separate instances are what they compare, at tight
settings by R28), startup (one 20 us transient with the sequencer), the power bench (21.3
CPU-minutes against 15: its 80 columns carry different random data, so no two of them move
together and no load copy applies).
