#!/usr/bin/env python3
"""neighbour bench (command): the middle of three drawn columns read between opposite bits.

architecture.md, "Column layout" (column_x3), review R19 and the second review, case 2: the
margin bench's read on the extraction of column_x3, whose RBLs couple to their neighbours'.
  1. The code: the margin bench's own procedure (benches/trim_pick.py with benches/margin.py's
     reads of one drawn column at the test condition), so this bench reads at the code the
     margin bench picks.
  2. At the corner, two write runs of benches/neighbour.sp (all three columns written with a one,
     then with a zero, through the data latch) give cell 0's written levels: with WBL still at
     the bit, and after WBL went opposite. They leave out the load columns (a write uses
     neither VREF nor SAE).
  3. Two reads of benches/neighbour.sp at that code after one line of hold (152 cycles), the
     three cells 0 preloaded with those levels: a zero in the middle between two ones, and a one
     in the middle between two zeros; WBL opposite the middle's bit, the output latches opposite
     their expected bits (R12), 37 + 40 more read paths on VREF as load copies (R10, R24),
     every line through the IP's own drivers (R25).
Prints margin_mv (the middle column's smaller side over both patterns; negative on a wrong
decision), margin0_mv, margin1_mv, hold0_mv, hold1_mv, decisions_ok (the middle's two
decisions), sides_ok (the neighbours' four), code, window_lo, window_hi, the bitlines and VREF at
SAE, and the preloaded levels. Runs ngspice itself on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR; exits 1 when a simulation fails or a measure is missing.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margin  # noqa: E402
import ngrun  # noqa: E402
import trim_pick  # noqa: E402

ROOT = ngrun.ROOT
HOLD_CYCLES = margin.HOLD_CYCLES
WRITE_KEYS = ["sn%d_%s_v" % (k, s) for k in range(3) for s in ("same", "opp")] + ["wbl_same_v", "wbl_opp_v"]
READ_KEYS = ("rbl_v", "rbl0_v", "rbl2_v", "vref_v", "sn_v", "margin_mv", "hold_mv", "one_ok", "side_ok")


def fail(msg):
    ngrun.fail("neighbour", msg)


def probes(deck):
    """Cell 0's storage nodes as the netlist names them: flat in column_x3's extraction
    (xk1_xc0_sn); through `column` otherwise, which ngrun.run names for a drawn column."""
    if ngrun.drawn("column_x3"):
        return re.sub(r"(?i)\bxnb\.xk(\d)\.xc(\d+)\.sn\b", r"xnb.xk\1_xc\2_sn", deck)
    return deck


def deck(bit, code, wonly, preload=None):
    """benches/neighbour.sp at one line of hold, the code, the middle's bit and the run's kind;
    preload = cell 0's levels of columns 0, 1, 2 (a read run)."""
    with open(os.path.join(ROOT, "benches", "neighbour.sp")) as f:
        title, body = f.read().split("\n", 1)
    for name, val in (("thold", "{%d*tp}" % HOLD_CYCLES), ("code", "%d" % code), ("bit", "%d" % bit),
                      ("wonly", "%d" % wonly)):
        body, n = re.subn(r"^\.param %s=.*$" % name, ".param %s=%s" % (name, val), body, flags=re.M)
        if n != 1:
            fail("benches/neighbour.sp: no single .param %s line" % name)
    if wonly:
        # a write run: the load columns act only on VREF, SAE and PRE_N, which a write does not
        # use (their wordlines are copies, their gate loads on the ladders)
        body = margin.without_loads(body, "benches/neighbour.sp", fail)
    if preload is not None:
        # column_x3's cells 0, and the load columns' (the middle's level: they store its bit)
        ic = ".ic " + " ".join("v(xnb.xk%d.xc0.sn)=%.4f" % (k, v) for k, v in enumerate(preload))
        ic += " v(xle.c_sn)=%.4f v(xlo.c_sn)=%.4f" % (preload[1], preload[1])
        body, n = re.subn(r"^\*PRELOAD$", ic, body, flags=re.M)
        if n != 1:
            fail("benches/neighbour.sp: no single *PRELOAD line")
    return probes(title + "\n" + ngrun.header() + ngrun.fixtures(margin.FIXTURES) + ngrun.inline(body) + "\n")


def write(bit, code):
    v = ngrun.run("neighbour", deck(bit, code, 1), "write%d" % bit)
    for k in WRITE_KEYS:
        if k not in v:
            fail("write run of a %d: no %s printed" % (bit, k))
    return v


def read(bit, code, preload, tag):
    v = ngrun.run("neighbour", deck(bit, code, 0, preload), tag)
    for k in READ_KEYS:
        if k not in v:
            fail("read %s: no %s printed" % (tag, k))
    return v


def main():
    # 1. the code, as the margin bench picks it at the test condition
    code, lo, hi, _, _ = trim_pick.pick(margin.read, margin.same_die, fail)
    # 2. written levels at the corner
    w1 = write(1, code)
    w0 = write(0, code)
    # 3. the two patterns: the middle with WBL opposite, the neighbours with WBL equal
    pre0 = (w1["sn0_same_v"], w0["sn1_opp_v"], w1["sn2_same_v"])
    pre1 = (w0["sn0_same_v"], w1["sn1_opp_v"], w0["sn2_same_v"])
    zero = read(0, code, pre0, "read0_between_ones")
    one = read(1, code, pre1, "read1_between_zeros")
    m0, m1 = zero["margin_mv"], one["margin_mv"]
    print("code = %d" % code)
    print("window_lo = %d" % lo)
    print("window_hi = %d" % hi)
    print("margin0_mv = %.1f" % m0)
    print("margin1_mv = %.1f" % m1)
    print("margin_mv = %.1f" % min(m0, m1))
    print("hold0_mv = %.1f" % zero["hold_mv"])
    print("hold1_mv = %.1f" % one["hold_mv"])
    for name, v, p in (("zero", zero, pre0), ("one", one, pre1)):
        for k, key in ((0, "rbl0_v"), (1, "rbl_v"), (2, "rbl2_v")):
            print("rbl%d_%s_v = %.3f" % (k, name, v[key]))
        print("vref_%s_v = %.3f" % (name, v["vref_v"]))
        print("sn_%s_v = %.3f" % (name, v["sn_v"]))
        for k in range(3):
            print("pre%d_%s_v = %.3f" % (k, name, p[k]))
    print("extracted = %d" % int(ngrun.drawn("column_x3")))
    print("sides_ok = %d" % int(zero["side_ok"] > 0.5 and one["side_ok"] > 0.5))
    print("decisions_ok = %d" % int(zero["one_ok"] > 0.5 and one["one_ok"] > 0.5))


if __name__ == "__main__":
    main()
