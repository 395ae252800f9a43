# 80: the macro bench's cost cut by load copies and merged fingers (design review R24)

Met while cutting CI's time (R24: ten macro runs of about 40 CPU-minutes were two thirds of
CI). Three quarters of a run is device evaluation (notes 41, 45), so the cut is in the devices.

## What was cut
- The nine load StrongARMs on each critical column's RBL copy (4 words x 2 halves) move
  identically and the macro runs without mismatch: each nine became one load copy,
  strongarm_x9 (cells/levels/load_copies.spice, m=9 on each kit device line), each output
  loaded by 9 fF. 1,008 device evaluations became 112.
- wl_driver's inverter fingers (XMP1/XMP2, XMN1/XMN2, shared drain) became XMP and XMN with
  m=2, per-finger w, ad, as, pd, ps as before. 88 drivers in the macro: 176 devices fewer.
  The wl_driver bench at ss gave every edge equal before and after (wwl_rise 243.26 ps,
  rwl_rise 166.20 ps, wl_delay 184 ps).
- Other identical parallel devices in the macro's levels, left as they are: ref_ota's eight
  diode units XMB1..XMB8 (separate for mirror matching under mismatch: 7 devices), and in the
  drawn column's extraction the StrongARM's input pair (two 1.5 um fingers each) and the RD
  driver's output pfet (two 1 um fingers): 3 devices a column, 24 in the macro.

## Equivalence (benches/load_eq.sp, every corner)
strongarm_x9 against nine strongarm instances, each group on its own sense_ref through the
macro's 150 ohm and VREF load, its own ctl_buf on SAE with the macro's load (SAE 10-90 % 651 ps
at tt; the macro's 594..715 ps), five senses 40 ns apart, 20 ps steps, no XSPICE:

| corner | q_vref_err_pct | q_sae_err_pct | vref_next_err_mv | from VREF, largest sense | CPU s |
|---|---|---|---|---|---|
| tt | 0 | 2.5e-5 | 0 | 70.8 fC | 25 |
| ss | 1.8e-5 | 1.2e-5 | 0 | 56.3 fC | 26 |
| ff | 1.5e-5 | 2.1e-5 | 0 | 83.3 fC | 25 |
| fs | 2.4e-5 | 1.5e-5 | 0 | 55.8 fC | 26 |
| sf | 0 | 1.2e-5 | 0 | 65.2 fC | 27 |

A copy of nine-times-wide devices (m=1, w, ad, as, pd, ps times 9), run once at ss in a
throwaway tree, misses: 16.2 % from VREF, 1.5 % from SAE (the kit's models shift the threshold
by the total width, R24). Its VREF before the next sense moved only 0.024 mV: with nine inputs
on the 12 pF decap that figure is a weak test; the two charge rows carry the check.

## Profile: the whole macro run at tt, 200 MHz, xtrtol=7 (as the deck holds it)
| | before (06eb18a) | after (1 and 2) |
|---|---|---|
| kit device lines (evaluations, m counted once) | 2,917 | 1,845 |
| of which columns (extracted), wl_driver, sense_ref, StrongARM loads, ctl_buf | 864, 704, 289, 1,008, 52 | 864, 528, 289, 112, 52 |
| time points (rejected) | 33,258 (not recorded) | 33,324 (3,387) |
| iterations | 128,906 | 129,225 |
| device load s / analysis s | not recorded (three quarters of the transient, note 41) | 663 / 918 |
| wall and CPU minutes | 38.9 (wall) | 15.4 and 15.4 |
| memory | 2.2 GB | 1.37 GB |

The before column is the landed deck's run alone at tt of 2026-12-23 (README, CI section); a
rerun of it beside this one's was started and stopped unfinished, so its device-load split is
not known. The after column ran with other benches on the machine (none of this one's).
Time points and iterations are unchanged: the cut is in the cost of an iteration (7.1 ms after).
The target, at most 25 CPU-minutes a run at tt, is met by the device count alone, so no looser
setting was tried; xtrtol=7 stays as note 41 judged it.

## Figures against the landed runs (200 MHz, four runs at once, then sf)
Every figure equal but ff's vref_err (5.38 against 5.42 mV) and latch_slack (1.083 against
1.095 ns); bit and latch errors 0 at every corner. Each run 15.8 to 17.2 minutes (as many
CPU-minutes), 1.37 GB. The macro bench's time-out in signoff/common.toml is now 60 minutes.

## Not cut, for a later pass
The remaining 1,845 device lines are the extracted columns (47 %), the wordline drivers
(29 %) and the reference (16 %, of which 141 ladder resistors and 82 static trim devices).
About 65 time points a cycle sit at the clock's and the sequencer bridges' breakpoints
(note 45).
