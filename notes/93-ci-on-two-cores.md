# 93: CI's jobs on two cores, and CI's CPU line

Met at the design review of CI's cost (issue 12, item 8).

- JOBS was one per core less one (the column configuration's runs beside it). On 8 cores that
  gave 7; on CI's smallest machine, 2 cores, it gave 1, so poplar-line's runs would have gone one
  after another: about 170 of CI's 177 CPU-minutes in series, over the landing's 120 minutes.
  First fix: JOBS one per core (capped by memory). Its clean-clone CI of 9c89fe5 on 8 cores was
  green in 33.5 min but cost 217.5 CPU-minutes against 177 at 7 jobs: with eight runs and the
  column configuration's beside them, each macro corner took 28.6 CPU-minutes against 23.3
  (the same deck; 8 cores, no SMT, 32 MB of L3 shared by runs of 1.4 GB). Fix: one per core less
  one above 2 cores, both cores on 2 (the column configuration's runs, 2.9 CPU-minutes in all,
  share them there). On 2 cores CI is then bounded by its CPU over two, about 90 minutes.
- .ci/run's "CI CPU" line printed 0.0 CPU-minutes on the clean-clone run of c748898, which took
  177 by bash `time`: `times | tail -1` ran `times` in the pipeline's subshell, which has no
  children. Fix: `times` writes a file from the shell itself, and the line is read from it.
