#!/usr/bin/env python3
"""trim bench (command, benches/trim_bench.py): the production trim procedure on the read model at this corner's process.

  1. The model's parameters measured at this corner's process at model/params.py GRID (the four
     supply and temperature extremes and the test condition, 1.80 V and 25 C), the edges' deck at
     the middle code: three small decks a point (model/params.py).
  2. model/trim.py on that ReadModel: march C- and checkerboard read classes, the test
     condition's sweep, the nominal and worst-of-1,600 windows over the operating range at one
     line (152 cycles of 5 ns) and at 4 us of hold, each less 3 offset sigmas and the VREF
     error, and the code nearest the worst cell's window centre.
Prints model/trim.py's figures (edges in codes and in volts at the test condition, the windows'
integer codes, centre_code, centre_v, code) and writes the measured parameters to
model_params.json in its run folder, for doc/plot_model.py. Exits 1 when a simulation fails,
the model refuses its parameters, or the procedure finds no code.
"""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import ngrun  # noqa: E402
import params  # noqa: E402
import read_model  # noqa: E402
import trim  # noqa: E402
import trim_pick  # noqa: E402


def fail(msg):
    ngrun.fail("trim", msg)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    p = params.measure(list(params.GRID), trim_pick.MID, corner)
    with open(os.path.join(ngrun.run_dir(), "model_params.json"), "w") as f:
        json.dump(p, f)
    try:
        m = read_model.ReadModel(p)
    except ValueError as e:
        fail("measured parameters refused: %s" % e)
    try:
        r = trim.pick_code(m)
    except trim.TrimError as e:
        fail("trim procedure: %s" % e)
    print(trim.report(r))


if __name__ == "__main__":
    main()
