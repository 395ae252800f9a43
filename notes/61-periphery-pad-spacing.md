# 61: gate pads of the periphery rows too close to their neighbours

Met in the first DRC of the output latch block (layout/column.py, rows with vertical gates
0.43 um apart and poly pads on two staggered levels above the diffusion).

Cause: three spacings were set from the nominal rule without the corner case. (1) A pad 0.33 um
tall with the second level only 0.34 um above the first left 0.16 um between the two pads'
corners (poly.2 needs 0.21): the levels must be 0.47 um apart. (2) A poly contact 0.19 um from a
p-diffusion passes on n-diffusion only: Magic's licon.9 + psdm.5a needs 0.235 um there. (3)
Metal-1 lines 0.37 um apart with 0.32 um square via pads broke met1.2 (part of that run's met1.2
findings came from a script slip that drew two rows' lines of one net at one height); a via pad
0.26 um high beside a 0.23 um line needs lines 0.40 um apart. (4) With the gate lines level with
the upper pads (GAP = 0), a row's pads and its flipped partner's came too close: poly.2 and
npc.2 (0.27 um) findings.

Fix: PAD0 = 0.35 (the first pad's cut 0.265 um from the diffusion, which also keeps its li
0.17 um from the contacts' li), PADSTEP = 0.47, LINE = 0.40, GAP = 0.12. The output latch and the
RD driver then have no DRC finding in either deck.
