#!/usr/bin/env python3
"""Draws doc/slot.png: one read-write slot of the macro bench's critical column (half E,
word 3) from the waveform that benches/macro.sp writes (macro_wave.txt in its run folder).
Usage: plot_slot.py WAVE PNG [RUN-NAME]. The figure's title names the run that made it."""
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["clk", "dout9", "din9", "rd9", "wd9", "wcs3_e", "wbl3_e", "wcs3_o", "wbl3_o",
         "vref_e", "vref_o", "sae_e", "sae_o", "rbl3_e", "rbl3_o", "q3_e"]


def main():
    wave, png = sys.argv[1], sys.argv[2]
    run = sys.argv[3] if len(sys.argv) > 3 else "signoff sim signoff/poplar-line.toml macro --corner tt"
    d = np.loadtxt(wave)
    t = d[:, 0] * 1e9
    w = {n: d[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    tp = 5.0
    t0 = 40 * tp  # a window of 12 cycles in the first line
    sel = (t >= t0) & (t <= t0 + 12 * tp)
    fig, ax = plt.subplots(4, 1, figsize=(8, 6.4), sharex=True)
    ax[0].plot(t[sel], w["clk"][sel], "k", lw=0.8, label="CLK")
    ax[0].plot(t[sel], w["sae_e"][sel], "r", lw=1, label="SAE (E)")
    ax[0].legend(loc="upper right", fontsize=7, ncol=2)
    ax[1].plot(t[sel], w["rbl3_e"][sel], "b", lw=1, label="RBL, column 39 (E)")
    ax[1].plot(t[sel], w["vref_e"][sel], "g", lw=1, label="VREF (E)")
    ax[1].legend(loc="lower right", fontsize=7)
    ax[2].plot(t[sel], w["wd9"][sel], "m", lw=0.8, label="WD9")
    ax[2].plot(t[sel], w["wcs3_e"][sel], "c", lw=0.8, label="WCS3 (E)")
    ax[2].plot(t[sel], w["wbl3_e"][sel], "b", lw=1, label="WBL, column 39 (E)")
    ax[2].legend(loc="upper right", fontsize=7, ncol=3)
    ax[3].plot(t[sel], w["rd9"][sel], "k", lw=1, label="RD9")
    ax[3].plot(t[sel], w["dout9"][sel], "r", lw=0.8, label="DOUT9")
    ax[3].legend(loc="upper right", fontsize=7)
    ax[3].set_xlabel("time [ns]")
    for a in ax:
        a.set_ylabel("V")
        a.grid(alpha=0.3)
    fig.suptitle("poplar-line read-write slot, tt 1.80 V 25 C, 200 MHz\nrun: " + run, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    main()
