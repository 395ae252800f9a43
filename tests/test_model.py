#!/usr/bin/env python3
"""Unit checks of model/read_model.py on hand-made parameter sets (no simulation).

  - a missing, garbled (not a number, not finite) or out-of-range parameter is refused with a
    ValueError that names it;
  - the equations give the closed-form values of a hand-made cell: a read stack of constant
    conductance G where SN is at least 0.5 V (RBL falls as exp(-G t / C)), none below, unread
    cells leaking a constant current (a zero's RBL falls linearly), a constant MW leakage on a
    constant SN capacitance (a linear droop), a linear ladder with a 1 mV follower error,
    constant kicks;
  - the bit-error probability of margins that do not move with the cell's mismatch is
    (Phi(-m0 / sigma) + Phi(-m1 / sigma)) / 2;
  - five points (four supply and temperature extremes and the centre) interpolate a quantity
    linear in VDD exactly.
Run: python3 tests/test_model.py (exit 1 on a failure).
"""
import copy
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import read_model  # noqa: E402

VDD = 1.8
G = 20e-6 / 1.0            # read stack conductance, S
I_LEAK = 1e-9              # one unread cell's leakage, A
I_DROOP = 1e-12            # MW's leakage out of a one, A
I_RISE = 0.5e-12           # MW's leakage into a zero, A
C_SN = 2e-15
C_RBL = 40e-15
T_READ = 5e-9
HOLD = 1e-6


def tap(code):
    """The hand-made ladder's tap ratio."""
    return 0.70 + 0.2838 * code / 31


def point(vdd=VDD, temp=25.0, kick0=0.010):
    rbl = [round(0.1 * i, 10) for i in range(int(vdd / 0.1 + 1e-9) + 1)]
    sn = [round(0.05 * i, 10) for i in range(int(vdd / 0.05 + 1e-9) + 1)]
    rwl = [0.0, 0.1, 0.2, vdd - 0.2, vdd - 0.1, vdd]
    wwl = [-0.2, 0.0, 0.2]
    # rows at RWL near 0: leakage only; near VDD: the conductance where SN is at least 0.5 V
    stack = [[[I_LEAK if v > 0 else 1e-30 for v in rbl] for _ in sn] if r < 0.5 else
             [[G * v if v > 0 and s >= 0.5 else 1e-30 for v in rbl] for s in sn] for r in rwl]
    return {
        "vdd": vdd, "temp": temp, "dvw_v": 0.066,
        "stack_rwl_v": rwl, "stack_sn_v": sn, "stack_rbl_v": rbl, "stack_a": stack,
        "mw_sn_v": sn, "mw_wwl_v": wwl,
        "mw_wbl0_a": [[I_DROOP for _ in sn] for _ in wwl],
        "mw_wbl1_a": [[-I_RISE for _ in sn] for _ in wwl],
        "csn_v": sn, "csn_f": [C_SN for _ in sn],
        "crbl_v": rbl, "crbl_f": [C_RBL for _ in rbl],
        "write1_v": [1.05, 1.0, 0.95], "write0_v": [0.0, 0.0, 0.0],
        "turn1_v": [1.05, 1.0, 0.95], "turn0_v": [-0.1, -0.1, -0.1],
        "lift1_v": 0.1, "lift0_v": 0.15,
        "lift1_tab_v": [0.1 * v / vdd for v in rbl], "lift0_tab_v": [0.15 for v in rbl],
        "rbl_step0_v": -0.002, "rbl_step1_v": -0.001,
        "vref_kick0_v": kick0, "vref_kick1_v": 0.005,
        "t_read0_s": T_READ, "t_read1_s": T_READ, "kick_code": 16,
        "vref_dc_v": [tap(c) * vdd + 0.001 for c in range(32)],
        "tap_v": [tap(c) * vdd for c in range(32)],
    }


def params(points=None):
    return {"corner": "tt", "sigma_mw_v": 0.0204, "sigma_ms_v": 0.00775, "sigma_mr_v": 0.0554,
            "offset_sigma_v": 0.005, "fclk_hz": 200e6, "points": points or [point()]}


def close(a, b, tol, what):
    if not abs(a - b) <= tol:
        raise AssertionError("%s: %.9g, expected %.9g (tolerance %g)" % (what, a, b, tol))


def refused(p, name):
    try:
        read_model.ReadModel(p)
    except ValueError as e:
        if name not in str(e):
            raise AssertionError("refused, but the message does not name %s: %s" % (name, e))
        return
    raise AssertionError("accepted a bad %s" % name)


def test_refusals():
    for key in ("offset_sigma_v", "sigma_mr_v", "corner", "points"):
        p = params()
        del p[key]
        refused(p, key)
    for key in ("lift1_v", "stack_a", "vref_dc_v", "t_read1_s"):
        p = params()
        del p["points"][0][key]
        refused(p, key)
    for bad in ("abc", float("nan"), float("inf"), None, True):
        p = params()
        p["offset_sigma_v"] = bad
        refused(p, "offset_sigma_v")
        p = params()
        p["points"][0]["rbl_step0_v"] = bad
        refused(p, "rbl_step0_v")
    p = params()
    p["offset_sigma_v"] = -0.005
    refused(p, "offset_sigma_v")
    p = params()
    p["points"][0]["crbl_f"][3] = 1.0          # a farad on RBL
    refused(p, "crbl_f")
    p = params()
    p["points"][0]["vref_dc_v"] = p["points"][0]["vref_dc_v"][:31]
    refused(p, "vref_dc_v")
    p = params()
    p["points"][0]["stack_a"][0][0][0] = float("nan")
    refused(p, "stack_a")
    p = params()
    p["points"][0]["stack_a"] = "garbled"
    refused(p, "stack_a")


def test_equations():
    m = read_model.ReadModel(params())
    close(m.vref(16, VDD, 25.0), tap(16) * VDD + 0.001, 1e-9, "vref(16)")
    close(m.vref_sae(0, 16, VDD, 25.0), tap(16) * VDD + 0.011, 1e-9, "vref_sae zero")
    close(m.vref_err_v, 0.010, 1e-12, "vref_err_v")
    close(m.offset_sigma_v, 0.005, 1e-12, "offset_sigma_v")
    # a one: RBL from VDD + step1, C dV/dt = -(G V + 19 I_leak)
    a = 19 * I_LEAK
    v0 = VDD - 0.001
    tau = C_RBL / G
    one = -a / G + (v0 + a / G) * math.exp(-T_READ / tau)
    close(m.rbl_one(VDD, 25.0, HOLD), one, 2e-4, "rbl_one")
    # a zero: its SN stays below 0.5 V, so only the unread cells' leakage moves RBL
    zero = VDD - 0.002 - a * T_READ / C_RBL
    close(m.rbl_zero(VDD, 25.0, HOLD), zero, 2e-5, "rbl_zero")
    m0, m1 = m.margin(16, VDD, 25.0, HOLD)
    close(m1, tap(16) * VDD + 0.001 + 0.005 - one, 2e-4, "margin1")
    close(m0, zero - (tap(16) * VDD + 0.011), 2e-5, "margin0")
    # SN: a linear droop, then the lift at the model's RBL
    sn1 = 1.0 - I_DROOP * HOLD / C_SN + 0.1 + (0.0 - 0.1) * (VDD - one) / VDD
    close(m.sn(1, VDD, 25.0, HOLD, 0.0), sn1, 1e-3, "sn one")
    sn0 = -0.1 + I_RISE * HOLD / C_SN + 0.15
    close(m.sn(0, VDD, 25.0, HOLD, 0.0), sn0, 1e-3, "sn zero")
    # bit error: margins that do not move with z
    phi = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))
    for code in (29, 30, 31):
        m0, m1 = m.margin(code, VDD, 25.0, HOLD)
        want = 0.5 * (phi(-m0 / 0.005) + phi(-m1 / 0.005))
        close(m.ber(code, VDD, 25.0, HOLD), want, 1e-6 * want, "ber code %d" % code)
    close(m.margin(31, VDD, 25.0, HOLD)[0], zero - tap(31) * VDD - 0.011, 2e-5, "margin0 code 31")
    close(m.ber(31, VDD, 25.0, HOLD), 0.5 * phi(-(zero - tap(31) * VDD - 0.011) / 0.005), 1e-5, "ber code 31")


def test_five_points():
    pts = [point(v, t, kick0=0.01 * v) for (v, t) in
           ((1.62, -20.0), (1.62, 85.0), (1.98, -20.0), (1.98, 85.0), (1.80, 25.0))]
    m = read_model.ReadModel(params(pts))
    for v, t in ((1.70, 0.0), (1.9, 60.0), (1.8, 25.0)):
        k = m.vref_sae(0, 16, v, t) - m.vref(16, v, t)
        close(k, 0.01 * v, 1e-9, "kick at %.2f V, %.0f C" % (v, t))
        close(m.vref(16, v, t), tap(16) * v + 0.001, 1e-9, "vref at %.2f V" % v)
    bad = copy.deepcopy(pts)
    bad[4] = point(1.62, -20.0)
    refused(params(bad), "points")


def main():
    failed = 0
    for name, f in sorted(globals().items()):
        if name.startswith("test_") and callable(f):
            try:
                f()
                print("%s: pass" % name)
            except AssertionError as e:
                failed += 1
                print("%s: FAIL: %s" % (name, e))
    print("test_model: %d failed" % failed)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
