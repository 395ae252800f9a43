# 51: sizing gc3t for the worst of 1600 cells (three attempts)

This follows note 50. The attempts were made on a copy of the tree (/tmp/cellfix/repo), with
cells/gc3t.spice and benches/gc3t_weak.spice changed together. The sigmas come from the kit
formula in benches/weak_cell.py: 3.356 mV um / sqrt(W L) x size factor; the worst of 1600 is
3.227 sigma.

Cause: at 0.42/0.15 the size factor is 4.15, so MW has 55.4 mV of sigma and a worst-of-1600
shift of 179 mV. A high-threshold MW writes a one too low for MS, which reads it near its
threshold. MS's 35 mV shift (10.9 mV sigma at 0.84/0.35) costs almost as much. In this kit a
narrow nfet also has a higher threshold, so a wider MW writes a higher one and also has less
sigma.

| | MW | MS | MR | shifts MW/MS/MR mV | weak_margin1 ss / fs mV | margin0 (weak_cell) ss / fs | cell ff 2 us droop mV | cell fs sn_one V | retention ff | margin ss mV |
|---|---|---|---|---|---|---|---|---|---|---|
| now | 0.42/0.15 | 0.84/0.35 | 0.42/0.15 | 179 / 35 / 179 | -343 / -418 (note 50) | - | 6.6 | 0.774 | pass | 295.1 |
| 1 | 1.0/0.15 | 1.26/0.35 | 0.84/0.15 | 66 / 25 / 78 | +1140 / +726 | 266 / 267 | 12.3 | 0.827 | pass (2 us, 4 us) | 285.7 |
| 2 | 1.0/0.15 | 0.84/0.35 | 0.42/0.15 | 66 / 35 / 179 | +324 / +2.3 | 272 / 274 | 16.8 | 0.801 | pass (2 us, 4 us) | 294.2 |
| 3 | 1.0/0.15 | 1.26/0.35 | 0.42/0.15 | 66 / 25 / 179 | +1229 / +734 | 258 / 260 | 12.3 | 0.827 | pass (2 us, 4 us) | 282.3 |

The "now" row's droop, sn_one and margin come from the same benches run on an unchanged copy.
Gate area: now 0.41 um2, attempts 1 / 2 / 3: 0.72 / 0.51 / 0.65 um2.

- Attempt 2: a larger MW alone is not enough. The worst cell reads at fs by only 2.3 mV, because
  MS's 35 mV shift still costs most of the margin.
- Attempt 1 against attempt 3: a 0.84 MR (24.3 mV sigma) gains nothing. At fs the margin is 726 mV
  against 734 mV with the minimum MR, and the wider MR doubles the RWL gate load.
  MR's gate swings to full VDD, so its threshold barely matters.
- Attempt 3 works. MW 1.0/0.15, MS 1.26/0.35, MR 0.42/0.15. These further runs were made on it:
  - weak_cell at sf: +1303 mV for the one, 267 mV for the zero. At ff: +1599 and 332 mV.
  - margin at sf: 287.1 mV. At ff: 350.3 mV.
  - cell bench, ff: droop 4.7 mV per line (the budget is 150 mV).
  - cell bench, unread RBL fall: 57 mV at ff against 36 mV now, and 42 mV at sf against 27 mV.
    MS's larger drain X shares more charge.
  - wl_driver at ss: WWL rise 243 ps against 178 ps. RWL is unchanged.
  - wbl_latch at ss: write 0.44 ns against 0.39 ns. At fs: 0.37 ns against 0.32 ns.
- Not run: the macro bench (latch_write, rd_setup, bit_errors). Before it is worth running,
  tables/out/loads.txt (wwl 0.52 fF a cell) needs regenerating for the wider MW, because
  cells/levels/macro.spice and power.spice are built from it. The power bench was not run either.

In every run above the code stays 16, because the window is 0..31. The zero's margin is still set by VREF
at code 16 against an unread RBL near VDD.
