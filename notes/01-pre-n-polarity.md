# 01: PRE_N was inverted in the sequencer, and the behavioural array agreed with it

Seen: in the first macro run at tt, RBL of the critical column sat at 1.40 V while a one was
read and floated up to 2.28 V (above VDD) between reads; yet bit_errors was 0.

Cause: rtl/seq.sv drove PRE_N low (precharge on) in cycles 4..5 and high (precharge off) the
rest of the time, the opposite of architecture.md. The read then happened with the precharge
PMOS fighting the cell (a ratioed read that happened to land on the right side of VREF), and
between reads RBL floated and took the StrongARM's reset kick. rtl/macro_beh.sv checked the same
inverted level at SAE, so the rtl bench passed.

Fix: PRE_N high in cycles 4..5 only, low in reset and at all other times; the behavioural array
now counts an error when SAE rises without PRE_N high. Lesson: the behavioural model's checks
are written from the architecture's words, not from the RTL.
