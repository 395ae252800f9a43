# 60: the gain-cell array with taps only at its ends failed latch-up spacing

Met in Magic's DRC of the 20-row array (layout/column.py, checked alone in a scratch harness).

Cause: the first array had substrate tap rows only below row 0 and above row 19. Its rows are
1.5 um high, so the middle rows' n-diffusion sat more than 15 um from either tap: 8 findings of
LU.2 ('N-diff distance to P-tap must be < 15.0um'). KLayout's deck does not check this rule.

Fix: a third tap row between rows 9 and 10 (MIDTAP, 1.5 um: 5.8 um2 of the column). The
farthest n-diffusion is now about 8 um from a tap; Magic and KLayout find no violation in the array.
