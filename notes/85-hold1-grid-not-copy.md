# 85: hold1's 9 mV between the load copy and the separate loads was the time grid

Met in design review R24: the margin bench at tt with one load copy a half read margin 316.0
against 316.0 mV, but hold1 1198.7 against 1189.4 mV.

Runs: the margin bench's corner read of a one at tt (code 16, one line of hold), the deck of
06eb18a (ideal wordline and precharge edges), with the 79 load columns as separate instances or as
sense_col_x39 and sense_col_x40 (cells/levels/load_copies.spice), and the step control of note 42
(a breakpoint every 50 ps over the senses) or 20 ps throughout:

| loads | step control | hold_mv | margin_mv | q_vref_fc | q_sae_fc | sae_rise_ps | CPU s |
|---|---|---|---|---|---|---|---|
| separate | 50 ps grid | 1189.38 | 1476.36 | 294.059 | 299.714 | 378.2 | 60.4 |
| copies | 50 ps grid | 1189.38 | 1476.36 | 294.059 | 299.714 | 378.2 | 5.0 |
| separate | 20 ps throughout | 1180.35 | 1476.19 | 294.183 | 298.554 | 378.1 | 557.8 |
| copies | 20 ps throughout | 1180.35 | 1476.19 | 294.183 | 298.554 | 378.1 | 66.5 |

With the same step control the copies and the separate instances agree in every printed digit;
the 9 mV is between step controls (note 42 had 1180.37 against 1189.38 for the separate loads).
The review's 1198.7 mV did not come back with this tree's copies.

Why hold1 was so sensitive there: it is the least distance while SAE is high, 10 % rising to
90 % falling, and in that deck the least distance came at the window's last point. The ideal
PRE_N fell at E6 in 50 ps while SAE fell through ctl_buf, so the precharge had lifted the one's
RBL to 0.25 V by SAE's 90 % fall (VREF 1.440 V there): a steep slope, read at whatever time
point the grid gave. With the drives of review R25 (PRE_N and SAE both through ctl_buf, note
86) the least distance is VREF's dip 0.43 ns after SAE's rise, RBL stays within 8 mV of 0 V
for the whole window, and hold1 reads 1363.8 mV at tt.

The equivalence bench (benches/load_eq_col.sp, row load_eq_col_*) holds both groups in one run,
so both see the same time points: four senses (1, 0, 1, 0), the copy against 39 separate
instances, each on its own VREF and SAE. At all five corners the charge from VREF and SAE per
sense agrees within 5e-5 %, VREF before the next sense and VREF's lowest point while SAE is high
within 0.001 mV (printed 0); sense_col_x40 against 40 instances at tt (a run outside the bench)
agrees alike. The bench takes 20 to 23 CPU-seconds a corner.
