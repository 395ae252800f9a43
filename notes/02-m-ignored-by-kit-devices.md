# 02: m= on a block's instance reaches only some of the kit's devices

Seen first: the VREF kick study (note 33) found that a StrongARM instance with m=20 drew the same
charge from INN as one with m=1. Review R10 then found the same instance, in a deck where one
nfet_01v8 line had m= of its own, drawing 20 times on its input but 15.6 times on SAE and 10
times from VDD.

Restated from a check at tt (one block of an nfet_01v8 1/0.15 and a pfet_01v8 1/0.15, both on,
instance line `m=20`, operating point):

| deck | nfet drain current | pfet drain current |
|---|---|---|
| the block alone | 476.9 uA (one copy) | 183.0 uA (one copy) |
| plus one other line calling nfet_01v8 directly with m=2 | 9.54 mA (20 copies) | 183.0 uA (one copy) |

So ngspice passes a subcircuit's m= down only to the kit device types that some other line of
the deck calls with m= directly; every other device type stays at one copy. One block can then
be scaled on its input and not on its clock or supply, and whether it scales at all depends on
lines elsewhere in the deck.

Effect: the macro bench carried 8 StrongARMs a half on VREF and SAE, not 40; the column benches
(retention, margin, weak_cell) 2 of 80, with an ideal SAE edge of 30 ps.

Fix: never put m= on a subcircuit of the project's own; repeat the instance. The column benches
now carry the other 79 read paths as separate instances (cells/levels/sense_load.spice: 39 on
the bench column's SAE, 40 on the other half's, each half's SAE through ctl_buf over its wire).
They print the charge drawn while SAE is high by the half's 40 StrongARMs and by the bench
column's alone: 39.9..40.0 times on VREF and 40.0 times on SAE (margin bench, tt, ss and ff;
at tt 293 fC from VREF and 286 fC from SAE reading ones, 306 and 444 fC reading zeros). SAE's
10..90 % edge is 384 ps reading ones and 486 ps reading zeros at tt (508 and 654 ps at ss),
against 30 ps before. The macro's
cells/levels/macro.py still has one StrongARM for nine (vref_load in signoff/pending).
