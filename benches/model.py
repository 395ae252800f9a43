#!/usr/bin/env python3
"""model bench (command): the Python read model's margin against the transistors' at one corner.

architecture.md, bench "model"; row model_margin (margin_error_mv <= 20 mV at every corner).
  1. The code, as benches/margin.py picks it (benches/trim_pick.py: the centre of the pass window
     at the test condition, this corner's process at 1.80 V and 25 C, one line of hold).
  2. The transistor read at the corner's supply and temperature at that code, one line of hold
     (152 cycles), WBL opposite: benches/margin.py's read on the column (the drawn column's
     extraction where the netlist holds it), both bits.
  3. The model's parameters measured at this corner's process, supply and temperature
     (model/params.py: one point; three small decks), and its margins at the same code and hold
     (model/read_model.py).
Prints margin_error_mv = |model margin - transistor margin|, each the smaller side of its
margin0 and margin1, with model_margin_mv, transistor_margin_mv, both margin0_mv and
margin1_mv, both sides' RBL, VREF and SN, code, ber (the model's bit-error probability of one
read) and the measured scalar parameters. Exits 1 when a simulation fails or a figure is missing.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import margin  # noqa: E402
import ngrun  # noqa: E402
import params  # noqa: E402
import read_model  # noqa: E402
import trim_pick  # noqa: E402

SCALARS = ("dvw_v", "lift1_v", "lift0_v", "rbl_step0_v", "rbl_step1_v", "vref_kick0_v", "vref_kick1_v",
           "t_read0_s", "t_read1_s")


def fail(msg):
    ngrun.fail("model", msg)


def main():
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    # 1. the code, at the test condition
    code, lo, hi, _, _ = trim_pick.pick(margin.read, margin.same_die, fail)
    # 2. the transistor read at the corner
    one = margin.read(1, code, tag="corner")
    zero = margin.read(0, code, tag="corner")
    margin.same_die(one, zero, "corner")
    t1, t0 = one["margin_mv"], zero["margin_mv"]
    # 3. the model at the same code and hold
    p = params.measure([(vdd, temp)], code, corner)
    try:
        m = read_model.ReadModel(p)
    except ValueError as e:
        fail("measured parameters refused: %s" % e)
    hold = margin.HOLD_CYCLES / params.FCLK
    m0, m1 = (1e3 * x for x in m.margin(code, vdd, temp, hold))
    model_mv, trans_mv = min(m0, m1), min(t0, t1)
    err = abs(model_mv - trans_mv)
    if not all(math.isfinite(x) for x in (m0, m1, t0, t1)):
        fail("a margin is not finite")
    pt = p["points"][0]
    print("code = %d" % code)
    print("window_lo = %d" % lo)
    print("window_hi = %d" % hi)
    print("hold_s = %.4g" % hold)
    print("transistor_margin0_mv = %.1f" % t0)
    print("transistor_margin1_mv = %.1f" % t1)
    print("transistor_margin_mv = %.1f" % trans_mv)
    print("model_margin0_mv = %.1f" % m0)
    print("model_margin1_mv = %.1f" % m1)
    print("model_margin_mv = %.1f" % model_mv)
    print("transistor_rbl_one_v = %.4f" % one["rbl_v"])
    print("model_rbl_one_v = %.4f" % m.rbl_one(vdd, temp, hold))
    print("transistor_rbl_zero_v = %.4f" % zero["rbl_v"])
    print("model_rbl_zero_v = %.4f" % m.rbl_zero(vdd, temp, hold))
    print("transistor_vref_one_v = %.4f" % one["vref_v"])
    print("transistor_vref_zero_v = %.4f" % zero["vref_v"])
    print("model_vref_one_v = %.4f" % m.vref_sae(1, code, vdd, temp))
    print("model_vref_zero_v = %.4f" % m.vref_sae(0, code, vdd, temp))
    print("model_vref_dc_v = %.4f" % m.vref(code, vdd, temp))
    print("transistor_sn_one_v = %.4f" % one["sn_v"])
    print("model_sn_one_v = %.4f" % m.sn(1, vdd, temp, hold))
    print("transistor_sn_zero_v = %.4f" % zero["sn_v"])
    print("model_sn_zero_v = %.4f" % m.sn(0, vdd, temp, hold))
    w0, w1 = (1e3 * x for x in m.margin(code, vdd, temp, hold, read_model.Z_WORST))
    print("model_weak_margin0_mv = %.1f" % w0)
    print("model_weak_margin1_mv = %.1f" % w1)
    print("ber = %.3g" % m.ber(code, vdd, temp, hold))
    print("offset_sigma_mv = %.2f" % (1e3 * m.offset_sigma_v))
    print("vref_err_mv = %.2f" % (1e3 * m.vref_err_v))
    for k in ("sigma_mw_v", "sigma_ms_v", "sigma_mr_v"):
        print("%s = %.5f" % (k, p[k]))
    for k in SCALARS:
        print("%s = %.6g" % (k, pt[k]))
    for k in ("write1_v", "write0_v", "turn1_v", "turn0_v"):
        print("%s = %.4f" % (k, pt[k][1]))
    print("csn_mid_ff = %.3f" % (1e15 * pt["csn_f"][len(pt["csn_f"]) // 2]))
    print("crbl_top_ff = %.2f" % (1e15 * pt["crbl_f"][-1]))
    print("crbl_bottom_ff = %.2f" % (1e15 * pt["crbl_f"][0]))
    print("tap_ratio = %.5f" % (pt["tap_v"][code] / vdd))
    print("follower_err_mv = %.3f" % (1e3 * (pt["vref_dc_v"][code] - pt["tap_v"][code])))
    print("margin_error_mv = %.2f" % err)


if __name__ == "__main__":
    main()
