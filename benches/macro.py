#!/usr/bin/env python3
"""Macro bench: the one-line delay on transistors (architecture.md, bench "macro").

Compiles rtl/seq.sv of this tree into the run folder (review R14), writes benches/macro.sp with
its includes inlined after the sign-off header (corner, models, the listed cells and their
extractions), at the clock of $SIGNOFF_FCLK (the stretch row's 250 MHz) or the deck's 200 MHz,
with .param seq_temp from the header's temperature (the sequencer's clock-to-out at this corner,
cells/levels/seq_delays.spice), runs ngspice and prints the figures of benches/macro_post.py from
the waveform it wrote.
"""
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_post  # noqa: E402
import ngrun  # noqa: E402

BENCH = "macro"


def main():
    ngrun.compile_seq(BENCH)
    with open(os.path.join(ngrun.ROOT, "benches", "macro.sp")) as f:
        deck = ngrun.inline(f.read())
    fclk = os.environ.get("SIGNOFF_FCLK")
    if fclk:
        deck, n = re.subn(r"(?m)^\.param fclk=.*$", ".param fclk=%s" % fclk, deck)
        if n != 1:
            ngrun.fail(BENCH, "benches/macro.sp has no single '.param fclk=' line")
    deck = ngrun.tight(BENCH, deck, "macro.sp")  # `make tight` (R28): tight settings under SIGNOFF_TIGHT=1
    title, body = deck.split("\n", 1)
    t0 = time.time()
    ngrun.run(BENCH, ngrun.seq_temp(BENCH, title + "\n" + ngrun.header() + body), "macro", timeout=55 * 60)
    print("sim_minutes = %.1f" % ((time.time() - t0) / 60))
    macro_post.main()


if __name__ == "__main__":
    main()
