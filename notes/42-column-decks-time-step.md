# 42: the column decks' 100 ps step was not fine enough in the read window, and too fine in the hold

Met while cutting CI's time (the clean-clone run of 2026-12-23 took 144.5 min). A margin read
(benches/retention.sp, tt, one line of hold, the extracted column, 79 load columns) took 8635
time points: the transient's 100 ps maximum step over 0.86 us of a hold in which nothing moves.
Its figures were also not converged where the read happens.

Same deck (read of a one at the test condition, tt), only the step control changed:

| step control | points | transient s | hold_mv | sae_rise_ps | q_vref1_fc | q_sae_fc | margin_mv |
|---|---|---|---|---|---|---|---|
| 20 ps everywhere (reference) | 42249 | 412 | 1180.7 | 378.1 | 7.59 | 300.7 | 1475.8 |
| 100 ps everywhere (as landed) | 8635 | 137 | 1237.9 | 389.2 | 6.68 | 292.1 | 1477.3 |
| 1 ns everywhere | 1183 | 23 | 1237.9 | 397.5 | 7.58 | 296.8 | 1477.4 |
| 2 ns in the hold, a breakpoint every 50 ps from 5 cycles before the read | 5692 | 64 | 1189.7 | 378.2 | 7.60 | 299.6 | 1476.3 |

Cause: the read window holds the SAE edge, the decision and the pair's pull on RBL; a 100 ps
ceiling on the step under-resolves them (this column's charge from VREF 12 % low, the least
distance on the bit's side 4.8 % high), and in the hold it only costs time.
Fix: retention.sp and neighbour.sp step up to 2 ns, and a pulse source (no load on the circuit)
puts a breakpoint every 50 ps from 5 cycles before the read to the end. Against the 20 ps
reference every figure is within 0.8 %.

Also: the 79 load columns' output latches became 1 fF per output (as the macro's undrawn
columns): the latch draws nothing from VREF or SAE, and the figures moved by at most 0.2 %
(q_vref_fc 291.59 against 292.12 fC) while the transient took 87 s instead of 137 s.
