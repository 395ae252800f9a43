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

## Second cut: the grid only where the senses are, and no run past the read
A read still took 185 s alone (tt): 64 s expanding the kit's device subcircuits (the 79 load
columns' StrongARMs are 1,100 of its 1,200 devices) and 121 s of transient, of which 5,121 of its
5,687 time points fell in the 58 ns from 5 cycles before the read to the end. At each breakpoint
ngspice cuts the next step to a tenth of the interval to the following one and restarts at first
order, so a breakpoint every 50 ps gave about 4.5 points per 50 ps, not one. Two changes:
- the run ends half a cycle after this read's SAE falls (tr + 2.5 cycles, was tr + 6.5): the
  other half's next sense, 4 cycles later, cannot act back on this read's figures, and its pulses
  left the sources;
- the 50 ps breakpoints cover only the other half's sense (from 0.1 ns before its SAE input rises,
  6.2 ns) and this read's (from 0.1 ns before SAE's input rises to the end, 7.6 ns): pulse
  sources with a count of pulses (ngspice's eighth PULSE parameter).

Same decks (tt, code 16, the margin bench's corner reads), against a run stepped at 20 ps
throughout:

| read | step control | points | run s | margin_mv | hold_mv | sae_rise_ps | q_vref1_fc | q_sae_fc |
|---|---|---|---|---|---|---|---|---|
| one | 20 ps throughout | | 1040 | 1475.75 | 1180.37 | 378.1 | 7.580 | 300.81 |
| one | as in the first cut | 5687 | 185 | 1476.34 | 1189.38 | 378.2 | 7.593 | 299.71 |
| one | ends at tr + 2.5 cycles only | 3903 | 176 | 1476.34 | 1189.38 | 378.2 | 7.593 | 299.71 |
| one | both changes | 1859 | 131 | 1476.36 | 1189.38 | 378.2 | 7.593 | 299.71 |
| zero | 20 ps throughout | | 1049 | 316.45 | 142.13 | 487.1 | 8.097 | 457.21 |
| zero | both changes | 1853 | 130 | 315.99 | 141.57 | 486.9 | 8.086 | 458.29 |

(The run times are of runs side by side with four to six others.) Every figure is within 0.8 % of
the 20 ps run, as before; a read takes 130 s instead of 185 s, most of the rest being the
subcircuit expansion. retention.sp and neighbour.sp changed alike.
