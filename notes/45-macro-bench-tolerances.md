# 45: the macro bench's step control, third attempt at CI's time: looser settings move latch_write

Met while cutting CI's time (pending `ci_time`: the clean-clone run of faa9c6d took 97.5 min,
against the 75 the project holds CI to). The first two attempts were xtrtol=7 (note 41) and the
column decks' step control and code pick (notes 42, 43).

## Where CI's time goes (clean-clone run of faa9c6d, signoff's run folders)
- The spec check ended when the last 250 MHz macro run ended (5,215 s); the faults took 602 s
  after it. Seven slots hold the five 200 MHz runs first; the 250 MHz runs belong to a stretch
  row, which the specification lists after the binding rows, so four of them start only when the
  200 MHz runs end. CI is two macro runs in series plus the faults: 2 x about 43 min + 10 min.
- The faults' time is the dead-tail fault: weak_cell at five corners, about 200 s each, two at a
  time (signoff gives each of the three faults 7 // 3 = 2 cores).
- A macro run: 16,382 equations, about 2,900 kit devices; at tt 128,906 iterations over 33,258
  time points, 74 % of the transient in device evaluation (about 15 ms an iteration). Each kit
  device carries its own copies of its model cards (2.2 GB a run), so a run is bound by memory
  traffic: 44.9 min in CI against 38.9 alone.
- Expanding the kit's device subcircuits takes 16 s of a CI run, not the 3 minutes of note 41:
  signoff's runs read its .spiceinit (`ngbehavior=hsa`); the same deck run by hand without it
  spends 165 to 200 s there (and 2.8 GB against 2.2).
- Memory caps the runs side by side: on this 24 GB machine about thirteen macro runs at once had
  the kernel kill four of them, and ten at once (eight full, two short) a fifth. JOBS stays 7 (five macro runs, the power bench's 4.8 GB, the column
  configuration's one run).

## Profile: the first 44 of 327 cycles at tt, 200 MHz (the CI deck, run alone or with 2 to 4 others)
| setting (xtrtol=7 in all) | time points | rejected | iterations | latch_write ns | vref_err mV |
|---|---|---|---|---|---|
| as in CI (100 ps step ceiling) | 4344 | 413 | 16599 | 0.2218 | 1.865 |
| step ceiling 250 ps | 3864 | 523 | 15631 | 0.2215 | 1.873 |
| step ceiling 500 ps | 3778 | 529 | 15481 | 0.2217 | 1.872 |
| step ceiling 1 ns | 3752 | 530 | 15416 | 0.2216 | 1.874 |
| 1 ns, vntol 10 uV | 3752 | 530 | 15314 | 0.2216 | 1.874 |
| 1 ns, reltol 2e-3 | 3155 | 415 | 13316 | 0.2250 | 1.868 |
| 1 ns, reltol 2e-3, abstol 100 pA | 3153 | 411 | 13275 | 0.2250 | 1.868 |
| 1 ns, reltol 2e-3, wordlines one node each (no RC) | 3151 | 413 | 13439 | | |
| 1 ns, reltol 3e-3 | 2771 | 300 | 12071 | 0.2580 | 1.838 |
| 1 ns, xtrtol=10 | 3381 | 410 | 14296 | 0.2394 | 1.864 |
| 1 ns, reltol 2e-3, xtrtol=10 | 2858 | 305 | 12275 | 0.2552 | 1.858 |
| method=gear | 5468 | 822 | 19949 | | |

(latch_write and vref_err here over the window's two critical-column writes and its senses, by
the figures' code in benches/macro_post.py; the full run's worst writes come later.) The
wordline RC does not set the step: lumping each wordline leaves the time points as they are.
About 65 of the remaining points a cycle sit at the clock's and the sequencer outputs'
breakpoints, where ngspice cuts the step to a tenth.

## The failure: reltol 2e-3
The ten full runs (five corners, 200 and 250 MHz) with reltol 2e-3 and a 1 ns ceiling, judged
against the tight runs of note 41 (200 MHz) and the xtrtol=7 runs of CI (250 MHz, whose tight
figures were not kept but for ff's latch_write, 0.229 ns):

| corner | latch_write ns, tight / xtrtol=7 / reltol 2e-3 | 200 MHz against tight |
|---|---|---|
| tt 200 | 0.318 / 0.318 / 0.348 | +9.4 % |
| ff 200 | 0.229 / 0.243 / 0.266 | +16.2 % |
| fs 200 | 0.420 / 0.425 / 0.461 | +9.8 % |
| sf 200 | 0.367 / 0.380 / 0.420 | +14.4 % |
| ff 250 | 0.229 / 0.243 / 0.265 | +15.7 % |
| sf 250 | - / 0.373 / 0.420 | +12.6 % against xtrtol=7 |

Bit and latch errors stayed 0, vref_err, latch_slack and rd_setup moved by at most 3.3 %; the
ss runs were killed by the memory limit above and not repeated once the other corners failed.
Likely cause (not tested apart): the data latch's flip is regenerative, and a looser Newton and truncation tolerance
shifts the time at which WBL crosses; latch_write is the difference of two crossings a few
hundred ps apart. The 10 % tolerance of note 41 is not met, so reltol stays at ngspice's 1e-3.
The runs also gained little wall time: 41.0 to 43.9 min against 43.8 to 45.9 in CI, with 95k to
101k iterations against 115k to 124k at 250 MHz, though they shared the machine with eight to
ten other runs where CI's had seven.

## A second failure: the 1 ns step ceiling
Alone, the ceiling moved nothing in the profile window, and the macro run alone at tt took 36.6
min against 38.9 (121,033 iterations, 29,183 time points). The clean-clone CI run of 858b9c3,
which carried it, judged it at every corner (94.0 min, green). latch_write, tight (note 41) /
xtrtol=7 (CI of faa9c6d) / with the ceiling (CI of 858b9c3):

| corner | 200 MHz | against tight | 250 MHz, xtrtol=7 / ceiling |
|---|---|---|---|
| tt | 0.318 / 0.318 / 0.318 | 0.0 % | 0.331 / 0.352 |
| ss | 0.525 / 0.531 / 0.513 | -2.3 % | 0.526 / 0.557 |
| ff | 0.229 / 0.243 / 0.243 | +6.1 % | 0.243 / 0.244 |
| fs | 0.420 / 0.425 / 0.465 | **+10.7 %** | 0.425 / 0.465 |
| sf | 0.367 / 0.380 / 0.407 | **+10.9 %** | 0.373 / 0.393 |

Bit and latch errors stayed 0; vref_err, latch_slack and rd_setup within 4.9 % of the tight run.
Likely cause (from ngspice's step control, not tested apart): after a breakpoint ngspice cuts the step to a tenth of the step before it. Where nothing
moves the ceiling lets that step grow to 1 ns, so the first step after the next edge is up to
100 ps instead of 10 ps; the WCS and WD edges that start a latch write are such edges.
Fix: the ceiling is taken out again (benches/macro.sp as in faa9c6d, 100 ps); the 100 ps
output step is what keeps the first step after each edge short. CI's time stays the 97.5 min of
faa9c6d, whose macro deck the tree holds.

## Why CI stays over 75 min here
Two macro runs in series (about 40 min each at full load on this machine) and the faults' 10
min make about 95 min. Under 75 needs a macro run near 30 min loaded: the tolerances that would
give it move latch_write past 10 % (above), bypass let VREF drift (note 41), and the circuit in
the bench is what the architecture names: every StrongARM a separate instance with no stand-in
(review R10), every wordline driver with its wire, the bit-9 columns with all their cells.
Neither the ceiling nor looser tolerances pass the 10 % tolerance of note 41. `ci_time` stays
pending with its best figure.
