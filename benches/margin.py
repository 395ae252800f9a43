#!/usr/bin/env python3
"""margin bench (command): read margin either side of VREF after one line of hold, after trim.

architecture.md, bench "margin", with review findings R4, R5, R8, R10, R11 and R12:
  1. The code (benches/trim_model_pick.py, review R15, R23, R26): the production trim procedure
     (model/trim.py) on the read model measured at this corner's process (model/params.py GRID,
     written to model_params.json): the worst-of-1,600 cell's window over the supply and
     temperature range at one line and at 4 us of hold, less 3 offset sigmas and the VREF error,
     and the ladder code nearest its centre; its report's figures are printed as trim_*. Beside it
     the die's own reads of a one and a zero at the test condition (1.80 V, 25 C, one line of
     hold, WBL opposite, no load columns, note 43) against the model's (test_one_err_mv,
     test_zero_err_mv).
  2. At the corner's own supply and temperature, at that code, the same two reads of
     benches/retention.sp through the follower, with the other 79 columns' read paths on VREF,
     SAE and PRE_N as one load copy a half (review R24), every line driven through the IP's own
     drivers with the macro's wire (review R25), and the output latch starting opposite the
     expected bit: margin1 = VREF - RBL(one) and margin0 = RBL(zero) - VREF at SAE's start,
     negative when the latch decides wrong; hold1 / hold0 = the least distance on the bit's side
     of VREF while SAE is high.
Prints margin_mv (the smaller side), margin0_mv, margin1_mv, hold0_mv, hold1_mv, code,
window_lo, window_hi, vref_err_mv (VREF at SAE's start against the read's own operating point
at the code), sn_v,
decisions_ok, the edges at the column's ports (rwl_rise_ps, sae_rise_ps, sae_after_rwl_ps,
pre_after_rwl_ps, wwl_fall_ps: each read's with suffix _one or _zero, and unsuffixed the worse of
the two: the slower edge, the shorter SAE delay after RWL, the later precharge release), and per
read the charge drawn from VREF and SAE while SAE is high by
the half's 40 StrongARMs and by this column's alone (q_vref_fc, q_vref1_fc, q_sae_fc, q_sae1_fc,
suffix _one or _zero) with their ratios.
Runs ngspice itself on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR; exits 1 when a
simulation fails or a measure is missing.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import json  # noqa: E402
import ngrun  # noqa: E402
import params  # noqa: E402
import read_model  # noqa: E402
import trim_model_pick  # noqa: E402
import trim_pick  # noqa: E402

ROOT = ngrun.ROOT
HOLD_CYCLES = 152          # one line of hold: a cell written at c4 is read at c-4 of the next line
# the blocks around the column: the sense reference and the drivers (cells/levels/drives.spice);
# schematics where the netlist does not list them (ngrun.fixtures); the load copies are kit
# device lines
FIXTURES = ("ref_ladder", "ref_ota", "ctl_buf", "wl_driver", "gc3t", "rbl_precharge", "strongarm")
# the edges at the column's ports, and which of two reads' is the worse (max or min)
EDGES = (("rwl_rise_ps", max), ("sae_rise_ps", max), ("sae_after_rwl_ps", min),
         ("pre_after_rwl_ps", max), ("wwl_fall_ps", max))
READ_KEYS = ("rbl_v", "vref_v", "sn_v", "margin_mv", "hold_mv", "one_ok", "q_vref_fc",
             "q_vref1_fc", "q_sae_fc", "q_sae1_fc") + tuple(k for k, _ in EDGES)


def fail(msg):
    ngrun.fail("margin", msg)


def deck_body(bit, code):
    """benches/retention.sp at one line of hold, the code and the bit: (title, body inlined)."""
    with open(os.path.join(ROOT, "benches", "retention.sp")) as f:
        title, body = f.read().split("\n", 1)
    for name, val in (("thold", "{%d*tp}" % HOLD_CYCLES), ("code", "%d" % code), ("bit", "%d" % bit)):
        body, n = re.subn(r"^\.param %s=.*$" % name, ".param %s=%s" % (name, val), body, flags=re.M)
        if n != 1:
            fail("benches/retention.sp: no single .param %s line" % name)
    return title, ngrun.inline(body)


def dc_lines(vdd, code, table):
    """Control lines before the transient: operating points of the read's own circuit, so that a
    mismatch sample's VREF comes from the same draw as its reads. VREF at the read's code
    (vref_op_v) and at the middle code (vref_mid_v); with TABLE at all 32 codes (vref_dcN); then
    the code's bits back."""
    bits = lambda c: ["alter Vt%d dc = %g" % (i, vdd * ((c >> i) & 1)) for i in range(5)]
    out = ["op", 'echo "vref_op_v = $&v(VREF)"']
    for c in (range(32) if table else [trim_pick.MID]):
        out += bits(c) + ["op", 'echo "vref_dc%d = $&v(VREF)"' % c]
    return "\n".join(out + bits(code))


# the other columns' read paths (the load copies) and the other half's lines, which drive only
# its load copy
LOAD_LINES = ("Xle", "Xlo", "Xsaeo", "Xpreo", "Xrwlo", "Erwlco")


def without_loads(body, deck, stop):
    """BODY of DECK with the load columns' lines left out; stop(msg) when one is not there once."""
    for name in LOAD_LINES:
        body, n = re.subn(r"^%s .*\n" % name, "", body, flags=re.M)
        if n != 1:
            stop("%s: no single %s line to leave out" % (deck, name))
    return body


def read(bit, code, vdd=None, temp=None, tag="", table=False, light=False):
    """One read of benches/retention.sp. Returns its figures, with "vref_mid_v" and, with TABLE,
    "vref_dc" (VREF of the same circuit for all 32 codes, operating points before the
    transient). LIGHT leaves out the 79 load columns: for the code pick, which reads RBL at
    SAE's start, before the loads act (trim_pick)."""
    title, body = deck_body(bit, code)
    v_dd = vdd if vdd is not None else float(os.environ["SIGNOFF_VDD"])
    body, n = re.subn(r"^set num_threads=1$", "set num_threads=1\n" + dc_lines(v_dd, code, table),
                      body, count=1, flags=re.M)
    if n != 1:
        fail("benches/retention.sp: no 'set num_threads=1' line in its control section")
    if light:
        body = without_loads(body, "benches/retention.sp", fail)
    deck = title + "\n" + ngrun.header(vdd, temp) + ngrun.fixtures(FIXTURES) + body + "\n"
    deck = ngrun.tight("margin", deck, "retention.sp")  # `make tight` (R28): under SIGNOFF_TIGHT=1
    v = ngrun.run("margin", deck, "read%d_%s" % (bit, tag))
    for k in READ_KEYS + ("vref_op_v", "vref_dc%d" % trim_pick.MID):
        if k not in v:
            fail("read of a %d (%s): no %s printed" % (bit, tag, k))
    v["vref_mid_v"] = v["vref_dc%d" % trim_pick.MID]
    if table:
        if any("vref_dc%d" % c not in v for c in range(32)):
            fail("read of a %d (%s): VREF missing for a code" % (bit, tag))
        v["vref_dc"] = [v["vref_dc%d" % c] for c in range(32)]
    return v


def same_die(a, b, what, key="vref_op_v"):
    """Two reads of one sample must draw the same devices: their circuits' VREF at one code agree
    (a draw moves it by millivolts; the operating point's tolerance is microvolts)."""
    if abs(a[key] - b[key]) > 1e-5:
        fail("%s: the two reads drew different devices (VREF at the code %.6f against %.6f V)"
             % (what, a[key], b[key]))


def charges(v, suffix):
    """The charge lines of one read."""
    out = []
    for k in ("vref", "sae"):
        q, q1 = v["q_%s_fc" % k], v["q_%s1_fc" % k]
        out.append("q_%s_%s_fc = %.2f" % (k, suffix, q))
        out.append("q_%s1_%s_fc = %.3f" % (k, suffix, q1))
        out.append("q_%s_ratio_%s = %.2f" % (k, suffix, q / q1 if q1 else float("nan")))
    return out


def main():
    # 1. the code: the production procedure (model/trim.py) on the read model measured at this
    #    corner's process (model/params.py GRID), the die's reads at the test condition beside it
    p = params.measure(list(params.GRID), trim_pick.MID, os.environ.get("SIGNOFF_CORNER", ""))
    with open(os.path.join(ngrun.run_dir(), "model_params.json"), "w") as f:
        json.dump(p, f)
    try:
        model = read_model.ReadModel(p)
    except ValueError as e:
        fail("read model refused its measured parameters: %s" % e)
    code, lo, hi, test_one, _ = trim_model_pick.pick(read, same_die, fail, model)
    # 2. the reads at the corner, at that code
    one = read(1, code, tag="corner")
    zero = read(0, code, tag="corner")
    same_die(one, zero, "corner")
    if (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])) == (trim_pick.TEST_VDD,
                                                                                 trim_pick.TEST_TEMP):
        # the corner is the test condition: the pick's reads (no loads) and these drew alike
        same_die(test_one, one, "test condition and corner", key="vref_mid_v")
    vref_c = one["vref_op_v"]
    m1, m0 = one["margin_mv"], zero["margin_mv"]
    ok = int(one["one_ok"] > 0.5 and zero["one_ok"] > 0.5)
    print("code = %d" % code)
    print("window_lo = %d" % lo)
    print("window_hi = %d" % hi)
    print("margin1_mv = %.1f" % m1)
    print("margin0_mv = %.1f" % m0)
    print("margin_mv = %.1f" % min(m0, m1))
    print("hold1_mv = %.1f" % one["hold_mv"])
    print("hold0_mv = %.1f" % zero["hold_mv"])
    print("vref_err_mv = %.2f" % (1e3 * max(abs(one["vref_v"] - vref_c), abs(zero["vref_v"] - vref_c))))
    print("sn_v = %.3f" % one["sn_v"])
    print("rbl_one_v = %.3f" % one["rbl_v"])
    print("rbl_zero_v = %.3f" % zero["rbl_v"])
    for k, worse in EDGES:
        name = k[:-3]
        print("%s_one_ps = %.1f" % (name, one[k]))
        print("%s_zero_ps = %.1f" % (name, zero[k]))
        print("%s = %.1f" % (k, worse(one[k], zero[k])))
    print("\n".join(charges(one, "one") + charges(zero, "zero")))
    print("decisions_ok = %d" % ok)


if __name__ == "__main__":
    main()
