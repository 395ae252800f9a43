# 63: the StrongARM's first drawing broke poly and contact spacing at its input gates

Met in the first DRC of the StrongARM block (layout/column.py, checked alone in a scratch harness):
poly.2 and li.3 findings between the kick dummies' row and the input pair's row, and ct.1_b,
ct.2 and met1.2 findings in the zones of lines.

Cause: (1) the dummies (L = 1.0) and the pair (L = 0.5) faced each other across a gate zone built
for 0.15 um gates. The rows' gate pads are staggered on two levels, so a 1.0 um dummy gate running
down to its lower pad passed 0.1 um from a pair finger's upper pad; and the dummy's li column and
the pair's, both on INN, stood 0.08 um apart. (2) Two contacts of one net, one from each row of a
shared zone (DP of the pair and of M4, 0.165 um apart; S of the pair and of the tail, 0.34 um
apart), each got an mcon on their common line: overlapping or 0.17 um apart (ct.2 needs 0.19).
(3) SAE's jumper used a via with its tall metal-1 pad between two lines 0.4 um apart.

Fix: the dummies' gates and the pair's fingers of each input are one poly comb: the fingers run
up to a poly bar centred 0.3 um above the pair, the dummy's gate runs down to the same bar, and
one poly contact on the bar (at x = 1.30 for VREF and 2.54 for RBL, mirrored) takes the input.
The space between the two rows shrinks from 1.88 to 0.6 um (4.9 um2 of the column).
Pins of one net closer than 0.36 um now share one mcon and an li bar (lines()); SAE's vias have
the wide pad. The block then has no DRC finding in either deck and matches its schematic.
