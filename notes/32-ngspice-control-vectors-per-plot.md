# 32: ngspice .control: vectors do not survive the next analysis

Cause: the first ref_ac deck kept its running minimum and maximum (pm, tap error) in `let`
vectors. Each `ac`, `op` or `tran` makes a new current plot, and a vector made with `let` in the
previous plot is not found there: the comparisons failed with "no such vector" and the deck
printed `pm_deg = ` and `tap_err_mv = ` with no number.

Fix: state that spans analyses is kept in shell variables (`set pmmin = "$&pm"`, compared as
`$pmmin`), loops over codes use `foreach` lists, and every measure is given a failing value
before it runs and checked after (the deck prints pm_deg = -999, tap_err_mv = 999 or
ref_uw = 9999 with the reason).
