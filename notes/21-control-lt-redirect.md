# 21: a measure check that never ran (`<` in a .control let)

Met in benches/cell.sp's first version.

Cause: `let nfail = (sn_w < -9) + ...` inside .control: ngspice's control shell took `<` as
input redirection ("-9): No such file or directory"), nfail was never made, the `if nfail > 0`
test warned and fell through, and the figures printed as if every measure had run.

Fix: comparisons in .control use `lt`, `gt`, `le`, `ge`. A deck run with a read time past the
end of the transient now prints the sentinel values (droop_mv = 1e6 and so on) and an ERROR line.
