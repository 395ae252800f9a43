# 41: the macro bench's cost, and device bypass that let VREF drift

Met while profiling the macro bench with the full load (80 StrongARMs as separate instances,
review R10; 12 pF VREF decap). One macro run is about 2,700 kit devices in 15,862 equations.

## Profile (tt, 200 MHz, the first 40 of 327 cycles, `rusage all`, machine shared with 6..8 other runs)
| setting | time points | rejected | iterations | analysis s | of which device load s |
|---|---|---|---|---|---|
| as landed (xspice forces trtol = 1) | 6779 | 1211 | 23530 | 244 | 186 |
| `.option xtrtol=7` | 4126 | 381 | 15581 | 146 | 110 |
| `.option bypass=1 xtrtol=7` | 4110 | 367 | 15661 | 123 | |

Before the transient, every run spends about 150 s expanding the kit's device subcircuits and
their parameters and 35..55 s parsing: about 3 minutes that no option moves. Matrix factor and
solve are 21 s of the 146: the device evaluations set the time, not the wordlines' RC nodes.
Memory: 2.7 GB a run (the kit's model cards), so at most 7 runs fit side by side in 23 GB; 8
macro runs and the helpers' benches got runs killed by the kernel once.

## The failure: bypass
Whole runs at tt: as landed 41.3 min (vref_err 12.29 mV); with bypass and xtrtol=7 21 min,
but vref_err 51.3 mV. VREF_E at 50, 400, 1600 ns: 1.4660, 1.4670, 1.4711 V as landed;
1.4619, 1.4891, 1.5179 V with bypass. Cause: with bypass a device keeps its last evaluation while
its terminal voltages move less than the tolerances, and VREF is a slow node whose 12 pF
integrates the small currents that the bypassed follower and StrongARM inputs no longer update.
Fix: no bypass. xtrtol=7 alone is judged against the run as landed at every corner (README,
"CI time").
