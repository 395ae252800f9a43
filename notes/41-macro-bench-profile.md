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
their parameters and 35..55 s parsing: about 3 minutes that no option moves (runs by hand without signoff's .spiceinit; in signoff's own runs 16 s and 2.2 GB a run, note 45). Matrix factor and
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

## A second failure: vref_err read this sense's own edge
The first cut read VREF at the last time point with SAE under 1 % of VDD. In the macro waveform
(tt, the clean-clone CI run of 2026-12-23) SAE's buffer starts to move about 100 ps before SAE's
10 % point: SAE is still at 0.3 mV 80 ps before it, but VREF_E is already 0.7 mV up, 10 mV up
60 ps before, and the last sample under 1 % sat 63..70 ps before the 10 % point, up to 5.4 mV
into this sense's own kick. How far in depended on where the step grid fell, which is why
xtrtol moved the figure by up to 14 %. Fix: VREF interpolated 0.2 ns before SAE's 10 % point,
where SAE has not moved (the bench fails if it has). The same CI waveforms then read 3.8 (ss)
to 5.4 mV (ff) instead of 9.0 to 10.8 mV; the 15 mV limit is unchanged.

## xtrtol=7, judged again with the interpolated read
Each figure, tight run (the CI run's) against xtrtol=7, same decks (extracted column, 200 MHz):

| corner | bit_errors | vref_err_mv | latch_write_ns | latch_slack_ns | rd_setup_ns |
|---|---|---|---|---|---|
| tt | 0 / 0 | 4.71 / 4.60 | 0.318 / 0.318 | 1.036 / 1.031 | 3.451 / 3.438 |
| ss | 0 / 0 | 3.85 / 3.81 | 0.525 / 0.532 | 0.914 / 0.894 | 3.152 / 3.141 |
| ff | 0 / 0 | 5.42 / 5.39 | 0.229 / 0.244 | 1.089 / 1.095 | 3.586 / 3.573 |
| fs | 0 / 0 | 3.80 / 3.67 | 0.420 / 0.425 | 0.985 / 0.969 | 3.310 / 3.300 |
| sf | 0 / 0 | 4.09 / 4.03 | 0.367 / 0.380 | 0.986 / 0.975 | 3.351 / 3.330 |

Every figure within 6.6 % (latch_write at ff), bit errors equal. At 250 MHz, the same comparison
at the five corners: within 7.4 % (latch_write at ff, 0.229 / 0.246 ns; latch_slack at ss 0.460 /
0.439 ns), bit and latch errors equal. The bench keeps xtrtol=7 (the tolerance was 10 % of the
tight figure, bit and latch errors equal). The runs at xtrtol=7 took
about 20 minutes with five side by side, against 41 minutes for the tight runs in CI.

## The clean-clone CI run that these changes answer
The first clean-clone .ci/run with the full load and the extracted column (2026-12-23) took
144.5 min on 8 cores: ten tight macro runs of 41 min each, then the column benches (margin,
weak_cell, neighbour at 16..24 min a corner, retention's 2 and 4 us holds at 100 ps steps, up
to 24 min), then signoff/column.toml's margin after them. Fixes: xtrtol=7 here, the column decks'
step control and the loads' latches (note 42), and the two configurations side by side.
