#!/usr/bin/env python3
"""flow bench (command, no corners): the sequencer through the stock OpenROAD flow.

Runs flow/flow.py in its own run folder ($SIGNOFF_DIR/orfs, else build/flow/orfs): rtl/seq.sv to
a routed layout on sky130hd (flow/config.mk, flow/constraint.sdc), then on 6_final.odb, one
openroad session a corner with the corner's extracted parasitics:
  setup_slack_ns, hold_slack_ns   worst over the slow and fast corners, 5 % derates (rows
                                  sequencer_setup, sequencer_hold)
  wsw_setup_slack_ns              the falling-edge WSW flops' own setup (half a cycle)
  wd_wcs_setup_slack_ns, wd_wcs_hold_slack_ns
                                  WD against each WCS's falling edge (the data latch's window)
  gate_setup_slack_ns, gate_hold_slack_ns
                                  each clock gate's enable against CLK at the gate (WSW at the
                                  AND that makes WCS; the row rings' latched enables)
  drc_violations                  route_drc (the detailed router's) + antenna_violations
                                  (check_antennas) (row sequencer_routing)
  area_um2                        cell area, fill and taps aside
  tcq_CORNER_ns                   each macro corner's worst clock-to-out (flow/flow.py, CORNER_LIB);
                                  tcq_GROUP_CORNER_ns and tcq_min_GROUP_CORNER_ns per group, WCS's
                                  rise and fall among them
  tcq_diff_ps                     largest difference against flow/seq_timing.spice
  sequencer_mw                    power at typical, the routed netlist's VCD (flow.power)
  gl_failures                     the routed netlist's line test in the rtl bench
Exits 1 when a step fails or a report is missing or unparsed, when an endpoint is unconstrained,
when the routed netlist fails its line test, or when flow/seq_timing.spice differs from this
run by more than 10 ps (regenerate it with: python3 flow/flow.py RUN --write).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))
import ngrun  # noqa: E402  (cpu.txt at exit)
import flow  # noqa: E402

BENCH = "flow"


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(ngrun.ROOT, "build", "flow")
    run = os.path.join(os.path.abspath(out), "orfs")
    try:
        flow.orfs(run)
        fig = flow.timing(run)
        drc = flow.route_drc(run)
        tcq = flow.clock_to_out(run)
        diff = flow.timing_diff_ps(tcq)
        pw = flow.power(run)
    except flow.FlowError as e:
        ngrun.fail(BENCH, str(e))
    print("setup_slack_ns = %.4f" % fig["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % fig["hold_slack_ns"])
    for c in flow.FLOW_CORNERS:
        print("setup_slack_%s_ns = %.4f" % (c, fig["%s_setup_slack_ns" % c]))
        print("hold_slack_%s_ns = %.4f" % (c, fig["%s_hold_slack_ns" % c]))
    for k in ("wsw_setup_slack_ns", "wd_wcs_setup_slack_ns", "wd_wcs_hold_slack_ns", "gate_setup_slack_ns",
              "gate_hold_slack_ns"):
        print("%s = %.4f" % (k, fig[k]))
    print("route_drc = %d" % drc)
    print("antenna_violations = %d" % fig["antenna_violations"])
    print("drc_violations = %d" % (drc + fig["antenna_violations"]))
    print("area_um2 = %.1f" % fig["area_um2"])
    print("unconstrained = %d" % fig["unconstrained"])
    params = flow.timing_params(tcq)
    for c in flow.CORNER_LIB:
        print("tcq_%s_ns = %.4f" % (c, params["seq_tcq_%s" % c]))
        for g, _ in flow.GROUPS + flow.WCS_GROUPS:
            print("tcq_%s_%s_ns = %.4f" % (g, c, params["seq_tcq_%s_%s" % (g, c)]))
            print("tcq_min_%s_%s_ns = %.4f" % (g, c, params["seq_tcq_min_%s_%s" % (g, c)]))
    print("tcq_diff_ps = %.1f" % diff)
    print("sequencer_mw = %.4f" % pw["sequencer_mw"])
    print("gl_checked = %d" % pw["gl_checked"])
    print("gl_failures = %d" % pw["gl_failures"])
    if fig["unconstrained"] > 0:
        ngrun.fail(BENCH, "%d unconstrained endpoints (see sta_slow.log)" % fig["unconstrained"])
    if pw["gl_checked"] == 0 or pw["gl_failures"] > 0:
        ngrun.fail(BENCH, "the routed netlist failed its line test (%d of %d; see gl_check.log)"
                   % (pw["gl_failures"], pw["gl_checked"]))
    if diff > flow.TOL_PS:
        ngrun.fail(BENCH, "flow/seq_timing.spice differs from this run by %.1f ps (more than %g): "
                   "python3 flow/flow.py RUN --write regenerates it" % (diff, flow.TOL_PS))


if __name__ == "__main__":
    main()
