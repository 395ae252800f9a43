#!/usr/bin/env python3
"""power bench (command): supply power of the macro's transistors at 200 MHz, random data.

architecture.md, bench "power"; design review R9. One transient of cells/levels/power.spice:
the sequencer (rtl/seq.sv) through d_cosim (seq_cosim10, all ten bits), whose bridges drive only
transistor inputs; all 80 columns with their whole periphery, all 80 wordline drivers with their
wire RC, every control line and bus through its transistor driver, the cells of the accessed rows
(half-local 0..5) as transistors and the others as loads, and the sense reference at code 16.
Each block group has its own supply (VDD_COL, VDD_WL, VDD_CTL, VDD_WD, VDD_CLK, VDD_REF; see
power.py).

Stimulus: CLK 200 MHz, 45 % high; RST_N as in benches/macro.sp (the first edge that samples it
high is the sequencer's edge 156); DIN[9:0] a new random pixel each cycle (numpy PCG64, seed
SEED), as PWLs changing half a period after each edge. The storage nodes of rows 0..5 are
preloaded with the previous line's pixels 0..47 (same generator; a one at VDD - 0.8 V as the
macro bench), so that the reads of the run carry random data too. 4 pre-roll cycles (edges
156..159) and 40 measured cycles (edge 160 to edge 200: pixels 0..39 of the line).

Each supply's current is averaged over the 40 measured cycles only (not the reset or the
pre-roll). Prints:
  col_mw      column periphery of the 80 columns (VDD_COL)
  wl_mw       80 wordline drivers and 8 WCS buffers (VDD_WL)
  ctl_mw      every control-line and bus buffer: ctl_lines_mw + wd_bus_mw + clk_en_mw
  ref_mw      ladder, follower and its 10 uA bias (VDD_REF)
  transistor_mw   col_mw + wl_mw + ctl_mw + ref_mw
  ctl_lines_mw    PRE_N, SAE, RCS buffers (VDD_CTL); wd_bus_mw  WD buffers (VDD_WD);
  clk_en_mw       REN and WEN buffers (VDD_CLK), which macro.py does not have
  dout_toggles, rd_toggles, wbl_toggles   transitions in the measured cycles (data moved)
  read_errors, reads_checked     DOUT bits after edges 160..199 against the preloaded pixels
                                 (40 pixels: all ten bits of all 4 words of both halves, so
                                 every one of the 80 columns; project row read_errors, R13)
  write_errors, writes_checked   storage nodes of the rows written in the run against DIN
                                 (36 pixels, again every column; project row write_errors)
  sequencer_mw    the routed sequencer at typical (flow/flow.py, power_step): the stock flow run
                  afresh in this bench's run folder (seq_flow/), the routed netlist in the rtl
                  bench's stimulus, a VCD of its 40 cycles from edge 160, read by OpenSTA with the
                  extracted parasitics (R9: typical Liberty)
  total_mw        transistor_mw + sequencer_mw (the specification's power row)
The sequencer is rtl/seq.sv of this tree, compiled by iverilog into the run folder (review R14).
Exits 1 when ngspice or the flow fails, a measure is missing, or no data moved (no DOUT, RD or
WBL toggles).
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import flow  # noqa: E402
import ngrun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FCLK = 200e6
TP = 1.0 / FCLK
CODE = 16                # static trim code, as benches/macro.sp
SEED = 20240601
ROWS = 6
FIRST = 156              # sequencer edge index of the first edge that samples RST_N high (t = 3 tp)
MEAS0, MEAS1 = 160, 200  # measured cycles: edge 160 (pixel 0) .. edge 200
SUPPLIES = (("col", "Vs_col", "VDD_COL"), ("wl", "Vs_wl", "VDD_WL"), ("ctl_lines", "Vs_ctl", "VDD_CTL"),
            ("wd_bus", "Vs_wd", "VDD_WD"), ("clk_en", "Vs_clk", "VDD_CLK"), ("ref", "Vs_ref", "VDD_REF"))


def fail(msg):
    print("power: " + msg)
    sys.exit(1)


def t_edge(k):
    """Time of the rising CLK edge (mid-swing) that the sequencer counts as edge k."""
    return (k - FIRST + 3) * TP


inline = ngrun.inline


def pwl(times_vals):
    pts = " ".join("%.6gn %s" % (t * 1e9, v) for t, v in times_vals)
    return pts


def stimulus(rng):
    """New pixels for edges FIRST..MEAS1 and the previous line's pixels 0..8*ROWS-1."""
    new = rng.integers(0, 1024, size=MEAS1 - FIRST + 1)
    old = rng.integers(0, 1024, size=8 * ROWS)
    return new, old


def cell_of(p):
    """Half, half-local row and word of pixel p of a line (architecture.md, Organisation)."""
    return ("e" if p % 8 < 4 else "o"), p // 8, p % 4


def deck(new, old):
    lines = ["poplar-line power bench: 80 columns, drivers and reference at 200 MHz, random data"]
    lines.append(open(os.environ["SIGNOFF_HEADER"]).read())
    lines.append(".include " + os.environ["SIGNOFF_NETLIST"])
    lines.append(".param tp=%g\n.param th={0.45*tp}\n.param code=%d\n.param sn_one={vdd-0.8}" % (TP, CODE))
    lines.append("* KLU: the netlist is large and has no .noise")
    lines.append(".option klu")
    lines.append("* XSPICE's step control at xtrtol=7, as the macro deck (note 41); `--at tight=1` drops it (note 95)")
    lines.append(".option xtrtol=7")
    # d_cosim loads ./seq, rtl/seq.sv compiled in the run folder (review R14)
    # the sequencer's clock-to-out at this corner (cells/levels/seq_delays.spice, by vdd and seq_temp)
    body = inline(".include $ROOT/flow/seq_timing.spice\n.include $ROOT/cells/levels/seq_delays.spice\n"
                  ".include $ROOT/cells/levels/seq_cosim.spice\n.include $ROOT/cells/levels/sense_ref.spice\n"
                  ".include $ROOT/cells/levels/power.spice")
    if 'sim_args=["./seq"]' not in body:
        fail("cells/levels/seq_cosim.spice does not load ./seq from the run folder")
    lines.append(body)
    lines += ["%s %s 0 {vdd}" % (src, node) for _, src, node in SUPPLIES]
    lines.append("Ib VDD_REF IBIAS 10u")
    lines.append("Vclk CLK 0 pulse(0 {vdd} {tp-15p} 30p 30p {th-30p} {tp})")
    lines.append("Vrst RST_N 0 pwl(0 0 {2.3*tp} 0 {2.3*tp+40p} {vdd})")
    for i in range(5):
        lines.append("Vt%d T%d 0 %s" % (i, i, "{vdd}" if (CODE >> i) & 1 else "0"))
    # DIN: pixel of edge k valid from half a period before to half a period after it
    for b in range(10):
        pts = [(0.0, "{vdd}" if (new[0] >> b) & 1 else "0")]
        for j in range(1, len(new)):
            t = t_edge(FIRST + j) - TP / 2
            v0 = "{vdd}" if (new[j - 1] >> b) & 1 else "0"
            v1 = "{vdd}" if (new[j] >> b) & 1 else "0"
            pts += [(t - 25e-12, v0), (t + 25e-12, v1)]
        text = "Vdin%d DIN%d 0 pwl(%s)" % (b, b, pwl(pts))
        lines += wrap_line(text)
    ports = (["CLK", "RST_N"] + ["DIN%d" % b for b in range(10)] + ["DOUT%d" % b for b in range(10)]
             + ["T0", "T1", "T2", "T3", "T4", "IBIAS", "VDD_COL", "VDD_WL", "VDD_CTL", "VDD_WD", "VDD_CLK", "VDD_REF", "0"])
    lines.append("Xp " + " ".join(ports) + " power")
    # defined start of every latch: sense output latches and data latches low, RD buses low;
    # storage nodes of rows 0..5 hold the previous line's pixels 0..47
    ics = []
    for h in "eo":
        for c in range(40):
            ics += ["v(xp.q%d_%s)=0" % (c, h), "v(xp.wbl%d_%s)=0" % (c, h)]
    ics += ["v(xp.rd%d)=0" % b for b in range(10)]
    for p in range(8 * ROWS):
        h, r, wd = cell_of(p)
        for b in range(10):
            ics.append("v(xp.xcol%d_%s.xc%d.sn)=%s" % (4 * b + wd, h, r, "{sn_one}" if (old[p] >> b) & 1 else "0"))
    for i in range(0, len(ics), 6):
        lines.append(".ic " + " ".join(ics[i:i + 6]))
    # control
    t0, t1 = t_edge(MEAS0), t_edge(MEAS1)
    tstop = t1 + 0.2 * TP
    save = ["v(clk)"] + ["i(%s)" % s for _, s, _ in SUPPLIES]
    save += ["v(dout%d)" % b for b in range(10)] + ["v(xp.rd%d)" % b for b in range(10)]
    save += ["v(xp.wbl%d_%s)" % (c, h) for h in "eo" for c in range(40)]
    written = written_cells()
    save += ["v(xp.xcol%d_%s.xc%d.sn)" % (4 * b + wd, h, r) for (p, h, r, wd) in written for b in range(10)]
    ctl = [".control", "set num_threads=1"]
    ctl += wrap_line("save " + " ".join(save))
    ctl.append("tran 100p %.6gn" % (tstop * 1e9))
    for name, src, _ in SUPPLIES:
        ctl.append("meas tran i_%s avg i(%s) from=%.6gn to=%.6gn" % (name, src, t0 * 1e9, t1 * 1e9))
        ctl.append('echo "i_%s_a = $&i_%s"' % (name, name))
    # final storage-node levels of the written cells
    for (p, h, r, wd) in written:
        for b in range(10):
            node = "xp.xcol%d_%s.xc%d.sn" % (4 * b + wd, h, r)
            ctl.append("meas tran sn_%d_%d find v(%s) at=%.6gn" % (p, b, node, t1 * 1e9))
            ctl.append('echo "sn_%d_%d_v = $&sn_%d_%d"' % (p, b, p, b))
    wave = ["v(clk)"] + ["v(dout%d)" % b for b in range(10)] + ["v(xp.rd%d)" % b for b in range(10)]
    wave += ["v(xp.wbl%d_%s)" % (c, h) for h in "eo" for c in range(40)]
    ctl += wrap_line("wrdata power_wave.txt " + " ".join(wave))
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", wave


def wrap_line(text, n=12):
    words = text.split()
    out = []
    for i in range(0, len(words), n):
        out.append((" ".join(words[i:i + n])) if i == 0 else "+ " + " ".join(words[i:i + n]))
    return out


def written_cells():
    """Cells written and closed within the run: (new pixel, half, row, word).
    Half E writes row r at edge 164 + 8r (WWL E4..E7), half O at 168 + 8r; the last write whose
    WWL falls before edge 200 is E row 4 (edges 196..199) and O row 3 (192..195)."""
    out = []
    for p in range(MEAS1 - MEAS0):
        h, r, wd = cell_of(p)
        start = (164 if h == "e" else 168) + 8 * r
        if start + 4 <= MEAS1:
            out.append((p, h, r, wd))
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    rng = np.random.Generator(np.random.PCG64(SEED))
    new, old = stimulus(rng)
    text, wave = deck(new, old)
    text = ngrun.seq_temp("power", text)  # the sequencer's clock-to-out at the header's temperature
    text = ngrun.tight("power", text, "power.py")  # `--at tight=1` (R28): without xtrtol
    # the routed sequencer's power first: the flow in this run folder, nothing reused
    try:
        seq = flow.power_step(os.path.join(os.path.abspath(run_dir), "seq_flow"))
    except flow.FlowError as e:
        fail("sequencer flow: %s" % e)
    if seq["gl_checked"] == 0 or seq["gl_failures"] > 0:
        fail("the routed sequencer failed its line test (%d of %d)" % (seq["gl_failures"], seq["gl_checked"]))
    ngrun.compile_seq("power")
    path = os.path.join(run_dir, "power.sp")
    with open(path, "w") as f:
        f.write(text)
    # ngspice writes its log as it runs, so that a run stopped by a time-out leaves one
    logpath = os.path.join(run_dir, "power.log")
    with open(logpath, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=run_dir, stdout=f, stderr=subprocess.STDOUT,
                           timeout=3 * 3600)
    if r.returncode != 0:
        fail("ngspice failed (see power.log)")
    vals = {}
    for line in open(logpath).read().splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    for name, _, _ in SUPPLIES:
        if "i_%s_a" % name not in vals or not np.isfinite(vals["i_%s_a" % name]):
            fail("measure i_%s missing (see power.log)" % name)
    # a source delivering power carries negative current in ngspice
    mw = {name: -vals["i_%s_a" % name] * vdd * 1e3 for name, _, _ in SUPPLIES}
    mw["ctl"] = mw["ctl_lines"] + mw["wd_bus"] + mw["clk_en"]
    # data moved: transitions in the measured window
    wpath = os.path.join(run_dir, "power_wave.txt")
    if not os.path.exists(wpath):
        fail("no power_wave.txt: the transient did not finish")
    d = np.loadtxt(wpath)
    if d.ndim != 2 or d.shape[1] != 2 * len(wave):
        fail("power_wave.txt has %s columns, not %d" % (d.shape, 2 * len(wave)))
    t = d[:, 0]
    col = {n: d[:, 2 * i + 1] for i, n in enumerate(wave)}
    t0, t1 = t_edge(MEAS0), t_edge(MEAS1)
    if t[-1] < t1:
        fail("the transient stopped at %.3g s, before the end of the measured cycles" % t[-1])
    win = (t >= t0) & (t <= t1)

    def toggles(v):
        s = v[win] > vdd / 2
        return int(np.count_nonzero(s[1:] != s[:-1]))

    dout_t = sum(toggles(col["v(dout%d)" % b]) for b in range(10))
    rd_t = sum(toggles(col["v(xp.rd%d)" % b]) for b in range(10))
    wbl_t = sum(toggles(col["v(xp.wbl%d_%s)" % (c, h)]) for h in "eo" for c in range(40))
    # reads: DOUT after edge 160 + p holds the previous line's pixel p
    read_err = 0
    for p in range(MEAS1 - MEAS0):
        ts = t_edge(MEAS0 + p) + TP / 2
        for b in range(10):
            got = np.interp(ts, t, col["v(dout%d)" % b]) > vdd / 2
            read_err += int(got != bool((old[p] >> b) & 1))
    # writes: storage nodes of the rows written in the run hold the new pixels
    write_err, written = 0, written_cells()
    for (p, h, r, wd) in written:
        for b in range(10):
            k = "sn_%d_%d_v" % (p, b)
            if k not in vals:
                fail("measure sn_%d_%d missing (see power.log)" % (p, b))
            write_err += int((vals[k] > vdd / 4) != bool((new[MEAS0 - FIRST + p] >> b) & 1))
    total = mw["col"] + mw["wl"] + mw["ctl"] + mw["ref"]
    print("col_mw = %.4f" % mw["col"])
    print("wl_mw = %.4f" % mw["wl"])
    print("ctl_mw = %.4f" % mw["ctl"])
    print("ref_mw = %.4f" % mw["ref"])
    print("transistor_mw = %.4f" % total)
    print("sequencer_mw = %.4f" % seq["sequencer_mw"])
    print("total_mw = %.4f" % (total + seq["sequencer_mw"]))
    print("ctl_lines_mw = %.4f" % mw["ctl_lines"])
    print("wd_bus_mw = %.4f" % mw["wd_bus"])
    print("clk_en_mw = %.4f" % mw["clk_en"])
    print("dout_toggles = %d" % dout_t)
    print("rd_toggles = %d" % rd_t)
    print("wbl_toggles = %d" % wbl_t)
    print("read_errors = %d" % read_err)
    print("reads_checked = %d" % (10 * (MEAS1 - MEAS0)))
    print("write_errors = %d" % write_err)
    print("writes_checked = %d" % (10 * len(written)))
    if min(dout_t, rd_t, wbl_t) == 0:
        fail("no data moved in the measured cycles (DOUT %d, RD %d, WBL %d toggles)" % (dout_t, rd_t, wbl_t))


if __name__ == "__main__":
    main()
