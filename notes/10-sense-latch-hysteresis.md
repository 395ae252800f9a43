# 10: the output latch's input load depended on the bit it held

Met in the first offset ramp (StrongARM with a NAND SR latch whose inputs drove the TOP NMOS of
each NAND stack, nominal devices, tt).

Cause: the held state decides whether an input NMOS has its source at 0 (stack on, channel
formed, full gate capacitance) or floating near VDD - Vt (stack off, little capacitance). The
StrongARM output on the heavier side fell more slowly in the common-mode phase, so each decision
leaned toward the bit already held: the up and down trip points were +12 and -12 mV (24 mV of
hysteresis) with no mismatch at all. The mean of the two hid it; a read of a weak one after a
zero would have lost up to 12 mV of margin.

Fix: each latch input drives the BOTTOM NMOS of its stack (source at VSS). That device is on with
its drain at 0 in both states, so the load no longer depends on Q. Trip points now agree within
0.04 mV at nominal and within 0.8 mV (one ramp step) over 20 seeds (offset bench, hyst_mv).
