# 33: VREF kick offset under 80 StrongARMs; the macro's 25..38 mV was its own SAE edge

Met in the macro bench at tt: vref_err_mv 25..38 mV (budget 15 mV). Work done on a copy of
the tree with a new deck, benches/kick.sp: sense_ref at codes 16, 0 and 31, the macro's VREF feed
(150 ohm, 12 fF to each half), 80 StrongARMs as separate instances, SAE of each half from ctl_buf
(5 ns high every 40 ns, the halves 20 ns apart), INP 0.3 V for a read one, VDD for a zero, patterns
all ones, all zeros and line-alternating; 1.1 us. It prints vref_err_mv (VREF_h at the start of
each sense, before SAE moves, minus VREF_h before the first sense; senses after 620 ns) and
vref_err10_mv (the same at SAE's 10 % crossing, the point benches/macro_post.py reads).

## Causes
1. The macro's figure is not what earlier senses left. In the macro waveform (tt, 200 MHz) VREF_E
   is within -0.8..+3.8 mV of its rest 0.2 ns before every SAE edge, and 33..38 mV above it at
   SAE's 10 % point. SAE's edge couples onto VREF_E through the StrongARMs' gates (XD2's channel
   is on while SAE is low), and the 150 ohm feed keeps the decap away for the first tens of ps.
   No follower or decap change on VREF moves this; only capacitance at VREF_E, after the 150 ohm,
   would.
2. The macro has 8 StrongARMs a half on VREF, not 40. An `m=` on a strongarm instance line has no
   effect with these models: 1 and m=20 drew exactly the same charge from INN (7.63 fC by the end
   of SAE high at tt, both). So macro.py's `strongarm m=9` (and retention.sp's `m=79`) count as
   one StrongARM each. SAE's load is also too small: with 40 real loads ctl_buf's SAE edge is
   380 ps 10-90 % at tt in kick.sp; in the macro it is 110 ps.
3. With 40 real inputs there is an offset, but it is not a net charge left behind: each input
   keeps only 0.04 fC 20 ns after SAE falls. The 40 inputs pull VREF down while SAE is high
   (VREF_E 86 mV down 0.5 ns after the edge at tt with 4 pF). The follower (unity gain 0.46 MHz)
   can't follow a 5 ns dip, but over many senses it holds VREF's time average at TAP. VREF is
   dipped 5 ns of every 20 ns, so between senses it settles near a quarter of the mean dip above
   TAP, building up with C/gm (about 0.3 us at 4 pF). The dip scales as 1/C.
   kick.sp with the 4 pF decap, tt: vref_err_mv 13.6 (code 16: ones 10.8, zeros 13.2,
   alternating 13.6; code 0 9.3, code 31 11.8; still rising at 1.1 us); vref_err10_mv 65.8.

## Attempt 1 (the only one): decap 4 -> 12 pF (ref_decap 128/4 -> 384/4, 1536 um2)
| corner | kick vref_err_mv | vref_err10_mv | ref_ac pm_deg | ugb_mhz | tap_err_mv | ref_uw |
|---|---|---|---|---|---|---|
| tt | 3.95 | 57.0 | 83.5 | 0.178 | 2.88 | 20.3 |
| ss | 3.40 | 41.0 | 83.5 | 0.195 | 4.04 | 15.3 |
| ff | 3.59 | 66.8 | not run | | | |
| fs | not run | | 83.2 | 0.194 | 2.78 | 15.1 |

For comparison, ref_ac at tt with 4 pF: pm 74.1, ugb 0.457 MHz, tap_err 2.88, ref_uw 20.3.
At tt and ss the reference was taken at 99 ns, where half E's first INP ramp (from 95 ns) has
already moved VREF by up to 0.8 mV. At ff, and for the 4 pF runs, it was taken at 94 ns, as the
deck does now.

With 12 pF the offset builds up with C/gm near 0.9 us, so 1.1 us shows only part of it. Separate
3.1 us runs (line-alternating, code 16, half E) read 5.4 mV at tt and 6.5 mV at ff, levelling
off (last senses 5.1, 5.3 / 6.1, 6.3). So the steady value is about 6..7 mV, within the 15 mV
budget. PM goes up, since the output is the dominant pole; tap error and power do not change.

Not tried, because of the argument in 3: more follower current with the same ratio of current to
capacitance. While the loop stays linear, the quarter-of-the-dip offset does not depend on its gain
or speed. This was argued, not simulated.

## What stays open (the lead's files)
- benches/macro_post.py reads VREF at SAE's 10 % point, which includes the sense's own edge.
  Reading it just before the edge (for example 0.2 ns before the 10 % crossing) measures what
  the budget row describes.
- cells/levels/macro.py (m=9) and benches/retention.sp (m=79) need separate instances, or
  another way to scale the load, for the VREF and SAE loads to be real.
- The edge feedthrough at VREF_E is 41..67 mV at SAE's 10 % point with 40 real inputs. The
  StrongARM's kick compensation (notes/11) was centred with a stiff VREF. Whether the moving
  VREF_E shifts the decision is not checked here.
