# 02: m= on a block's instance line does nothing to the kit's devices

Seen: the VREF kick study (note 33) found that a StrongARM instance with m=20 drew the same
charge from INN as one with m=1. Checked with a one-device subcircuit around nfet_01v8 at tt:
the drain current is 475.6 uA with m=1, m=9 and mult=9 on the X line alike (a plain resistor in
the same form does take m=9).

Effect: the macro bench meant to carry all 80 StrongARMs on VREF (review R4) with one instance
of m=9 for the nine of each word; it carries 8 a half, not 40, and a ninth of the SAE load. The
column benches (retention, margin, weak_cell) carry 2 on VREF, not 80. Their line_delay, margin
and VREF figures are therefore for a lighter VREF and SAE load than the macro's.

Fix (next): separate instances, as the kick bench of note 33 does, at the cost of macro run time
(about 940 more devices), or a load cell whose widths scale. Until then the item stands in
signoff/pending as vref_load, and the m= were taken off the netlists so that nothing claims a
load it does not have.
