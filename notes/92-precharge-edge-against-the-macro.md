# 92: the precharge release against RWL, margin bench against macro (design review R25)

Met while putting the column benches on the macro's drives (issue 12, item 10): every edge of
the judged read sits within 10 % of the macro's but one, PRE_N's 50 % rise after RWL's 50 % rise
(`pre_after_rwl_ps`), a skew of 10 to 25 ps between two edges about 5 ns after the clock.

| attempt | change | tt margin / macro | ff margin / macro | worst other corner |
|---|---|---|---|---|
| 1 (note 86) | column benches on wl_driver, ctl_buf and the macro's wire | 20.1 / 15.0 (+34 %) | 15.6 / 11.1 (+41 %) | ss 25.1 / 20.4 (+23 %) |
| 2 | macro: the 36 other columns' precharge gates as 4 rbl_precharge_x9 copies a half on PRE_N (drains on the RBL copies), in place of a lumped gate load | 20.1 / 18.1 (+11 %) | 15.6 / 13.9 (+12 %) | sf 19.5 / 18.0 (+8 %) |
| 3 | tables/loads.py: an undrawn column's RWL gate load taken with a stored one held (0.427 fF) instead of a stored zero (0.294 fF), the heavier of the two, in both benches | 15.0 / 13.6 (+10.3 %) | 11.7 / 10.2 (+14.7 %) | (tt and ff run) |

Cause, as far as it was found: attempt 1's gap was the macro's PRE_N, which carried the 36
other columns' precharge gates as a small-signal capacitance, while the margin bench carries
them as devices (their gate charge grows as RBL falls). Attempt 3 is the wordline estimate's
heavier case, a fix of its own: RWL's rise at the cell moved from 122.9 to 132.0 ps (margin, tt)
and from 129.0 to 137.5 ps (macro, tt); margin, hold0, hold1 and vref_err did not move. What is
left is 1.4 to 1.5 ps, about the interpolation error of a 50 % point on these benches' time
grids (the margin bench steps at up to 50 ps over a sense, the macro at its xtrtol step), and
RWL's rise itself still differs by 4 % (macro slower), which neither load change explained.

Result: pre_after_rwl_ps stays outside 10 % at tt and ff after three attempts; it stands in
signoff/pending (drive_edges) with its best figures. `make tight` gives both benches' edges
at the tight settings (README, "Tight settings"), the next place to look.

## Fourth attempt: both benches at the tight settings
`make tight` on 55b89ab (README, "Tight settings") ran the macro without xtrtol and the margin
bench's reads at a 20 ps step throughout, at the five corners. There every edge of the margin
bench lies within 10 % of the macro's, the precharge release within 5 %:

| corner | pre_after_rwl_ps tight, margin / macro | as run (CI's settings), margin / macro |
|---|---|---|
| tt | 14.1 / 14.5 (-3 %) | 15.0 / 13.6 (+10.3 %) |
| ss | 16.6 / 17.2 (-3 %) | 17.8 / 16.9 (+5 %) |
| ff | 11.3 / 11.2 (+1 %) | 11.7 / 10.2 (+14.7 %) |
| fs | 18.5 / 19.5 (-5 %) | 20.0 / 20.0 (0 %) |
| sf | 12.6 / 13.2 (-5 %) | 13.4 / 12.6 (+6 %) |

So the drives are the macro's; the 1 to 1.5 ps left as run is each bench's own time grid, and
each bench's as-run figure lies within R28's allowance of its tight one (the tight table). The
README's edges section gives both tables (doc/edges.py, and with --tight). drive_edges leaves
signoff/pending.
