# 90: two planted faults stopped applying when the block files' comments moved

Met in the style pass of design review R27, which moved the derivations at the top of the
cells/ files to doc/blocks.md and left one short line over each device. Every device line and
every .subckt and .ends line stayed byte for byte; only comment lines changed.

Seen: `patch -p1 --dry-run` of tests/faults/strongarm_dead_tail.patch and
tests/faults/wbl_keeper_strong.patch against the restyled files: "1 out of 1 hunk FAILED" and
"2 out of 2 hunks FAILED". signoff plants a fault with `patch -p1 --batch --forward`, and a patch
that does not apply is a fault that cannot run, so both faults (and with them the faults check)
would have failed in CI.

Cause: a patch's context is whatever lines stand next to the change. The dead-tail hunk's context
held the comments over XM0 and XM3 ("tail: weak and long, see above; ..."), and the keeper patch
rewrote the header's and the driver's long comments as part of its change. A comment-only change
to a block breaks any fault planted in it.

Fix: both patches written again against the restyled files with the same device lines (the
non-comment lines of each patched block equal those the old patches gave on the old files), each
still saying first that it is a deliberate test bug; both apply with `--fuzz=0`. A change to a
block's comments checks its faults with `patch -p1 --dry-run` before it lands.
