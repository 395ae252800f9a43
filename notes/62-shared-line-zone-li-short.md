# 62: RCSB shorted to VDD where two rows share a zone of lines

Met in LVS of the RD driver block (layout/column.py): 'port VDD ... also has 1 nfet_01v8 gate,
1 nfet_01v8 source/drain, 1 pfet_01v8 gate, 1 pfet_01v8 source/drain', and RCSB unmatched.

Cause: the PMOS row PI/PG2/PG1 and the PMOS row PN1-PN2 above it share one zone of metal-1
lines. A contact reaches its line on a column of li. PI's RCSB contact and PN1's VDD contact
were at the same x, so RCSB's li (up to its line, second level) and VDD's li (down to the VDD
line, first level) overlapped.

Fix: the upper row (and its NMOS partner NG1-NG2) moved right by one contact pitch (0.43 um), so
that its VDD contact sits over the lower row's VDD contact and its NG contact over a VDD contact
whose li stops at the first level. Rule kept in the script: in a shared zone two contacts at one
x must be on one net or have li spans that do not meet. LVS then matched 12 devices and 5 ports.
