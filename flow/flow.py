#!/usr/bin/env python3
"""Sequencer flow: rtl/seq.sv through the stock ORFS flow on sky130hd, then timing and power.

Every step writes into a run folder RUN outside the source tree (ORFS's WORK_HOME):
  orfs(RUN)          flow/config.mk and flow/constraint.sdc to RUN/results/sky130hd/seq/base/6_final.odb
  timing(RUN)        setup and hold slack, slow and fast corners each in its own openroad session
                     on the routed layout, parasitics extracted at the corner's RC (flow/sta.tcl);
                     the cell area and check_antennas
  route_drc(RUN)     the detailed router's violations (its report and its log)
  clock_to_out(RUN)  each macro corner's worst clock-to-out into the SDC's loads (CORNER_LIB)
  power(RUN)         the sequencer's power at typical: the routed netlist in Icarus under the rtl
                     bench's stimulus, a VCD of the power bench's 40 cycles, read by OpenSTA
Each raises FlowError when a tool fails or a report it reads is missing or unparsed.

    python3 flow/flow.py RUN            every step; prints "name = number"
    python3 flow/flow.py RUN --write    also rewrites flow/seq_timing.spice from this run
    python3 flow/flow.py RUN --power    the power step alone (flow and VCD included)
"""
import json
import os
import re
import subprocess
import sys

SRC = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(SRC)
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib")
RCX = os.path.join(PDK, "sky130A/libs.tech/openlane/rules.openrcx.sky130A.%s.calibre")
VLOG = os.path.join(PDK, "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
TIMING_FILE = os.path.join(SRC, "seq_timing.spice")
TOL_PS = 10.0

# the flow's corners (as flow/config.mk): Liberty, RC rules
FLOW_CORNERS = {"slow": ("ss_n40C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}

# the macro's corners (signoff/poplar-line.limits.toml) on the nearest sky130_fd_sc_hd Liberty:
#   tt 1.80 V 25 C    tt_025C_1v80  the same
#   ss 1.62 V -20 C   ss_n40C_1v60  nearest supply and temperature (slower: colder, lower)
#   ff 1.98 V 85 C    ff_100C_1v95  nearest supply and temperature
#   fs 1.62 V -20 C   ss_n40C_1v60  no skewed Liberty: ss at fs's supply and temperature,
#                                   its slow NMOS, a slow PMOS too (an upper bound)
#   sf 1.62 V 85 C    ss_100C_1v60  ss at sf's supply and temperature, its slow PMOS (upper bound)
#   tt_85C 1.80 V 85 C  tt_100C_1v80  the stretch row retention_4us at tt (its own 85 C)
# RC as the corner's res/cap: high is the max rules, low the min, tt the nominal
CORNER_LIB = {"tt": ("tt_025C_1v80", "nom"), "ss": ("ss_n40C_1v60", "max"), "ff": ("ff_100C_1v95", "min"),
              "fs": ("ss_n40C_1v60", "max"), "sf": ("ss_100C_1v60", "min"),
              "tt_85C": ("tt_100C_1v80", "nom")}

# outputs grouped as the macro's bridges see them
GROUPS = (("wd", r"wd\["), ("pulse", r"(pre_n|ren|sae|wen)_[eo]$|rcs_[eo]\["), ("sel", r"[rw]sel_[eo]\["),
          ("wsw", r"wsw_[eo]\["), ("dout", r"dout\["))
# clock gates besides the eight WCS gates (rtl/seq.sv: the two row rings')
RING_GATES = 2
# WCS = WSW AND CLK: its rise from CLK's rise, its fall from CLK's fall
WCS_GROUPS = (("wcs_rise", r"wcs_[eo]\[\d\]_rise$"), ("wcs_fall", r"wcs_[eo]\[\d\]_fall$"))


class FlowError(Exception):
    pass


def results(run):
    return os.path.join(os.path.abspath(run), "results", "sky130hd", "seq", "base")


def _env():
    env = dict(os.environ)
    env.update(TMPDIR="/tmp", FLOW_SRC=SRC, NUM_CORES="2")
    return env


def orfs(run):
    """The stock flow to a routed layout in RUN (WORK_HOME); its log is RUN/orfs.log."""
    run = os.path.abspath(run)
    if run == ROOT or run.startswith(SRC + os.sep):
        raise FlowError("run folder %s is inside the source tree" % run)
    os.makedirs(run, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    log = os.path.join(run, "orfs.log")
    with open(log, "w") as f:
        r = subprocess.run(["make", "-f", os.path.join(flow_home, "Makefile"),
                            "DESIGN_CONFIG=" + os.path.join(SRC, "config.mk"), "WORK_HOME=" + run],
                           cwd=run, env=_env(), stdout=f, stderr=subprocess.STDOUT, timeout=3600)
    odb = os.path.join(results(run), "6_final.odb")
    if r.returncode != 0 or not os.path.exists(odb):
        raise FlowError("ORFS failed (exit %d; see %s)" % (r.returncode, log))
    return odb


def sta(run, mode, lib, rcx, tag, extra=None):
    """One openroad session of flow/sta.tcl on 6_final.odb; returns its output."""
    run = os.path.abspath(run)
    env = _env()
    env.update(SEQ_ODB=os.path.join(results(run), "6_final.odb"), SEQ_LIB=LIB % lib, SEQ_RCX=RCX % rcx,
               SEQ_SDC=os.path.join(SRC, "constraint.sdc"), SEQ_SPEF=os.path.join(run, tag + ".spef"),
               SEQ_MODE=mode)
    env.update(extra or {})
    for p in (env["SEQ_ODB"], env["SEQ_LIB"], env["SEQ_RCX"]):
        if not os.path.exists(p):
            raise FlowError("missing %s" % p)
    r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(SRC, "sta.tcl")],
                       cwd=run, env=env, capture_output=True, text=True, timeout=1200)
    out = r.stdout + r.stderr
    with open(os.path.join(run, tag + ".log"), "w") as f:
        f.write(out)
    if r.returncode != 0 or re.search(r"(?m)^\[ERROR|^Error", out):
        raise FlowError("openroad failed on %s (see %s.log)" % (tag, tag))
    return out


def number(text, name, tag):
    m = re.search(r"(?m)^%s = ([-+0-9.eE]+)$" % re.escape(name), text)
    if not m:
        raise FlowError("no %s in %s.log" % (name, tag))
    return float(m.group(1))


def timing(run):
    """Worst setup and hold slack over the slow and fast corners, each loaded alone, with the
    SDC's 5 % derates; the WSW flops' own setup slack; cell area; antenna violations."""
    fig = {}
    for corner, (lib, rcx) in FLOW_CORNERS.items():
        tag = "sta_" + corner
        out = sta(run, "timing", lib, rcx, tag)
        for name in ("setup_slack_ns", "hold_slack_ns", "wsw_setup_slack_ns", "area_um2", "unconstrained",
                     "wsw_flops", "wcs_gates", "ring_gates", "wd_wcs_setup_slack_ns", "wd_wcs_hold_slack_ns",
                     "gate_setup_slack_ns", "gate_hold_slack_ns"):
            fig["%s_%s" % (corner, name)] = number(out, name, tag)
        ant = [re.search(r"Found (\d+) %s violations" % k, out) for k in ("net", "pin")]
        if not all(ant):
            raise FlowError("check_antennas printed no count (see %s.log)" % tag)
        fig["%s_antenna" % corner] = int(ant[0].group(1)) + int(ant[1].group(1))
        if fig["%s_wsw_flops" % corner] != 8:
            raise FlowError("%d falling-edge WSW flops found, not 8 (see %s.log)" % (fig["%s_wsw_flops" % corner], tag))
        if fig["%s_wcs_gates" % corner] != 8:
            raise FlowError("%d WCS gates found, not 8 (see %s.log)" % (fig["%s_wcs_gates" % corner], tag))
        if fig["%s_ring_gates" % corner] != RING_GATES:
            raise FlowError("%d row-ring clock gates found, not %d (see %s.log)"
                            % (fig["%s_ring_gates" % corner], RING_GATES, tag))
    fig["setup_slack_ns"] = min(fig["%s_setup_slack_ns" % c] for c in FLOW_CORNERS)
    fig["hold_slack_ns"] = min(fig["%s_hold_slack_ns" % c] for c in FLOW_CORNERS)
    for name in ("wsw_setup_slack_ns", "wd_wcs_setup_slack_ns", "wd_wcs_hold_slack_ns", "gate_setup_slack_ns",
                 "gate_hold_slack_ns"):
        fig[name] = min(fig["%s_%s" % (c, name)] for c in FLOW_CORNERS)
    fig["unconstrained"] = max(fig["%s_unconstrained" % c] for c in FLOW_CORNERS)
    fig["antenna_violations"] = fig["slow_antenna"]
    fig["area_um2"] = fig["slow_area_um2"]
    return fig


def route_drc(run):
    """The detailed router's violations: its report's entries, and its log's last count."""
    run = os.path.abspath(run)
    rpt = os.path.join(run, "reports", "sky130hd", "seq", "base", "5_route_drc.rpt")
    log = os.path.join(run, "logs", "sky130hd", "seq", "base", "5_2_route.log")
    for p in (rpt, log):
        if not os.path.exists(p):
            raise FlowError("missing %s" % p)
    entries = len(re.findall(r"(?m)^\s*violation type", open(rpt).read()))
    counts = re.findall(r"Number of violations = (\d+)", open(log).read())
    if not counts:
        raise FlowError("no 'Number of violations' in %s" % log)
    if int(counts[-1]) != entries:
        raise FlowError("router log says %s violations, its report lists %d" % (counts[-1], entries))
    return entries


def wcs_edges(path, tag):
    """WCS's clock-to-out from the tcq session's JSON: each wcs clock's edge at its port, from the
    required time of WD's checks against it (no uncertainty or derate; the margin is the output
    delay): {port_rise|port_fall: {tcq_max, tcq_min}}."""
    if not os.path.exists(path):
        raise FlowError("missing %s" % path)
    docs = re.findall(r'(?ms)^\{"checks": \[.*?^\]\s*\}', open(path).read())
    per = {}
    for doc in docs:
        for c in json.loads(doc)["checks"]:
            if c.get("crpr", 0.0) != 0.0:
                raise FlowError("clock reconvergence in a WCS check (see %s.log)" % tag)
            edge = c["target_clock_edge"]
            t0 = 0.0 if edge == "rise" else 2.25
            sign = 1.0 if c["path_type"] == "max" else -1.0
            lat = (c["required_time"] + sign * c["margin"]) * 1e9 - t0
            lat -= 5.0 * round((lat - 2.5) / 5.0)   # the edge of the check's own cycle
            m = re.match(r"wcs_([eo])(\d)$", c["target_clock"])
            if not m:
                raise FlowError("unknown clock %s in %s" % (c["target_clock"], path))
            port = "wcs_%s[%s]_%s" % (m.group(1), m.group(2), edge)
            d = per.setdefault(port, {"tcq_max": -1e9, "tcq_min": 1e9})
            d["tcq_max"] = max(d["tcq_max"], lat)
            d["tcq_min"] = min(d["tcq_min"], lat)
    if len(per) != 16:
        raise FlowError("WCS edges found at %d of 16 (see %s)" % (len(per), path))
    return per


def clock_to_out(run):
    """Each macro corner's clock-to-out from the CLK port into the SDC's loads, no derate:
    {corner: {group: (max_ns, min_ns)}}, groups as GROUPS and WCS_GROUPS."""
    out = {}
    for corner, (lib, rcx) in CORNER_LIB.items():
        tag = "tcq_" + corner
        wjson = os.path.join(os.path.abspath(run), tag + "_wcs.json")
        text = sta(run, "tcq", lib, rcx, tag, {"SEQ_WCS_JSON": wjson})
        rows = re.findall(r"(?m)^(tcq_max|tcq_min) (\S+) = ([-+0-9.eE]+)$", text)
        per = {}
        for kind, port, val in rows:
            per.setdefault(port, {})[kind] = float(val)
        if len(per) < 100:
            raise FlowError("only %d outputs timed in %s.log" % (len(per), tag))
        per.update(wcs_edges(wjson, tag))
        g = {}
        for name, pat in GROUPS + WCS_GROUPS:
            ports = [p for p in per if re.match(pat, p)]
            if not ports or any(len(per[p]) != 2 for p in ports):
                raise FlowError("group %s unread in %s.log" % (name, tag))
            g[name] = (max(per[p]["tcq_max"] for p in ports), min(per[p]["tcq_min"] for p in ports))
        unknown = [p for p in per if not any(re.match(pat, p) for _, pat in GROUPS + WCS_GROUPS)]
        if unknown:
            raise FlowError("outputs in no group: %s" % " ".join(unknown))
        out[corner] = g
    return out


def timing_params(tcq):
    """The .param lines of flow/seq_timing.spice: each corner's worst over the macro's outputs
    (DOUT, a port of the macro, aside), and each group's."""
    p = {}
    for corner, g in tcq.items():
        p["seq_tcq_%s" % corner] = max(g[n][0] for n, _ in GROUPS if n != "dout")
        for n, _ in GROUPS + WCS_GROUPS:
            p["seq_tcq_%s_%s" % (n, corner)] = g[n][0]
            p["seq_tcq_min_%s_%s" % (n, corner)] = g[n][1]
    return p


def write_timing(tcq, path=TIMING_FILE):
    lines = ["* seq_timing: the routed sequencer's clock-to-out at each macro corner.",
             "* Generated by flow/flow.py from its run (python3 flow/flow.py RUN --write); edit that,",
             "* not this file. The flow bench (benches/flow.py) fails when its run differs by more",
             "* than %g ps." % TOL_PS,
             "* From the CLK port (the clock tree included) to each output into the SDC's loads",
             "* (flow/constraint.sdc), at the Liberty of flow.py's CORNER_LIB, no derate; WSW from the",
             "* falling edge. seq_tcq_CORNER: the worst over WD, the pulses, the selects and WSW;",
             "* _GROUP_ the worst of a group, _min_GROUP_ its earliest. WCS (WSW AND CLK, gated in the",
             "* sequencer): wcs_rise from CLK's rising edge, wcs_fall from its falling edge (2.25 ns at",
             "* the SDC's 45 % duty: add the bench's own falling edge)."]
    for k, v in sorted(timing_params(tcq).items()):
        lines.append(".param %s=%.4fn" % (k, v))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_timing(path=TIMING_FILE):
    if not os.path.exists(path):
        raise FlowError("missing %s" % path)
    vals = dict((k, float(v)) for k, v in re.findall(r"(?m)^\.param (\w+)=([-+0-9.eE]+)n$", open(path).read()))
    if not vals:
        raise FlowError("no .param lines in %s" % path)
    return vals


def timing_diff_ps(tcq, path=TIMING_FILE):
    """Largest difference, in ps, between this run's figures and the committed file's."""
    new, old = timing_params(tcq), read_timing(path)
    if set(new) != set(old):
        raise FlowError("%s names other figures than this run (%s)" % (path, " ".join(sorted(set(new) ^ set(old)))))
    return max(abs(new[k] - old[k]) * 1e3 for k in new)


def vcd(run):
    """The routed netlist (6_final.v) in Icarus inside the rtl bench (benches/rtl_tb.sv,
    rtl/macro_beh.sv): one full line checked, then the VCD of edges 160..200. Flops switch
    0.1 ns after their clock pin (UNIT_DELAY), gates in zero time, so the VCD holds no glitches."""
    run = os.path.abspath(run)
    net = os.path.join(results(run), "6_final.v")
    vvp = os.path.join(run, "gl.vvp")
    src = [os.path.join(VLOG, "primitives.v"), os.path.join(VLOG, "sky130_fd_sc_hd.v"), net,
           os.path.join(ROOT, "rtl", "macro_beh.sv"), os.path.join(ROOT, "benches", "rtl_tb.sv"),
           os.path.join(SRC, "vcd_window.sv")]
    for p in src:
        if not os.path.exists(p):
            raise FlowError("missing %s" % p)
    r = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "rtl_tb", "-s",
                        "vcd_window", "-o", vvp] + src, capture_output=True, text=True)
    if r.returncode != 0:
        raise FlowError("iverilog failed on the routed netlist:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp, "+duty=45", "+seed=1", "+lines=1"], cwd=run, capture_output=True,
                       text=True, timeout=600)
    with open(os.path.join(run, "gl_check.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    m = re.search(r"(?m)^failures = (\d+)$", r.stdout)
    c = re.search(r"(?m)^checked = (\d+)$", r.stdout)
    if r.returncode != 0 or not m or not c:
        raise FlowError("the routed netlist's line test printed no count (see gl_check.log)")
    path = os.path.join(run, "seq_power.vcd")
    r = subprocess.run(["vvp", "-n", vvp, "+duty=45", "+seed=1", "+lines=1", "+vcd=" + path], cwd=run,
                       capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or not os.path.exists(path):
        raise FlowError("no VCD from the routed netlist")
    return path, int(c.group(1)), int(m.group(1))


def power(run):
    """The sequencer's power at typical (mW) from the VCD and the routed parasitics at nominal
    RC; also the routed netlist's line test (checked, failures) and the annotated share."""
    path, checked, failures = vcd(run)
    out = sta(run, "power", "tt_025C_1v80", "nom", "power_tt",
              {"SEQ_VCD": path, "SEQ_SCOPE": "rtl_tb/dut/u_seq"})
    m = re.search(r"(?m)^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+100", out)
    if not m:
        raise FlowError("no Total line in report_power (see power_tt.log)")
    a = re.search(r"(?m)^\s*vcd\s+(\d+)", out)
    u = re.search(r"(?m)^\s*unannotated\s+(\d+)", out)
    if not a or not u:
        raise FlowError("no activity annotation counts (see power_tt.log)")
    return {"sequencer_mw": float(m.group(4)) * 1e3, "internal_mw": float(m.group(1)) * 1e3,
            "switching_mw": float(m.group(2)) * 1e3, "leakage_mw": float(m.group(3)) * 1e3,
            "vcd_pins": int(a.group(1)), "unannotated_pins": int(u.group(1)),
            "gl_checked": checked, "gl_failures": failures}


def power_step(run):
    """What the power bench calls: the flow and the power step in RUN, nothing reused."""
    orfs(run)
    return power(run)


def main():
    if len(sys.argv) < 2:
        print(__doc__)
        sys.exit(2)
    run = sys.argv[1]
    try:
        if "--power" in sys.argv:
            for k, v in power_step(run).items():
                print("%s = %s" % (k, v))
            return
        orfs(run)
        fig = timing(run)
        drc = route_drc(run)
        tcq = clock_to_out(run)
        pw = power(run)
        if "--write" in sys.argv:
            write_timing(tcq)
    except FlowError as e:
        print("flow: " + str(e))
        sys.exit(1)
    for k in ("setup_slack_ns", "hold_slack_ns", "wsw_setup_slack_ns", "wd_wcs_setup_slack_ns",
              "wd_wcs_hold_slack_ns", "gate_setup_slack_ns", "gate_hold_slack_ns", "unconstrained",
              "antenna_violations", "area_um2"):
        print("%s = %s" % (k, fig[k]))
    print("route_drc = %d" % drc)
    for k, v in sorted(timing_params(tcq).items()):
        print("%s = %.4f" % (k, v))
    for k, v in pw.items():
        print("%s = %s" % (k, v))


if __name__ == "__main__":
    main()
