#!/usr/bin/env python3
"""Plots of the read model: BER shmoo, margin against corner, VREF against code.

Usage: plot_model.py OUTDIR PARAMS [PARAMS ...] [--model FILE:CLASS] --run TEXT [--shmoo C,C]
PARAMS are the model's parameter files, one a corner (JSON or TOML, as model/trim.py reads);
--run names the run that measured them and goes into every title. Writes into OUTDIR:
  model_shmoo_CORNER.png  (the corners of --shmoo, default all)
                          log10 BER against trim code and hold time, the worst over the supply
                          and temperature grid of model/trim.py, nominal cell; the procedure's
                          code and window marked
  model_margin.png        both margins of the worst-of-1,600 cell at the procedure's code of
                          each corner, at the corner's own supply and temperature, one line of
                          hold, against the guard (3 offset sigmas plus the VREF error)
  model_vref.png          VREF against code at 1.62, 1.80 and 1.98 V, 25 C, each corner
"""
import argparse
import math
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import trim  # noqa: E402

# the specification's corners: supply and temperature
CORNER_VT = {"tt": (1.80, 25.0), "ss": (1.62, -20.0), "ff": (1.98, 85.0), "fs": (1.62, -20.0),
             "sf": (1.62, 85.0)}
HOLDS_US = (0.25, 0.5, 0.76, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
DPI = 100


def wrap(run):
    return textwrap.fill(run, 100)


def shmoo(m, p, run, path):
    pts = trim.range_points(m)
    z = []
    for h in HOLDS_US:
        row = []
        for c in range(trim.N_CODES):
            b = max(trim.number(m.ber(c, v, t, h * 1e-6), "ber") for v, t in pts)
            row.append(math.log10(max(b, 1e-30)))
        z.append(row)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    im = ax.imshow(z, origin="lower", aspect="auto", cmap="viridis", vmin=-30, vmax=0,
                   extent=(-0.5, trim.N_CODES - 0.5, -0.5, len(HOLDS_US) - 0.5))
    ax.set_yticks(range(len(HOLDS_US)))
    ax.set_yticklabels(["%g" % h for h in HOLDS_US])
    ax.set_xlabel("trim code")
    ax.set_ylabel("hold (us)")
    ax.axvline(p["code"], color="w", lw=1)
    for e in (p["lo_code"], p["hi_code"]):
        if -0.5 <= e <= trim.N_CODES - 0.5:
            ax.axvline(e, color="w", lw=0.8, ls="--")
    ax.set_xlim(-0.5, trim.N_CODES - 0.5)
    fig.colorbar(im, ax=ax, label="log10 BER (worst of the grid)")
    ax.set_title("%s: BER shmoo, nominal cell; code %d; worst-cell window codes %.1f..%.1f (dashed where "
                 "in the ladder)\n%s" % (m.corner, p["code"], p["lo_code"], p["hi_code"], wrap(run)), fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def margins(models, picks, run, path):
    names, m0, m1, g = [], [], [], []
    hold = trim.LINE_CYCLES * trim.TCLK
    for m, p in zip(models, picks):
        v, t = CORNER_VT.get(m.corner, (trim.TEST_VDD, trim.TEST_TEMP))
        ref = trim.number(m.vref(p["code"], v, t), "vref")
        m1.append(1e3 * (ref - trim.rbl(m, 1, v, t, hold, trim.Z_WORST)))
        m0.append(1e3 * (trim.rbl(m, 0, v, t, hold, trim.Z_WORST) - ref))
        g.append(1e3 * trim.guard(m))
        names.append("%s\ncode %d" % (m.corner, p["code"]))
    x = range(len(names))
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.bar([i - 0.2 for i in x], m0, 0.4, label="zero: RBL - VREF")
    ax.bar([i + 0.2 for i in x], m1, 0.4, label="weak one: VREF - RBL")
    ax.plot(list(x), g, "k_", ms=30, label="guard (3 sigma + VREF error)")
    ax.set_xticks(list(x))
    ax.set_xticklabels(names)
    ax.set_ylabel("margin (mV), worst of 1,600, one line")
    ax.legend(fontsize=7)
    ax.set_title("margin against corner at the procedure's code\n%s" % wrap(run), fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def vref(models, run, path):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for m in models:
        for v, ls in ((1.62, ":"), (1.80, "-"), (1.98, "--")):
            ax.plot(range(trim.N_CODES), [m.vref(c, v, 25.0) for c in range(trim.N_CODES)], ls,
                    label="%s %.2f V" % (m.corner, v))
    ax.set_xlabel("trim code")
    ax.set_ylabel("VREF (V), 25 C")
    ax.legend(fontsize=6, ncol=3)
    ax.set_title("VREF against code\n%s" % wrap(run), fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="plots of the read model")
    ap.add_argument("outdir")
    ap.add_argument("params", nargs="+")
    ap.add_argument("--model", default="model/read_model.py:ReadModel")
    ap.add_argument("--run", required=True, help="the run that measured the parameters")
    ap.add_argument("--shmoo", default="", help="corners to draw a shmoo of, commas between (default all)")
    a = ap.parse_args(argv)
    cls = trim.load_class(a.model)
    models = [cls(trim.load_params(f)) for f in a.params]
    picks = [trim.pick_code(m) for m in models]
    os.makedirs(a.outdir, exist_ok=True)
    drawn = 0
    for m, p in zip(models, picks):
        if a.shmoo and m.corner not in a.shmoo.split(","):
            continue
        shmoo(m, p, a.run, os.path.join(a.outdir, "model_shmoo_%s.png" % m.corner))
        drawn += 1
    margins(models, picks, a.run, os.path.join(a.outdir, "model_margin.png"))
    vref(models, a.run, os.path.join(a.outdir, "model_vref.png"))
    print("wrote %d shmoo plots, model_margin.png, model_vref.png in %s" % (drawn, a.outdir))


if __name__ == "__main__":
    main()
