# 70: VREF takes 12 to 15 us to settle after power-up

Met while sizing the startup bench (benches/startup.sp): VDD ramped from 0 in 100 ns, IBIAS on,
code 16, sense_ref alone with 0.4 pF of load, throwaway runs of 20 us at the five corners.
|VREF - TAP| last crossed 5 mV at 13.8 us (tt), 12.5 (ss), 15.2 (ff), 11.8 (fs), 13.4 us (sf).

## Cause
The follower slews. With VREF far below TAP the pair is fully switched and the mirror's output
sources the whole tail, 1.25 uA (read through a 0 V source at 2, 6 and 10 us at tt: 1.28, 1.27,
1.24 uA), into the 12 pF decoupling MOS capacitor (review R17, note 33): about 0.1 V/us, so the
1.47 V of code 16 at 1.80 V takes about 14 us. Linear settling (unity gain about 0.4 MHz) adds
well under 1 us.

## What was done
Nothing in the reference: the slow follower and the large decap are what hold the kick (note 33).
The startup bench keeps RST_N low for 20 us after the ramp starts and judges VREF at the first
sense after the release (startup_vref, at most 5 mV); it prints vref_settle_us, so the margin on
the 20 us is visible at each corner. The datasheet must state the 20 us power-up reset. A
start-up charge path on VREF (a switch from TAP, or a larger tail while RST_N is low) would
shorten it; not built.
