#!/usr/bin/env python3
"""Figures of the macro bench: reads macro_wave.txt that benches/macro.sp wrote in
$SIGNOFF_DIR and prints them (benches/macro.py calls it after the run).

  bit_errors     DOUT9 bits, sampled 0.8 period after each of the 320 checked edges, that differ
                 from bit 9 of the pixel of one line earlier (tests/cases/macro_pattern.txt)
  bits_checked   how many were compared (320: every pixel of lines 1 and 2)
  vref_err_mv    largest |VREF - its value before the first sense| 0.2 ns before any SAE rise's
                 10 % point (SAE still under 1 % of VDD there), both halves: what earlier kicks left
  latch_write_ns longest WD9-to-WBL time (50 % to 50 %) of the critical columns' data latches
                 over every write that changed the latch (budget 1.2 ns)
  latch_slack_ns shortest time from WBL reaching 90 % of its new level to WCS falling
  latch_errors   WCS pulses after which WBL holds other than bit 9 of the pattern's pixel that
                 pulse writes, or pulses of word 3 in a cycle of another word or half
  rd_setup_ns    over every checked edge of the DOUT flop, the shortest time from RD9's last
                 50 % crossing to the edge; negative (the time still missing) where RD9 holds
                 the wrong level at the edge (budget 1 ns)
Edges of one read (review R25; the column benches print the same): the critical column of half E
(word 3) reading row 10 of line 2 (RWL10_E's second pulse, after the pre-roll), at its ports:
  rwl_rise_ps       RWL10_E at the far end of the wordline, 10 % to 90 % of VDD rising
  sae_rise_ps       SAE_E, 10 % to 90 % rising, the first SAE rise after RWL's
  sae_after_rwl_ps  SAE's 50 % rise minus RWL's
  pre_after_rwl_ps  PRE_N_E's 50 % rise nearest RWL's (precharge released) minus RWL's 50 % rise;
                    negative when released first
  wwl_fall_ps       WWL10_E at the far end, 90 % to 10 % falling: the write of line 2 into that
                    row, the last WWL10_E fall before the read
Every figure comes from the waveform; a missing file, a short run or a missing edge exits 1.
"""
import os
import sys

import numpy as np

NAMES = ["clk", "dout9", "din9", "rd9", "wd9", "wcs3_e", "wbl3_e", "wcs3_o", "wbl3_o",
         "vref_e", "vref_o", "sae_e", "sae_o", "rbl3_e", "rbl3_o", "q3_e",
         "rwl10_e", "wwl10_e", "pre_n_e"]
N = 160


def fail(msg):
    print("macro_post: " + msg)
    sys.exit(1)


def crossings(t, v, level, rising=None):
    s = v > level
    idx = np.where(s[1:] != s[:-1])[0]
    out = []
    for i in idx:
        up = bool(s[i + 1])
        if rising is not None and up != rising:
            continue
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append((t[i] + f * (t[i + 1] - t[i]), up))
    return out


def at(t, v, x):
    return float(np.interp(x, t, v))


def edge(t, v, x, lo, hi, rising):
    """10-90 % time of the edge whose 50 % point is X: the last crossing of the first level
    before X to the first crossing of the second after it; None if either is missing."""
    first, second = (lo, hi) if rising else (hi, lo)
    a = [c for c, _ in crossings(t, v, first, rising) if c <= x]
    b = [c for c, _ in crossings(t, v, second, rising) if c >= x]
    if not a or not b:
        return None
    return b[0] - a[-1]


def read_edges(t, w, vdd, tp):
    """The five edges of the judged read (row 10 of half E, line 2), in ps."""
    half = vdd / 2
    lo, hi = 0.1 * vdd, 0.9 * vdd
    r50 = [x for x, _ in crossings(t, w["rwl10_e"], half, rising=True)]
    if len(r50) != 2:
        fail("RWL10_E rose %d times, not twice (lines 1 and 2)" % len(r50))
    tr = r50[1]
    s50 = [x for x, _ in crossings(t, w["sae_e"], half, rising=True) if tr < x < tr + 2 * tp]
    p50 = [x for x, _ in crossings(t, w["pre_n_e"], half, rising=True) if abs(x - tr) < tp]
    f50 = [x for x, _ in crossings(t, w["wwl10_e"], half, rising=False) if x < tr]
    if not s50 or not p50 or not f50:
        fail("the read of row 10 in half E lacks an SAE rise, a precharge release or an earlier write")
    ts = s50[0]
    tpre = min(p50, key=lambda x: abs(x - tr))
    e_rwl = edge(t, w["rwl10_e"], tr, lo, hi, True)
    e_sae = edge(t, w["sae_e"], ts, lo, hi, True)
    e_wwl = edge(t, w["wwl10_e"], f50[-1], lo, hi, False)
    if None in (e_rwl, e_sae, e_wwl):
        fail("an edge of the judged read does not cross 10 % and 90 % of VDD")
    return {"rwl_rise_ps": e_rwl, "sae_rise_ps": e_sae, "sae_after_rwl_ps": ts - tr,
            "pre_after_rwl_ps": tpre - tr, "wwl_fall_ps": e_wwl}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "macro_wave.txt")
    if not os.path.exists(path):
        fail("no macro_wave.txt: the transient did not finish")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * len(NAMES):
        fail("macro_wave.txt has %s columns, not %d" % (d.shape, 2 * len(NAMES)))
    t = d[:, 0]
    w = {n: d[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    vdd = float(np.max(w["clk"]))
    half = vdd / 2
    edges = [x for x, _ in crossings(t, w["clk"], half, rising=True)]
    if len(edges) < 2 * N + 6:
        fail("only %d rising clock edges; the run stopped early" % len(edges))
    tp = float(np.median(np.diff(edges)))

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    pat = os.path.join(root, "tests", "cases", "macro_pattern.txt")
    lines = [[int(x, 16) for x in ln.split()] for ln in open(pat) if not ln.startswith("#")]
    if len(lines) != 3 or any(len(ln) != N for ln in lines):
        fail("tests/cases/macro_pattern.txt is not three lines of 160 pixels")

    errors = checked = 0
    for k in range(2 * N):
        want = (lines[k // N][k % N] >> 9) & 1
        ts = edges[k + 6] + 0.8 * tp
        if ts > t[-1]:
            fail("the run ended before pixel %d was read" % k)
        got = 1 if at(t, w["dout9"], ts) > half else 0
        checked += 1
        errors += got != want
    print("bit_errors = %d" % errors)
    print("bits_checked = %d" % checked)

    # VREF just before each SAE edge against its value before the first sense (review R17): what
    # the earlier senses of both halves left. Read 0.2 ns before SAE's 10 % point, interpolated:
    # SAE's buffer starts to move about 0.1 ns before that point, and VREF_E follows it at once
    # through the 40 inputs (note 33), so a sample nearer the edge holds this sense's own kick.
    err = 0.0
    n_sense = 0
    for h in "eo":
        sae, vref = w["sae_" + h], w["vref_" + h]
        rises = [x for x, _ in crossings(t, sae, 0.1 * vdd, rising=True)]
        if not rises:
            fail("no SAE rise in half %s" % h)
        q = at(t, vref, rises[0] - 1.5 * tp)
        for x in rises:
            if abs(at(t, sae, x - 0.2e-9)) > 0.01 * vdd:
                fail("SAE of half %s already moving 0.2 ns before its edge at %.4g s" % (h, x))
            err = max(err, abs(at(t, vref, x - 0.2e-9) - q))
            n_sense += 1
    print("vref_err_mv = %.2f" % (err * 1e3))
    print("senses = %d" % n_sense)

    # data latches of the critical columns (word 3 of each half), against the pattern: the
    # WCS pulse that opens at edge j writes pixel j-6 of lines 2 and 3 (tests/cases/macro_pattern.py)
    edges_a = np.array(edges)
    worst_write, worst_slack, latch_err, writes, judged = 0.0, 1e9, 0, 0, 0
    for h in "eo":
        wcs, wbl, wd = w["wcs3_" + h], w["wbl3_" + h], w["wd9"]
        cr = crossings(t, wcs, half)
        pulses = [(cr[i][0], cr[i + 1][0]) for i in range(len(cr) - 1) if cr[i][1] and not cr[i + 1][1]]
        for r, f in pulses:
            k = int(np.searchsorted(edges_a, r, side="right")) - 1 - 6  # the edge it follows
            if not 0 <= k < 2 * N:
                continue
            judged += 1
            want = (lines[1 + k // N][k % N] >> 9) & 1
            row = (k % N) // 4
            if k % 4 != 3 or "eo"[row % 2] != h:
                latch_err += 1  # a pulse of word 3 of this half where another word or half writes
                continue
            after = at(t, wbl, f + 0.25 * tp) > half
            latch_err += after != bool(want)
            before = at(t, wbl, r - 0.02 * tp) > half
            if before == bool(want):
                continue
            writes += 1
            sel = (t >= r) & (t <= f + 0.25 * tp)
            xs = crossings(t[sel], wbl[sel], half)
            ds = crossings(t[(t >= r - 0.5 * tp) & (t <= f)], wd[(t >= r - 0.5 * tp) & (t <= f)], half)
            if not xs:
                worst_write = max(worst_write, f - r + 0.25 * tp)
                worst_slack = min(worst_slack, -0.25 * tp)
                continue
            tw = xs[-1][0]
            td = ds[-1][0] if ds and ds[-1][0] <= tw else r
            worst_write = max(worst_write, tw - td)
            lvl = 0.9 * vdd if want else 0.1 * vdd
            x9 = crossings(t[sel], wbl[sel], lvl)
            t9 = x9[-1][0] if x9 else f + 0.25 * tp
            worst_slack = min(worst_slack, f - t9)
    if writes == 0 or judged < 2 * N // 4:
        fail("%d critical-column latch pulses judged, %d changed WBL (expected %d and some)"
             % (judged, writes, 2 * N // 4))
    print("latch_write_ns = %.3f" % (worst_write * 1e9))
    print("latch_slack_ns = %.3f" % (worst_slack * 1e9))
    print("latch_errors = %d" % latch_err)
    print("latch_writes = %d" % writes)
    print("latch_judged = %d" % judged)

    # RD9 at each checked edge of the DOUT flop: the time since it last crossed to the pixel's
    # level, or, if it holds the wrong level at the edge, minus the time until it gets there
    setup = 1e9
    rd = w["rd9"]
    for k in range(2 * N):
        e = edges[k + 6]
        want = (lines[k // N][k % N] >> 9) & 1
        if (at(t, rd, e) > half) == bool(want):
            sel = (t > e - tp) & (t <= e)
            xs = crossings(t[sel], rd[sel], half)
            s_k = e - xs[-1][0] if xs else tp
        else:
            sel = (t > e) & (t <= e + tp)
            xs = crossings(t[sel], rd[sel], half)
            s_k = xs[0][0] - e if xs else tp
            s_k = -s_k
        setup = min(setup, s_k)
    print("rd_setup_ns = %.3f" % (setup * 1e9))

    for name, x in read_edges(t, w, vdd, tp).items():
        print("%s = %.1f" % (name, x * 1e12))


if __name__ == "__main__":
    main()
