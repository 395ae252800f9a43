# 11: the StrongARM's gate charge on a floating RBL read as a 90..108 mV offset

Met in the sense bench's kick test (part C: INP on a 20-cell RBL left floating while SAE is high,
INN on a stiff VREF at 0.8 VDD, nominal devices).

Cause: as the tail turns on, the input pair forms its channel and its drains fall; each input
gate draws several fC (10 fC by the end of SAE high at tt). VREF is stiff, but RBL is about 20 fF
and floating, so RBL drops during the very time the pair decides. An RBL had to sit 108 mV (tt),
89 mV (ss) above VREF to read a zero (83..101 mV over tt, ss, fs, sf with an earlier 0.42/0.5
tail; 96 mV with a strong 1/0.15 tail on a 2/0.5 pair in a 20 fF trial). The margin bench judges RBL against VREF
as voltages at SAE, so it would have counted some 100 mV of zero margin that the latch does not
have, and the trim would have been off centre by half of it.

Fix: an NMOS capacitor on each input, gate on the input, source and drain on SAE (XD1, XD2 in
cells/strongarm.spice, 0.42/1). Its channel empties back into the input as SAE rises, while the
pair draws charge. kick_mv is now -18 (ff) .. +16 (fs) mV over the five corners and moves by
2..5 mV with a 300 ps SAE edge instead of 100 ps (checked at tt and fs with a 0.42/0.85 trial
size). Cost: 2.8 fF more on RBL while SAE is low
(18.7 -> 21.4 fF at tt), and about 8 fC more per SAE edge on SAE (13.8 against 5.4 fC a column at
tt). A weaker tail alone (0.42/1) took it only to 54..72 mV in 20 fF trials and slowed the
decision to 0.8..1.1 ns at ss.
