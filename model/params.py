#!/usr/bin/env python3
"""Read model parameters: the block simulations that measure them at one process corner.

Each point (supply, temperature) runs these decks, one ngspice each (benches/ngrun.py), on
$SIGNOFF_HEADER (the corner's process; supply and temperature replaced) and $SIGNOFF_NETLIST:
  model/cell.sp     gc3t alone (its schematic, SN as a port): the read stack's and the write
                    device's current tables
  model/cell_write.sp  gc3t cells: SN's capacitance, the write level, the coupling of WBL's turn
                    and of RWL's rise onto SN, at MW gate shifts 0 and +-dvw
  model/rbl_cap.sp  the column (the drawn one's extraction where the netlist holds it): RBL's
                    capacitance against its voltage, from a constant-current discharge
  model/edges.sp    the column in the margin bench's read surroundings (reference and follower,
                    the 79 other read paths as load copies, the drives), no write and no hold,
                    every storage node at 0 V and the load cells holding the bit: RBL's step from
                    the read's own edges and VREF's step from the other half's sense at SAE's
                    start, the time from RWL's rise to SAE's start
  model/vref.sp     the sense reference alone: VREF and its tap at all 32 codes (operating points;
                    the read's other loads on VREF are MOS gates, which draw no DC current)
  model/col_write.sp  the column with its wordlines through wl_driver: SN of a one and a zero
                    after the write, after WBL's turn, and against RBL once RWL has risen (the
                    extraction's coupling onto SN; cell_write.sp gives their change with MW's shift)
The mismatch sigmas (kit formula, cells/gc3t.spice's sizes; benches/weak_cell.py) and the sense
offset sigma (kit formula on cells/strongarm.spice's pairs) need no simulation.
Nothing is cached: every call simulates.
"""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngrun  # noqa: E402
import weak_cell  # noqa: E402  (sigma_vt_mv, devices, Z_WORST)

# the trim procedure's grid: the four supply and temperature extremes and the test condition
GRID = ((1.62, -20.0), (1.62, 85.0), (1.98, -20.0), (1.98, 85.0), (1.80, 25.0))
HOLD_CYCLES = 152
FCLK = 200e6
RWL_LOW = (0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35)   # unread cell, MR's gate shift downward
RWL_HIGH_DROP = (0.40, 0.30, 0.20, 0.10, 0.05, 0.0)      # read cell, MR's gate shift upward
DVW_Z = weak_cell.Z_WORST                               # the write deck's MW shift, in sigmas
# StrongARM offset: input pair M1/M2 at weight 1, latch NMOS M3/M4 at weight 0.21 (doc/blocks.md,
# "Offset": an injected gate offset at tt; not simulated here), latch PMOS < 0.01 (left out)
LATCH_WEIGHT = 0.21


def fail(msg):
    ngrun.fail("model", msg)


def _grid(lo, hi, step):
    n = int(math.floor((hi - lo) / step + 1e-9)) + 1
    return [lo + i * step for i in range(n)]


def _read_col(path, ncol=1):
    """Last NCOL columns of a wrdata file (one header line of vector names)."""
    rows = []
    with open(path) as f:
        lines = f.read().split("\n")
    for line in lines[1:]:
        parts = line.split()
        if not parts:
            continue
        rows.append([float(x) for x in parts[-ncol:]])
    if not rows:
        fail("%s: no data" % path)
    return rows


def _table(path, n_inner, n_outer, what):
    vals = [r[0] for r in _read_col(path)]
    if len(vals) != n_inner * n_outer:
        fail("%s: %d values, expected %d x %d (%s)" % (path, len(vals), n_inner, n_outer, what))
    return [vals[i * n_inner:(i + 1) * n_inner] for i in range(n_outer)]


def _subckt_with_sn():
    """cells/gc3t.spice as gc3t_sn: the same device lines, SN added as the last port."""
    with open(os.path.join(ROOT, "cells", "gc3t.spice")) as f:
        text = f.read()
    text, n = re.subn(r"(?m)^\.subckt gc3t (WWL WBL RWL RBL VSS)\s*$", r".subckt gc3t_sn \1 SN", text)
    text, m = re.subn(r"(?m)^\.ends gc3t\s*$", ".ends gc3t_sn", text)
    if n != 1 or m != 1:
        fail("cells/gc3t.spice: no single '.subckt gc3t WWL WBL RWL RBL VSS' and '.ends gc3t'")
    return text


def _set(body, name, val, deck):
    body, n = re.subn(r"(?m)^\.param %s=.*$" % name, ".param %s=%s" % (name, val), body)
    if n != 1:
        fail("%s: no single .param %s line" % (deck, name))
    return body


def sigmas():
    """Threshold sigma of MW, MS, MR in volts (the kit's formula on cells/gc3t.spice's sizes)."""
    cell = weak_cell.devices(os.path.join(ROOT, "cells", "gc3t.spice"))
    return {k: weak_cell.sigma_vt_mv(*cell[k][1]) / 1000.0 for k in ("MW", "MS", "MR")}


def offset_sigma():
    """StrongARM input offset sigma (V): sqrt(sigma_pair(M1,M2)^2 + (w * sigma_pair(M3,M4))^2),
    each pair sqrt(2) times one device's kit sigma, sizes from cells/strongarm.spice."""
    with open(os.path.join(ROOT, "cells", "strongarm.spice")) as f:
        text = f.read()
    size = {}
    for name in ("M1", "M3"):
        m = re.search(r"(?m)^X%s .*\bw=(\S+) l=(\S+)" % name, text)
        if not m:
            fail("cells/strongarm.spice: no X%s line with w= l=" % name)
        size[name] = (float(m.group(1)), float(m.group(2)))
    pair = lambda w, l: math.sqrt(2.0) * weak_cell.sigma_vt_mv(w, l) / 1000.0
    return math.hypot(pair(*size["M1"]), LATCH_WEIGHT * pair(*size["M3"]))


def _deck(name):
    with open(os.path.join(HERE, name)) as f:
        title, body = f.read().split("\n", 1)
    return title, body


def cell_point(vdd, temp, sig, tag):
    """model/cell.sp (tables) and model/cell_write.sp (scalars) at one supply and temperature:
    one gc3t."""
    title, body = _deck("cell.sp")
    levels = list(RWL_LOW) + [vdd - d for d in RWL_HIGH_DROP]
    sweeps = []
    for k, r in enumerate(levels):
        sweeps += ["alter Vrwl dc = %.4f" % r, "dc Vrbl 0 %.4f 0.1 Vsn 0 %.4f 0.05" % (vdd + 1e-6, vdd + 1e-6),
                   "let istk = -i(Vrbl)", "wrdata stack_%d.txt istk" % k]
    if "STACK_SWEEPS" not in body:
        fail("model/cell.sp: no STACK_SWEEPS line")
    body = body.replace("STACK_SWEEPS", "\n".join(sweeps)).replace("VDDP", "%.6f" % (vdd + 1e-6))
    deck = title + "\n" + ngrun.header(vdd, temp) + _subckt_with_sn() + body + "\n"
    d = ngrun.run_dir()
    pre = "cell_%s_" % tag
    ngrun.run("model", deck.replace("wrdata ", "wrdata %s" % pre), "cell_%s" % tag)
    title, body = _deck("cell_write.sp")
    dvw = DVW_Z * sig["MW"]
    body = _set(body, "dvw", "%.5f" % dvw, "model/cell_write.sp")
    deck = title + "\n" + ngrun.header(vdd, temp) + _subckt_with_sn() + body + "\n"
    v = ngrun.run("model", deck.replace("wrdata ", "wrdata %s" % pre), "cellw_%s" % tag)
    for k in ("write1_v", "write1_m_v", "write1_p_v", "write0_v", "write0_m_v", "write0_p_v",
              "turn1_v", "turn1_m_v", "turn1_p_v", "turn0_v", "turn0_m_v", "turn0_p_v",
              "read1_v", "read0_v", "read1_rbl0_v", "read0_rbl0_v"):
        if k not in v:
            fail("model/cell_write.sp (%s): no %s printed" % (tag, k))
    rbl = _grid(0.0, vdd, 0.1)
    sn = _grid(0.0, vdd, 0.05)
    wwl = _grid(-0.25, 0.25, 0.05)
    stack = []
    for k in range(len(levels)):
        stack.append(_table(os.path.join(d, "%sstack_%d.txt" % (pre, k)), len(rbl), len(sn), "RBL x SN"))
    mw0 = _table(os.path.join(d, pre + "mw_wbl0.txt"), len(sn), len(wwl), "SN x WWL")
    mw1 = _table(os.path.join(d, pre + "mw_wbl1.txt"), len(sn), len(wwl), "SN x WWL")
    cs = _read_col(os.path.join(d, pre + "csn.txt"), 2)
    # SN's capacitance over the ramp (SN from 5 % to 95 % of VDD), on the SN grid
    pts = sorted((r[0], r[1]) for r in cs if 0.05 * vdd < r[0] < 0.95 * vdd)
    if len(pts) < 20:
        fail("model/cell_write.sp (%s): SN ramp has %d points" % (tag, len(pts)))
    csn = []
    for s in sn:
        near = [c for (x, c) in pts if abs(x - s) < 0.05]
        csn.append(sum(near) / len(near) if near else float("nan"))
    first = next(c for c in csn if math.isfinite(c))
    last = [c for c in csn if math.isfinite(c)][-1]
    csn = [c if math.isfinite(c) else (first if i < len(csn) / 2 else last) for i, c in enumerate(csn)]
    return {
        "dvw_v": dvw,
        "stack_rwl_v": levels, "stack_sn_v": sn, "stack_rbl_v": rbl, "stack_a": stack,
        "mw_sn_v": sn, "mw_wwl_v": wwl, "mw_wbl0_a": mw0, "mw_wbl1_a": mw1,
        "csn_v": sn, "csn_f": csn,
        "write1_v": [v["write1_m_v"], v["write1_v"], v["write1_p_v"]],
        "write0_v": [v["write0_m_v"], v["write0_v"], v["write0_p_v"]],
        "turn1_v": [v["turn1_m_v"], v["turn1_v"], v["turn1_p_v"]],
        "turn0_v": [v["turn0_m_v"], v["turn0_v"], v["turn0_p_v"]],
        "lift1_v": v["read1_v"] - v["turn1_v"],
        "lift0_v": v["read0_v"] - v["turn0_v"],
        "lift1_rbl0_v": v["read1_rbl0_v"] - v["turn1_v"],
        "lift0_rbl0_v": v["read0_rbl0_v"] - v["turn0_v"],
    }


def _sn_ics():
    """Every storage node of the column at 0 V (named as ngrun.extracted_probes renames them)."""
    return " ".join("v(xcol.xc%d.sn)=0" % k for k in range(20))


def rbl_cap_point(vdd, temp, tag):
    """model/rbl_cap.sp: RBL's capacitance (F) on a voltage grid (V)."""
    title, body = _deck("rbl_cap.sp")
    body = body.replace("SN_ICS", _sn_ics())
    deck = title + "\n" + ngrun.header(vdd, temp) + ngrun.inline(body) + "\n"
    pre = "cap_%s_" % tag
    deck = deck.replace("wrdata ", "wrdata %s" % pre)
    ngrun.run("model", deck, "cap_%s" % tag)
    rows = _read_col(os.path.join(ngrun.run_dir(), pre + "rbl_cap.txt"), 2)
    isink = 10e-6
    fall = [(r[0], r[1]) for r in rows if r[0] > 1.55e-9]

    def cross(x):
        """First time RBL falls through X, interpolated."""
        for (t0, v0), (t1, v1) in zip(fall, fall[1:]):
            if v0 >= x > v1:
                return t0 + (t1 - t0) * (v0 - x) / (v0 - v1)
        fail("model/rbl_cap.sp (%s): RBL never fell through %.3f V" % (tag, x))

    # C = I dt / dV over 50 mV around each grid point
    grid = _grid(0.1, vdd - 0.05, 0.05)
    cap = [isink * (cross(g - 0.025) - cross(g + 0.025)) / 0.05 for g in grid]
    return {"crbl_v": grid, "crbl_f": cap}


def _code_bits(vdd, c):
    return ["alter Vt%d dc = %g" % (i, vdd * ((c >> i) & 1)) for i in range(5)]


def vref_point(vdd, temp, tag):
    """model/vref.sp: VREF and its tap at all 32 codes (operating points of the reference alone)."""
    title, body = _deck("vref.sp")
    dc = []
    for c in range(32):
        dc += _code_bits(vdd, c) + ["op", 'echo "vref_dc%d = $&v(VREF)"' % c, 'echo "tap_dc%d = $&v(xref.tap)"' % c]
    if "DC_LINES" not in body:
        fail("model/vref.sp: no DC_LINES line")
    body = body.replace("DC_LINES", "\n".join(dc))
    deck = title + "\n" + ngrun.header(vdd, temp) + ngrun.fixtures(("ref_ladder", "ref_ota")) + \
        ngrun.inline(body) + "\n"
    v = ngrun.run("model", deck, "vref_%s" % tag)
    for c in range(32):
        for k in ("vref_dc%d" % c, "tap_dc%d" % c):
            if k not in v:
                fail("model/vref.sp (%s): no %s printed" % (tag, k))
    return {"vref_dc_v": [v["vref_dc%d" % c] for c in range(32)], "tap_v": [v["tap_dc%d" % c] for c in range(32)]}


def edges_point(vdd, temp, code, sn_load, tag):
    """model/edges.sp at the code, both bits: RBL's and VREF's steps at SAE's start with no read
    current, the time from RWL's rise to SAE's start; VREF's step against the operating point of
    the same circuit at the code."""
    out = {}
    for bit in (0, 1):
        title, body = _deck("edges.sp")
        body = _set(body, "code", "%d" % code, "model/edges.sp")
        body = _set(body, "bit", "%d" % bit, "model/edges.sp")
        body = _set(body, "sn_load", "%.4f" % (sn_load if bit else 0.0), "model/edges.sp")
        body = body.replace("SN_ICS", _sn_ics())
        body = body.replace("DC_LINES", "\n".join(["op", 'echo "vref_dc%d = $&v(VREF)"' % code]))
        deck = title + "\n" + ngrun.header(vdd, temp) + ngrun.fixtures(("ref_ladder", "ref_ota", "ctl_buf",
               "wl_driver", "gc3t", "rbl_precharge", "strongarm")) + ngrun.inline(body) + "\n"
        v = ngrun.run("model", deck, "edges%d_%s" % (bit, tag))
        for k in ("rbl_step_v", "vref_v", "t_read_s", "vref_dc%d" % code):
            if k not in v:
                fail("model/edges.sp (bit %d, %s): no %s printed" % (bit, tag, k))
        out["rbl_step%d_v" % bit] = v["rbl_step_v"]
        out["vref_kick%d_v" % bit] = v["vref_v"] - v["vref_dc%d" % code]
        out["t_read%d_s" % bit] = v["t_read_s"]
    out["kick_code"] = code
    return out


def col_write_point(vdd, temp, tag, rbl_grid):
    """model/col_write.sp: the write level, WBL's turn and the read lift against RBL, on the
    column (its extraction where the netlist holds it)."""
    title, body = _deck("col_write.sp")
    deck = title + "\n" + ngrun.header(vdd, temp) + ngrun.fixtures(("ctl_buf", "wl_driver")) + \
        ngrun.inline(body) + "\n"
    pre = "colw_%s_" % tag
    deck = deck.replace("wrdata ", "wrdata %s" % pre)
    v = ngrun.run("model", deck, "colw_%s" % tag)
    for k in ("write1_v", "write0_v", "turn1_v", "turn0_v", "pre1_v", "pre0_v", "read1_v", "read0_v"):
        if k not in v:
            fail("model/col_write.sp (%s): no %s printed" % (tag, k))
    rows = _read_col(os.path.join(ngrun.run_dir(), pre + "col_write.txt"), 4)
    out = dict((k, v[k]) for k in ("write1_v", "write0_v", "turn1_v", "turn0_v"))
    for bit, (t0, t1, col) in ((1, (70e-9, 74e-9, 2)), (0, (85e-9, 89e-9, 3))):
        ramp = sorted((r[1], r[col]) for r in rows if t0 <= r[0] <= t1)
        if len(ramp) < 20 or ramp[0][0] > 0.05 or ramp[-1][0] < vdd - 0.05:
            fail("model/col_write.sp (%s): RBL's ramp with row %d read is missing" % (tag, 1 - bit))
        turn = v["pre%d_v" % bit]
        xs, ys = [a for a, _ in ramp], [b - turn for _, b in ramp]
        tab = []
        for g in rbl_grid:
            if g >= xs[-1]:
                tab.append(v["read%d_v" % bit] - turn)
            else:
                j = max(i for i in range(len(xs)) if xs[i] <= g) if g >= xs[0] else 0
                k = min(j + 1, len(xs) - 1)
                f = 0.0 if xs[k] == xs[j] else (g - xs[j]) / (xs[k] - xs[j])
                tab.append(ys[j] + f * (ys[k] - ys[j]))
        out["lift%d_tab_v" % bit] = tab
        out["lift%d_v" % bit] = v["read%d_v" % bit] - turn  # against SN just before RWL rises
    return out


def point(vdd, temp, code, tag):
    """Every measured parameter at one supply and temperature (the corner's process): levels,
    turns and lifts from the column; their change with MW's gate shift from the cell alone."""
    sig = sigmas()
    p = {"vdd": vdd, "temp": temp}
    cell = cell_point(vdd, temp, sig, tag)
    col = col_write_point(vdd, temp, tag, cell["stack_rbl_v"])
    for k in ("write1_v", "write0_v", "turn1_v", "turn0_v"):
        base = cell[k][1]
        cell[k] = [col[k] + (x - base) for x in cell[k]]
    for k in ("lift1_v", "lift0_v", "lift1_tab_v", "lift0_tab_v"):
        cell[k] = col[k]
    cell.pop("lift1_rbl0_v", None)
    cell.pop("lift0_rbl0_v", None)
    p.update(cell)
    p.update(rbl_cap_point(vdd, temp, tag))
    # the load copies' cells hold a one at its level after the write and WBL's turn
    p.update(edges_point(vdd, temp, code, p["turn1_v"][1], tag))
    p.update(vref_point(vdd, temp, tag))
    return p


def measure(points, code, corner):
    """The model's parameter dict at the corner's process: POINTS is a list of (vdd, temp)."""
    sig = sigmas()
    pts = []
    for i, (vdd, temp) in enumerate(points):
        pts.append(point(vdd, temp, code, "p%d" % i))
    return {"corner": corner, "sigma_mw_v": sig["MW"], "sigma_ms_v": sig["MS"], "sigma_mr_v": sig["MR"],
            "offset_sigma_v": offset_sigma(), "fclk_hz": FCLK, "points": pts}
