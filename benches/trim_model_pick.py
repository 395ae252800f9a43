#!/usr/bin/env python3
"""Trim code from the read model: the production procedure's pick for the column benches.

A replacement for benches/trim_pick.pick (review R26): same call and return, the code from
model/trim.py on a ReadModel of this corner's process in place of the centre of the nominal
window at the test condition.
  pick(read, same_die, fail, model) reads a stored one and zero at the test condition as
  trim_pick does, without its VREF table, which the procedure takes from the model (the tester's
  view of the die, kept for the benches' same-die checks), prints
  the model's RBL at the test condition against those reads (test_one_err_mv, test_zero_err_mv:
  how well the model stands for this die's process), runs the procedure on MODEL, prints its
  report (model/trim.py, figures named trim_*) and returns
  (code, window_lo, window_hi, one, zero), the window being the worst cell's integer codes.
  code(model) is the procedure's code alone.
Called by benches/margin.py and weak_cell.py; neighbour.py and model.py still call trim_pick.pick.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402  (model/trim.py)
import trim_pick  # noqa: E402


def code(model):
    """The production procedure's code for MODEL (a ReadModel at the die's process)."""
    return trim.pick_code(model)["code"]


def pick(read, same_die, fail, model):
    """trim_pick.pick's call and return, the code from the procedure on MODEL."""
    one = read(1, trim_pick.MID, trim_pick.TEST_VDD, trim_pick.TEST_TEMP, "test", light=True)
    zero = read(0, trim_pick.MID, trim_pick.TEST_VDD, trim_pick.TEST_TEMP, "test", light=True)
    same_die(one, zero, "test condition")
    hold = trim.LINE_CYCLES * trim.TCLK
    try:
        m1 = model.rbl_one(trim.TEST_VDD, trim.TEST_TEMP, hold)
        m0 = model.rbl_zero(trim.TEST_VDD, trim.TEST_TEMP, hold)
        p = trim.pick_code(model)
    except trim.TrimError as e:
        fail("trim procedure: %s" % e)
    print("test_one_err_mv = %.1f" % (1e3 * (m1 - one["rbl_v"])))
    print("test_zero_err_mv = %.1f" % (1e3 * (m0 - zero["rbl_v"])))
    # the procedure's printout, its figures named trim_*
    for line in trim.report(p).splitlines():
        print(line if line.startswith("#") else "trim_" + line)
    lo, hi = p["window_codes"]
    return p["code"], lo, hi, one, zero
