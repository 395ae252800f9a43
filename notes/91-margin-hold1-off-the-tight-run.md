# 91: the margin bench's hold1 sits 9 mV off the tight run, against R28's 2 mV

Met in the first test of `make tight` (doc/tight.py, design review R28): the margin bench at tt,
as the tree runs it (`signoff sim signoff/poplar-line.toml margin --corner tt`) and at the tight
settings (`... --at tight=1`: every read at a 20 ps maximum step throughout, without the
breakpoint grid of note 42; benches/ngrun.py, TIGHT).

| figure | tight | as run | difference | allowance |
|---|---|---|---|---|
| margin_mv | 316.5 | 316.0 | -0.5 | 2 mV |
| margin1_mv | 1475.8 | 1476.4 | +0.6 | 2 mV |
| hold0_mv | 142.1 | 141.6 | -0.5 | 2 mV |
| hold1_mv | 1180.4 | 1189.4 | **+9.0** | 2 mV |
| vref_err_mv | 13.92 | 14.32 | +0.4 | 2 mV |

The code (16), the window (0 to 31), the decisions and both SAE rise times (378 and 487 ps) are
equal. The tight figures are those of note 42's 20 ps reference (hold 1180.37 and 142.13 mV,
margin 316.45 mV), and the as-run ones those of its "both changes" row (1189.38 mV): the
difference was there when note 42 judged the grid by 0.8 % of each figure (9 mV of 1180 is
0.76 %), which R28 replaces by 2 mV for a hold.

Cause (from note 42's table, not tested apart): hold1 is the least distance of a one's RBL (near
0 V) below VREF while SAE is high, so it is VREF's lowest point under the senses' kicks; a 50 ps
breakpoint grid, with ngspice's first-order restart after each breakpoint, resolves that dip less
deeply than a 20 ps step throughout (1189.7 mV with the grid, 1180.7 mV at 20 ps, 1237.9 mV at
100 ps).

Open: benches/retention.sp's step control (the grid's spacing or a step ceiling over the senses)
is the benches' owners' to change and to judge again with `make tight`; hold1 stays far from its
limit (0.1 mV), so no row changes its verdict.
