# 88: the offset and sense benches on the macro's SAE edge (not landed: CI's cost)

Met at the third review's follow-up: ctl_buf's output stage (8/4) is sized for about 150 fF,
and SAE's line in the macro is about 484 fF (40 StrongARM tails and the wire), so SAE rises in
566 (ff) to 899 ps (ss) at the StrongARM; the column benches have that edge since note 86, but
benches/offset.sp (row sense_offset) and benches/sense.sp still clock the StrongARM from an
ideal 100 ps source.

Tried (a helper's branch, commit fe361ee, not merged): SAE through sae_line_d0 of
cells/levels/drives.spice with the other 39 read paths as sense_col_x39, the ideal source at
ctl_buf's input with the bridges' 30 ps edges; the offset bench's SAE period 5 ns with 2.5 ns
high (a 0.95 ns edge at ss leaves too little of 2 ns), 100 decisions of 0.8 mV each way as
before, the input read at SAE's mid-rise at the StrongARM, and new checks that each decision
away from the trip points is made before SAE falls.

| corner | sense_offset, ideal edge (landed) | on the macro's edge | SAE 10-90 % |
|---|---|---|---|
| tt | 5.45 mV | 5.27 mV | 598 ps (sense bench) |
| ss | (not run) | 5.10 mV | 732 .. 953 ps |
| ff | (not run) | 5.63 mV | |
| fs | (not run) | 5.13 mV | |

sf was stopped unfinished (fs finished after this note's first version). The sense bench on the new edge: sense_ns 0.53 to 1.04 ns
over the five corners (it has no row; the crossings use it).

Why it did not land: a sample took 24 CPU-seconds against 10 (the longer period and the 39
load copies), so the row's 100 samples cost about 40 CPU-minutes in CI against about 17,
beyond the short benches' allowance of 10 (architecture.md, "CI's cost") and, with the macro's
five runs near 22 CPU-minutes each on this machine, beyond CI's 200. The offset on the real edge
was lower at tt, not higher, so the landed figure is not optimistic there; the row stays judged
on the ideal edge, and the item stands in signoff/pending (offset_sae_edge) until a cheaper
load for the SAE line (for example the StrongARM tails alone as one m=39 copy) is shown
equivalent.
