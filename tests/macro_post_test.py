#!/usr/bin/env python3
"""Macro figures on synthetic waveforms (review R16).

Builds macro_wave.txt files in a temporary folder from tests/cases/macro_pattern.txt with the
bench's timing (edge n at (n+1) tp, pixel k sampled at edge k+6, RD carrying pixel k into the
DOUT flop at edge k+6, WCS of word 3 opening at edge k+6), runs benches/macro_post.py on each
and compares what it prints with what each case should give:
  clean       every bit right: bit_errors 0, latch_errors 0, rd_setup_ns near its 3.5 ns
  late_rd     RD9 of one pixel (the first from 100 on that changes it) arrives 0.3 ns after its edge: rd_setup_ns about -0.3
  wrong_wbl   WBL of the critical columns takes the previous pixel: latch_errors > 0
and, in every case, the judged read's edges (RWL10_E pulses before the SAE rises 41 and 201 of
half E, WWL10_E's falls before, between and after them, the one between 200 ps, the others 400):
rwl_rise_ps 160, sae_rise_ps 240, sae_after_rwl_ps 5150, pre_after_rwl_ps -50, wwl_fall_ps 200.
A case that misses is printed as a listed miss and does not fail the run (no all-pass bar on
the project's own cases); a crash or an unreadable figure does.
"""
import io
import os
import sys
import tempfile
from contextlib import redirect_stdout

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import macro_post  # noqa: E402

N, TP, VDD, DT = 160, 5e-9, 1.8, 10e-12


def wave(case):
    lines = [[int(x, 16) for x in ln.split()] for ln in open(os.path.join(ROOT, "tests", "cases", "macro_pattern.txt"))
             if not ln.startswith("#")]
    t = np.arange(0, 327 * TP, DT)
    n = np.floor(t / TP - 1)                      # index of the last rising edge
    ph = t / TP - 1 - n                           # phase after it
    clk = np.where((n >= 0) & (ph < 0.45), VDD, 0.0)
    rd = np.zeros_like(t)
    wd = np.zeros_like(t)
    bit = [(lines[k // N][k % N] >> 9) & 1 for k in range(2 * N)]
    late = next(k for k in range(100, 2 * N) if bit[k] != bit[k - 1])  # a pixel whose RD9 moves
    for k in range(2 * N):
        e = (k + 7) * TP                          # edge k+6
        want = (lines[k // N][k % N] >> 9) & 1
        at = e - 3.5e-9 if not (case == "late_rd" and k == late) else e + 0.3e-9
        rd[t >= at] = VDD * want
        wd[t >= e + 0.95e-9] = VDD * ((lines[1 + k // N][k % N] >> 9) & 1)
    wcs = {"e": np.zeros_like(t), "o": np.zeros_like(t)}
    wbl = {"e": np.zeros_like(t), "o": np.zeros_like(t)}
    for h in "eo":
        level = 0.0
        for k in range(3, 2 * N, 4):
            if "eo"[((k % N) // 4) % 2] != h:
                continue
            e = (k + 7) * TP
            wcs[h][(t >= e + 0.1e-9) & (t < e + 0.45 * TP)] = VDD
            src = k if case != "wrong_wbl" else k - 1
            level = VDD * ((lines[1 + src // N][src % N] >> 9) & 1)
            wbl[h][t >= e + 0.5e-9] = level
    sae = {}
    for h, off in (("e", 1), ("o", 5)):
        s = np.zeros_like(t)
        for j in range(off, 327, 8):
            e = (j + 1) * TP
            s += np.clip((t - e - 0.1e-9) / 0.3e-9, 0, 1) * VDD * (t < e + TP)
        sae[h] = s
    # the judged read: RWL10_E one period before SAE_E's rises 41 and 201 (200 ps ramp), PRE_N_E
    # released 50 ps before RWL's 50 % at every read of half E, WWL10_E falling before, between
    # and after the two reads (250 ps ramp between, 500 ps the others)
    def ramp(t0, dur):
        return np.clip((t - t0) / dur, 0, 1)
    rwl = np.zeros_like(t)
    for j in (41, 201):
        e = (j + 1) * TP
        rwl += VDD * (ramp(e - TP, 200e-12) - ramp(e + TP, 200e-12))
    pre = np.zeros_like(t)
    for j in range(1, 327, 8):
        e = (j + 1) * TP
        pre += VDD * (ramp(e - TP, 100e-12) - ramp(e + TP, 100e-12))
    wwl = np.zeros_like(t)
    for j, fall in ((9, 500e-12), (49, 250e-12), (209, 500e-12)):
        e = (j + 1) * TP
        wwl += VDD * (ramp(e - TP, 200e-12) - ramp(e + 2 * TP, fall))
    dout = np.zeros_like(t)
    for k in range(2 * N):
        e = (k + 7) * TP
        dout[t >= e + 0.3e-9] = VDD * ((lines[k // N][k % N] >> 9) & 1)
    din = np.zeros_like(t)
    cols = {"clk": clk, "dout9": dout, "din9": din, "rd9": rd, "wd9": wd, "wcs3_e": wcs["e"],
            "wbl3_e": wbl["e"], "wcs3_o": wcs["o"], "wbl3_o": wbl["o"], "vref_e": np.full_like(t, 1.4),
            "vref_o": np.full_like(t, 1.4), "sae_e": sae["e"], "sae_o": sae["o"],
            "rbl3_e": np.full_like(t, VDD), "rbl3_o": np.full_like(t, VDD), "q3_e": np.zeros_like(t),
            "rwl10_e": rwl, "wwl10_e": wwl, "pre_n_e": pre}
    return np.column_stack([x for name in macro_post.NAMES for x in (t, cols[name])])


def figures(case, folder):
    np.savetxt(os.path.join(folder, "macro_wave.txt"), wave(case), fmt="%.6e")
    os.environ["SIGNOFF_DIR"] = folder
    out = io.StringIO()
    with redirect_stdout(out):
        macro_post.main()
    return {a.strip(): float(b) for a, b in (ln.split("=") for ln in out.getvalue().splitlines() if "=" in ln)}


EDGES = {"rwl_rise_ps": 160, "sae_rise_ps": 240, "sae_after_rwl_ps": 5150, "pre_after_rwl_ps": -50,
         "wwl_fall_ps": 200}


def edge_misses(case, f):
    return ["%s: %s %.1f, not %g" % (case, k, f.get(k, float("nan")), v) for k, v in EDGES.items()
            if not abs(f.get(k, float("nan")) - v) < 1]


def main():
    misses = []
    with tempfile.TemporaryDirectory() as d:
        f = figures("clean", d)
        misses += edge_misses("clean", f)
        if f["bit_errors"] != 0 or f["latch_errors"] != 0 or not 3.4 < f["rd_setup_ns"] < 3.6:
            misses.append("clean: %s" % f)
        f = figures("late_rd", d)
        if not -0.35 < f["rd_setup_ns"] < -0.25:
            misses.append("late_rd: rd_setup_ns %.3f, not about -0.3" % f["rd_setup_ns"])
        f = figures("wrong_wbl", d)
        if f["latch_errors"] == 0:
            misses.append("wrong_wbl: latch_errors 0")
        misses += edge_misses("wrong_wbl", f)
    for m in misses:
        print("macro_post_test: listed miss: " + m)
    print("macro_post_test: %d listed misses over 3 cases" % len(misses))


if __name__ == "__main__":
    main()
