# 30: reference follower, systematic error with short channels

Cause: in the 5T follower the mirror diode sits at VDD - VSG(lvt) (0.97 V at ss) while VREF runs
0.70..0.92 VDD, so the pair and the mirror work at different VDS; the error is about
(VREF - VD1)/A, and at the top code M4 has only 0.08 VDD (0.13 V) across it. The first sizes
(pair 13/1, lvt mirror 12/1, 10 uA tail) gave VREF - TAP of 10..15 mV at the top code even at tt
(open-loop gain 30..70); lvt at L = 1 has gm/gds near 50 at that density.

Fix: long channels and weak inversion: pair 15/5 (gm/ID 23), lvt mirror 45/7 (gm/ID 16, wide
for a small vdsat at the top code). Throwaway sweeps: 2 um pair 5.2 mV, lvt 4 um 5.0 mV, the
chosen sizes 3.9 mV (ss, top code); ref_ac prints 1.8 (ff) .. 4.0 (ss) mV through the ladder.
The error sets L and density, not current (see note 31).
