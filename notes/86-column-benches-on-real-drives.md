# 86: the column benches on the IP's own drives: a slow one reads 18 to 42 mV higher

Met while moving the column benches onto the macro's drives (design review R25): retention.sp,
neighbour.sp and cell.sp now drive RWL, WWL, PRE_N, SAE, WD and WCS through wl_driver and
ctl_buf with the macro's wire (cells/levels/drives.spice), from ideal sources only at the
macro's ports and at the sequencer's flop outputs (0.96 ns after the edge, 30 ps edges, as the
bridges of benches/macro.sp), and carry the other 79 read paths as load copies (note 85).

Seen, margin bench, before (06eb18a: ideal 50 ps wordline and precharge edges, SAE's wire
28.8 fF) and after, code 16 at every corner:

| corner | margin_mv | margin1_mv | hold0_mv | hold1_mv | vref_err_mv | SAE 10..90 %, one / zero (ps) |
|---|---|---|---|---|---|---|
| tt | 316.0 / 317.2 | 1476.4 / 1477.0 | 141.6 / 149.8 | 1189.4 / 1363.8 | 14.32 / 13.57 | 378, 487 / 591, 703 |
| ss | 283.5 / 286.3 | 1300.2 / 1281.6 | 141.6 / 151.4 | 1101.3 / 1230.3 | 15.96 / 13.85 | 515, 657 / 819, 966 |
| ff | 352.3 / 352.3 | 1621.4 / 1623.2 | 143.5 / 149.8 | 1389.8 / 1496.5 | 12.92 / 13.52 | 329, 430 / 506, 609 |
| fs | 284.9 / 286.4 | 920.9 / 879.0 | 144.4 / 154.4 | 897.8 / 915.2 | 13.89 / 12.69 | 407, 507 / 638, 741 |
| sf | 287.2 / 288.6 | 1330.0 / 1329.5 | 125.6 / 133.8 | 1105.1 / 1243.7 | 14.42 / 13.52 | 465, 613 / 734, 886 |

weak_cell, the weak one's raw margin (MW raised): fs 240.6 -> 220.6 mV (its RBL at SAE 1.091 ->
1.110 V), ss 584.0 -> 546.1 mV (0.748 -> 0.786 V); weak_margin1_mv at fs 190.6 mV (weak_ok 1 at
every corner). neighbour at fs: 273.7 -> 275.0 mV, its one 875.3 -> 851.2 mV.

Causes:
- A slow one's discharge is shorter. At fs (weak read) RWL0's 50 % point at the column now
  comes 125 ps after its flop output (wl_driver and the ladder) against 25 ps with the ideal
  edge, while SAE's 5 % point comes 126 ps after its flop output against 114 ps: RWL to SAE's
  start is 5.001 ns against 5.089 ns. PRE_N's 50 % rise also comes 26 ps after RWL's, where the
  ideal edges released the precharge with the wordline. A one that still discharges at SAE
  ends higher: the nominal one 42 mV at fs and 18 mV at ss, the weak one 19 mV at fs and 38 mV
  at ss; a one that has reached 0 V (tt, ff, sf) does not move.
- hold1 rises by 107 to 174 mV (17 mV at fs, where the one's RBL is 0.45 V): in the old deck its least distance was the window's last point,
  where the ideal precharge had already lifted RBL (note 85); with PRE_N and SAE both through
  ctl_buf it is VREF's dip 0.4 ns after SAE's rise. Of the tt figure, SAE's heavier wire (179 fF
  against 28.8 fF, edge 591 against 378 ps) accounts for 24.5 mV (1339.3 mV with the old wire) and
  VREF's wire inside the halves (69 fF) for 7 mV (1356.7 mV without it).
- SAE's edge is about 1.5 times slower with the macro's wire, as review R25 expected (484 fF in all).

Fix: none needed: every row holds (margin 286.3 mV at worst, ss; weak_ok 1; hold0 133.8 mV at
worst, sf). The ideal edges had flattered a slow one by up to 42 mV; the trim's window
(review R26) should be taken from these reads (weak_cell prints rbl_weak_one_v, rbl_zero_v).

Cost, CPU-seconds a corner with three runs side by side: margin 29 to 32, weak_cell 34 to 35,
neighbour 50 to 55, retention 10, the column configuration's margin 28, load_eq_col 20 to 23
(before: margin 82 alone at tt).
