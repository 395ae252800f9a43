#!/usr/bin/env python3
"""rtl bench (command, no corners): the sequencer rtl/seq.sv in Icarus.

1. Line test, benches/rtl_tb.sv: seq.sv driving the behavioural array rtl/macro_beh.sv, all 10
   bits, line 1 preloaded, 4 seeded lines written and read, at a 45 % and a 55 % high phase and
   seeds 1..3 (review R3, R6). failures: outputs that differ from the input of one line earlier,
   plus cycles in which the array saw a select that was not one-hot.
2. Reset test, benches/rtl_reset_tb.sv: seq.sv alone, two resets each at 45 and 55 %.
   reset_unknowns: output bits that are X or Z after a reset, plus write wordlines not held off
   before the half's first collected row.
Both are compiled from this tree into the run folder ($SIGNOFF_DIR, else build/rtl). Prints
"name = number"; exits 1 when a compile or a run fails or a log lacks a count.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngrun  # noqa: E402

ROOT = ngrun.ROOT
BENCH = "rtl"


def compile_tb(out, name, sources):
    vvp = os.path.join(out, name + ".vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, s) for s in sources],
                       capture_output=True, text=True)
    if r.returncode != 0:
        ngrun.fail(BENCH, "iverilog failed on %s:\n%s%s" % (" ".join(sources), r.stdout, r.stderr))
    return vvp


def run(out, vvp, tag, args, names):
    log = os.path.join(out, tag + ".log")
    try:
        r = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        ngrun.fail(BENCH, "vvp timed out on %s" % tag)
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        ngrun.fail(BENCH, "vvp failed on %s (see %s)" % (tag, log))
    vals = {}
    for n in names:
        m = re.search(r"(?m)^%s = (\d+)$" % n, r.stdout)
        if not m:
            ngrun.fail(BENCH, "no %s in %s" % (n, log))
        vals[n] = int(m.group(1))
    return vals


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl")
    os.makedirs(out, exist_ok=True)
    line = compile_tb(out, "rtl_tb", ["rtl/seq.sv", "rtl/macro_beh.sv", "benches/rtl_tb.sv"])
    reset = compile_tb(out, "rtl_reset_tb", ["rtl/seq.sv", "benches/rtl_reset_tb.sv"])
    runs = checked = failures = 0
    x_bits = early = unknowns = 0
    for duty in (45, 55):
        for seed in (1, 2, 3):
            v = run(out, line, "rtl_d%d_s%d" % (duty, seed),
                    ["+duty=%d" % duty, "+seed=%d" % seed, "+lines=4"], ["checked", "failures"])
            runs += 1
            checked += v["checked"]
            failures += v["failures"]
        v = run(out, reset, "reset_d%d" % duty, ["+duty=%d" % duty, "+seed=1"],
                ["reset_x_bits", "early_wwl", "reset_unknowns"])
        runs += 1
        x_bits += v["reset_x_bits"]
        early += v["early_wwl"]
        unknowns += v["reset_unknowns"]
    print("runs = %d" % runs)
    print("checked = %d" % checked)
    print("failures = %d" % failures)
    print("reset_x_bits = %d" % x_bits)
    print("early_wwl = %d" % early)
    print("reset_unknowns = %d" % unknowns)


if __name__ == "__main__":
    main()
