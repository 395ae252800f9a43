#!/usr/bin/env python3
"""startup bench (command): power-up with RST_N low (benches/startup.sp).

Compiles rtl/seq.sv of this tree into the run folder, writes benches/startup.sp with its includes
inlined after the sign-off header (corner, models, the listed cells) and .param seq_temp from its
temperature (the sequencer's clock-to-out, cells/levels/seq_delays.spice), runs ngspice there and
prints vref_err_mv, vref_settle_us, tap_ratio, sae_delay_ns, early_wwl, first_writes and
wwl_peak_mv. Exits 1 when ngspice fails, a figure is missing, or no write wordline rose after
the first collected rows (first_writes != 2: the early_wwl check would see nothing).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402

BENCH = "startup"
FIGURES = ["vref_err_mv", "vref_settle_us", "tap_ratio", "sae_delay_ns", "early_wwl", "first_writes",
           "wwl_peak_mv"]


def main():
    ngrun.compile_seq(BENCH)
    with open(os.path.join(ngrun.ROOT, "benches", "startup.sp")) as f:
        deck = ngrun.inline(f.read())
    title, body = deck.split("\n", 1)
    vals = ngrun.run(BENCH, ngrun.seq_temp(BENCH, title + "\n" + ngrun.header() + body), "startup",
                     timeout=60 * 60)
    missing = [n for n in FIGURES if n not in vals]
    if missing:
        ngrun.fail(BENCH, "ngspice printed no %s (see startup.log)" % ", ".join(missing))
    for n in FIGURES:
        print("%s = %.6g" % (n, vals[n]))
    if vals["first_writes"] != 2:
        ngrun.fail(BENCH, "%d of the 2 first write wordlines rose: the early_wwl check sees nothing"
                   % vals["first_writes"])


if __name__ == "__main__":
    main()
