# 93: CI's jobs on two cores, and CI's CPU line

Met at the design review of CI's cost (issue 12, item 8).

- JOBS was one per core less one (the column configuration's runs beside it). On 8 cores that
  gave 7; on CI's smallest machine, 2 cores, it gave 1, so poplar-line's runs would have gone one
  after another: about 170 of CI's 177 CPU-minutes in series, over the landing's 120 minutes.
  Fix: JOBS is one per core (still capped by memory at 2.2 GB a macro run); the column
  configuration's runs (2.9 CPU-minutes in all) share the cores. On 2 cores CI is then bounded
  by its CPU over two, about 90 minutes (the longest run, a macro corner, 23 minutes).
- .ci/run's "CI CPU" line printed 0.0 CPU-minutes on the clean-clone run of c748898, which took
  177 by bash `time`: `times | tail -1` ran `times` in the pipeline's subshell, which has no
  children. Fix: `times` writes a file from the shell itself, and the line is read from it.
