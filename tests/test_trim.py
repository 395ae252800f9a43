#!/usr/bin/env python3
"""Trim procedure (model/trim.py) on the stand-in models of tests/cases/trim_models.py.

Cases (each prints ok or MISS; a miss is listed and fails the run, as does a crash):
  known      flat window 6..20: centre 13.00, code 13, integer window 6..20
  top        unequal window nearer the top, 18.3..29.6: centre 23.95, code 24
  bottom     unequal window nearer the bottom, 1.4..9.7: centre 5.55, code 6
  moving     edges over the range, worst cell, guard 25 mV: the one's edge binds at 1.62 V, -20 C
             and the zero's at 85 C (by hand from the equations), not at the test condition
  empty      the one's edge above the zero's: TrimError, and the command line exits 1 with FAIL
  above      centre 32.5 above the ladder: code 31, a note with the ladder's move
  params     a parameter missing, or not a number: ValueError naming it (the stand-in and
             model/read_model.py's ReadModel); the command line exits 1
  garbled    a model that returns nan: TrimError
  patterns   march: WBL opposite 19/19 slots and 19 leaking ones reached; checkerboard: both
             neighbour columns opposite a zero
  edge_net   benches/trim_edge.py's shifted row 0 on tests/cases/column_row0.spice: a source in
             series with the gate of MW, MS and MR of row 0 only, each raising the threshold by
             its shift; without row 0's MR the bench stops
"""
import io
import json
import math
import os
import sys
import tempfile
from contextlib import redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import trim  # noqa: E402
import trim_models as tm  # noqa: E402

MISSES = []


def check(name, cond, what):
    print("%-9s %s  %s" % (name, "ok  " if cond else "MISS", what))
    if not cond:
        MISSES.append(name)


def near(a, b, tol=0.01):
    return abs(a - b) <= tol


def cli(params, model="tests/cases/trim_models.py:StandIn"):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "p.json")
        with open(path, "w") as f:
            json.dump(params, f)
        out = io.StringIO()
        with redirect_stdout(out):
            rc = trim.main([path, "--model", model])
    return rc, out.getvalue()


def flat_case(name, lo, hi, code):
    p = trim.pick_code(tm.StandIn(tm.CASES[name]))
    centre = (lo + hi) / 2
    check(name, near(p["lo_code"], lo) and near(p["hi_code"], hi) and near(p["centre"], centre)
          and p["code"] == code and p["window_codes"] == (math.ceil(lo - 1e-9), min(31, math.floor(hi + 1e-9))),
          "edges %.2f..%.2f (%s), centre %.2f, code %d; expected %.2f..%.2f, %.2f, %d"
          % (p["lo_code"], p["hi_code"], p["window_codes"], p["centre"], p["code"], lo, hi, centre, code))
    return p


def moving():
    m = tm.StandIn(tm.CASES["moving"])
    p = trim.pick_code(m)
    g = 3 * 0.005 + 0.010
    # by hand: the one's edge, worst cell, one line of hold, WBL opposite 19/19, at 1.62 V, -20 C
    h = trim.LINE_CYCLES * trim.TCLK * 1e6
    f1 = 0.30 + 1.0 * 0.18 + 0.0040 * 45 + 0.02 * trim.Z_WORST + 0.01 * h
    lo = (f1 + g / 1.62 - 0.70) / 0.22 * 31
    # the zero's edge at 85 C; in VDD fractions the guard weighs most at the lowest supply
    f0 = 0.995 - 0.0005 * 60 - 0.004 * trim.Z_WORST - 0.005 * h
    hi = (f0 - g / 1.62 - 0.70) / 0.22 * 31
    w = p["windows"][("line", "worst")]
    check("moving", near(w["lo_code"], lo) and near(w["hi_code"], hi)
          and (w["lo_at"]["vdd"], w["lo_at"]["temp"]) == (1.62, -20.0)
          and w["hi_at"]["temp"] == 85.0 and w["hi_at"]["vdd"] == 1.62,
          "one-line worst window %.2f..%.2f (one at %s; zero at %s); by hand %.2f..%.2f"
          % (w["lo_code"], w["hi_code"], trim.where(w["lo_at"]), trim.where(w["hi_at"]), lo, hi))
    t = p["test"][("line", "worst")]
    check("moving", t["lo_code"] < w["lo_code"] - 1,
          "test-condition edge %.2f lies below the range's %.2f" % (t["lo_code"], w["lo_code"]))
    # the picked code is the nearest to the centre of the holds it was picked on
    check("moving", p["code"] == min(31, max(0, math.floor(p["centre"] + 0.5))),
          "code %d at centre %.2f (on %s)" % (p["code"], p["centre"], ", ".join(p["on"])))


def empty():
    try:
        trim.pick_code(tm.StandIn(tm.CASES["empty"]))
        check("empty", False, "no TrimError")
    except trim.TrimError as e:
        check("empty", "empty" in str(e), "TrimError: %s" % e)
    rc, out = cli(tm.CASES["empty"])
    check("empty", rc == 1 and "FAIL" in out and "empty" in out, "command line exit %d" % rc)


def above():
    p = trim.pick_code(tm.StandIn(tm.CASES["above"]))
    shift = (tm.code_f(32.5) - (0.70 + 0.92) / 2)
    check("above", p["code"] == 31 and any("outside the ladder" in n and ("%+.3f" % shift) in n
                                           for n in p["notes"]),
          "code %d, notes %s" % (p["code"], p["notes"]))


def params():
    for key, val in (("one_f", None), ("zero_ft", "abc"), ("offset_sigma_v", float("nan"))):
        q = dict(tm.CASES["known"])
        if val is None:
            del q[key]
        else:
            q[key] = val
        try:
            tm.StandIn(q)
            check("params", False, "stand-in took %s = %r" % (key, val))
        except ValueError as e:
            check("params", key in str(e), "stand-in: ValueError: %s" % e)
        rc, out = cli(q)
        check("params", rc == 1 and key in out, "command line exit %d: %s" % (rc, out.strip()[-80:]))
    real = os.path.join(ROOT, "model", "read_model.py")
    if not os.path.exists(real):
        check("params", False, "model/read_model.py not here: ReadModel not tested")
        return
    rm = trim.load_class("model/read_model.py:ReadModel")
    top = {"corner": "tt", "sigma_mw_v": 0.02, "sigma_ms_v": 0.008, "sigma_mr_v": 0.055,
           "offset_sigma_v": 0.005, "fclk_hz": 2e8}
    for what, key, q in (("missing", "points", dict(top)),
                         ("garbled", "sigma_mw_v", dict(top, sigma_mw_v="abc", points=[{}]))):
        try:
            rm(q)
            check("params", False, "ReadModel took %s %s" % (what, key))
        except ValueError as e:
            check("params", key in str(e), "ReadModel, %s %s: ValueError: %s" % (what, key, e))
        rc, out = cli(q, "model/read_model.py:ReadModel")
        check("params", rc == 1 and key in out, "command line on ReadModel exit %d" % rc)


def garbled():
    m = tm.StandIn(tm.CASES["known"])
    m.rbl_zero = lambda vdd, temp, hold_s, sigma=0.0: float("nan")
    try:
        trim.pick_code(m)
        check("garbled", False, "no TrimError on nan")
    except trim.TrimError as e:
        check("garbled", "not a number" in str(e), "TrimError: %s" % e)


def patterns():
    s = trim.pattern_summary(trim.reads(trim.march_c()))
    check("patterns", s["opp1_max"] == trim.SLOTS and s["opp0_max"] == trim.SLOTS
          and s["leakers0_max"] == 19, "march: %s" % s)
    c = trim.pattern_summary(trim.reads(trim.checkerboard()))
    check("patterns", c["nbr_opp0_max"] == 2 and c["leakers0_max"] < 19, "checkerboard: %s" % c)


def edge_net():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim_edge
    with open(os.path.join(ROOT, "tests", "cases", "column_row0.spice")) as f:
        text = f.read()
    out = trim_edge.weak_netlist(text, 0.066, 0.025, 0.179)
    lines = out.splitlines()
    want = {"Vmw_shift WWL0 xwk_gw 0.06600", "X99 xc0_sn xwk_gw WBL VSS",
            "Vms_shift xc0_sn xwk_gs 0.02500", "X16 xc0_x xwk_gs VSS VSS",
            "Vmr_shift RWL0 xwk_gr 0.17900", "X97 RBL xwk_gr xc0_x VSS"}
    got = {w for w in want if any(l.startswith(w) for l in lines)}
    same = [l for l in text.splitlines() if l.startswith(("X17", "X98", "X100", "Cw74"))]
    check("edge_net", got == want and all(l in lines for l in same) and len(lines) == len(text.splitlines()) + 3,
          "row 0 shifted, row 1 untouched (%d of %d expected lines)" % (len(got), len(want)))
    broken = "\n".join(l for l in text.splitlines() if not l.startswith("X97"))
    out = io.StringIO()
    try:
        with redirect_stdout(out):
            trim_edge.weak_netlist(broken, 0.066, 0.025, 0.179)
        check("edge_net", False, "no stop without row 0's MR")
    except SystemExit as e:
        check("edge_net", e.code == 1 and "not all found" in out.getvalue(), "stops: %s" % out.getvalue().strip())


def main():
    flat_case("known", 6.0, 20.0, 13)
    flat_case("top", 18.3, 29.6, 24)
    flat_case("bottom", 1.4, 9.7, 6)
    moving()
    empty()
    above()
    params()
    garbled()
    patterns()
    edge_net()
    if MISSES:
        print("test_trim: %d listed misses: %s" % (len(MISSES), ", ".join(MISSES)))
        return 1
    print("test_trim: all cases ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
