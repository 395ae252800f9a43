#!/usr/bin/env python3
"""Writes cells/levels/power.spice: the whole macro of poplar-line for the power bench
(architecture.md, bench "power"; design review R9). Generated output is committed beside this
script; rerun it after a change of the schedule, the wire estimate or tables/out/loads.txt.

All 80 columns (10 bits x 4 words x 2 halves; physical column c = 4b + w of a half, so bit b's
four columns sit on wordline segment b + 1) with their full periphery as transistors: precharge,
StrongARM, output latch, RD driver, data latch. Each column has as gc3t transistors only the
cells of the rows that 4 pre-roll and 40 measured cycles access: half-local rows 0..5 (rtl/seq.sv
from reset: half E reads rows 0..5 at edges 156, 164, .., 196 and writes rows 0..4 at 164..196;
half O reads rows 0..4 at 160..192 and row 5 from edge 200, and writes rows 0..3 at 168..192 and
row 4 from edge 200). The other 14 rows' cells are loads:
  - on their wordlines, the cell gates of tables/out/loads.txt on each segment (4 columns a
    segment): rwl = MR gate, wwl = MW gate;
  - on RBL and WBL, 14 idle cells as one capacitor each. loads.txt has no drain loads; the
    numbers are from a throwaway transient at tt of idle gc3t cells of cells/gc3t.spice with MW
    1.0/0.15 and MR 0.42/0.15 (WWL = RWL = 0, one with a one on SN, one with a zero), charge over
    the swing: 0.292 fF a cell on RBL (1.8 -> 1.0 V), 0.738 fF a cell on WBL (0 <-> 1.8 V), so
    RBL_IDLE_F = 4.09 fF and WBL_IDLE_F = 10.33 fF. Rerun that check when the cell changes.
All 80 wordline drivers with the wordline RC ladder of macro.py (10 segments). Every control line
and bus has its transistor driver (review R9), and the sequencer's bridges drive only transistor
inputs: ctl_buf for PRE_N, SAE, RCS[w] of each half and for the ten WD[b] buses; wl_driver
(WSW AND CLK) for the eight WCS lines; RD[b] driven only by its 8 rd_drivers. Beyond macro.py,
REN and WEN of each half (20 wl_driver EN gates each) get a ctl_buf, and CLK reaches the eight
WCS gates through a ctl_buf: macro.py drives those lines from the bridge and the clock source,
whose charge no supply would count here.
Supplies, one per block group, so that the bench prints each block's share:
  VDD_COL  column periphery of the 80 columns (cells have no supply pin)
  VDD_WL   80 wordline drivers and the 8 WCS gates
  VDD_CTL  PRE_N, SAE and RCS[w] buffers of both halves
  VDD_WD   the ten WD[b] bus buffers
  VDD_CLK  the buffers beyond macro.py: REN and WEN of both halves, CLK to the WCS gates
  VDD_REF  ladder, follower and the 10 uA bias (the bench feeds IBIAS from VDD_REF)
The sequencer's bridges are levels set by {vdd} and draw nothing.
Nothing that switches differently is merged: every column is its own instance.
"""
import os

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")

# Pre-layout wire estimate, as macro.py: column pitch 4.8 um, about 1 ohm/um of strapped
# wordline, about 0.15 fF/um with neighbours. A half is 40 columns, 192 um wide.
PITCH_UM = 4.8
R_PER_UM = 1.0
C_PER_UM = 0.15e-15
ROWS = 6                 # half-local rows 0..5 accessed in 4 pre-roll + 40 cycles
RBL_IDLE_F = 14 * 0.292e-15
WBL_IDLE_F = 14 * 0.738e-15


def loads():
    vals = {}
    with open(os.path.join(ROOT, "tables", "out", "loads.txt")) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            name, val = line.split()[:2]
            vals[name] = float(val)
    return vals


def wrap(first, items, n=12):
    out = []
    for i in range(0, len(items), n):
        out.append((first if i == 0 else "+ ") + " ".join(items[i:i + n]))
    return out


def column_subckt():
    rw = ["RWL%d" % r for r in range(ROWS)]
    ww = ["WWL%d" % r for r in range(ROWS)]
    o = ["* power_col: one column with its whole periphery, the cells of rows 0..%d as transistors"
         % (ROWS - 1),
         "* and the other 14 rows' cells as their drain loads on RBL and WBL (see power.py).",
         "* Wire as column.spice: 50 um of metal each on RBL and WBL, 7.5 fF."]
    o += wrap(".subckt power_col ", ["PRE_N", "SAE", "VREF", "RCS", "RD", "WD", "WCS", "RBL", "WBL", "Q"]
              + rw + ww + ["VDD", "VSS"])
    o += ["Xpre PRE_N RBL VDD rbl_precharge",
          "Xsa SAE RBL VREF OUTP OUTN VDD VSS strongarm",
          "Xol OUTP OUTN Q VDD VSS sense_latch",
          "Xrd Q RCS RD VDD VSS rd_driver",
          "Xwl WD WCS WBL VDD VSS wbl_latch"]
    for r in range(ROWS):
        o.append("Xc%d WWL%d WBL RWL%d RBL VSS gc3t" % (r, r, r))
    o += ["Crbl_wire RBL VSS 7.5f", "Cwbl_wire WBL VSS 7.5f",
          "Crbl_idle RBL VSS %.4g ; 14 idle MR drains" % RBL_IDLE_F,
          "Cwbl_idle WBL VSS %.4g ; 14 idle MW drains" % WBL_IDLE_F,
          ".ends power_col"]
    return o


def main():
    ld = loads()
    seg_r = 4 * PITCH_UM * R_PER_UM
    seg_cw = 4 * PITCH_UM * C_PER_UM
    cw = 40 * PITCH_UM * C_PER_UM    # a control line across the 40 columns of a half
    out = []
    w = out.append
    w("* power: the whole macro of poplar-line for the power bench. Generated by")
    w("* cells/levels/power.py from tables/out/loads.txt; edit the script, not this file.")
    w(f"* Wire: column pitch {PITCH_UM} um, {R_PER_UM} ohm/um, {C_PER_UM*1e15:.2f} fF/um (pre-layout estimate).")
    w("* Loads of the rows not accessed: wordline gates rwl %.4g F, wwl %.4g F a cell (loads.txt);"
      % (ld["rwl"], ld["wwl"]))
    w("* RBL %.4g F, WBL %.4g F for 14 idle cells a column (power.py)." % (RBL_IDLE_F, WBL_IDLE_F))
    w("* Probes: RD<b>, WBL<c>_<h>, RBL<c>_<h>, Q<c>_<h>, cell storage node xcol<c>_<h>.xc<r>.sn.")
    out += column_subckt()
    w("")
    ports = (["CLK", "RST_N"] + ["DIN%d" % b for b in range(10)] + ["DOUT%d" % b for b in range(10)]
             + ["T0", "T1", "T2", "T3", "T4", "IBIAS", "VDD_COL", "VDD_WL", "VDD_CTL", "VDD_WD", "VDD_CLK",
                "VDD_REF", "VSS"])
    out += wrap(".subckt power ", ports)
    seqports = (["CLK", "RST_N"] + ["DIN%d" % b for b in range(10)] + ["RD%d" % b for b in range(10)]
                + ["s_WD%d" % b for b in range(10)] + ["DOUT%d" % b for b in range(10)])
    for h in "EO":
        seqports += ["s_PRE_N_" + h, "s_REN_" + h, "s_SAE_" + h, "s_WEN_" + h]
        seqports += ["s_RSEL%d_%s" % (i, h) for i in range(20)] + ["s_WSEL%d_%s" % (i, h) for i in range(20)]
        seqports += ["s_RCS%d_%s" % (i, h) for i in range(4)] + ["s_WSW%d_%s" % (i, h) for i in range(4)]
    seqports += ["VDD_CTL", "VSS"]
    out += wrap("Xseq ", seqports)
    w("+ seq_cosim10")
    w("* sense reference; VREF wire to each half (about 150 um, 150 ohm, 25 fF), as macro.py")
    w("Xref T0 T1 T2 T3 T4 IBIAS VREF VDD_REF VSS sense_ref")
    w("Rvref_e VREF VREF_E 150\nCvref_e VREF_E VSS 12f\nRvref_o VREF VREF_O 150\nCvref_o VREF_O VSS 12f")
    w("* CLK to the eight WCS gates of both halves through a buffer (200 um of wire, 30 fF)")
    w("Xbclk CLK CLKI VDD_CLK VSS ctl_buf\nCclki CLKI VSS 30f")
    w("* WD[b] from the input register through its buffer, over both halves (200 um: 200 ohm, 30 fF);")
    w("* RD[b]: 8 tri-state drivers (4 words x 2 halves) to the output register (200 um, 30 fF)")
    for b in range(10):
        w(f"Xbwd{b} s_WD{b} WDN{b} VDD_WD VSS ctl_buf\nCwd{b}a WDN{b} VSS 15f\nRwd{b} WDN{b} WD{b} 200\n"
          f"Cwd{b}b WD{b} VSS 15f")
        w(f"Crd{b} RD{b} VSS 30f")
    for h in "EO":
        w(f"* ---------------- half {h} ----------------")
        w(f"* control lines: buffer, {40 * PITCH_UM:g} um of wire across the half; REN/WEN along the 20 drivers (50 um)")
        for sig in ["PRE_N", "SAE"] + ["RCS%d" % i for i in range(4)]:
            w(f"Xb{sig}_{h} s_{sig}_{h} {sig}_{h} VDD_CTL VSS ctl_buf")
            w(f"Cw{sig}_{h} {sig}_{h} VSS {cw:.4g}")
        for sig in ("REN", "WEN"):
            w(f"Xb{sig}_{h} s_{sig}_{h} {sig}_{h} VDD_CLK VSS ctl_buf")
            w(f"Cw{sig}_{h} {sig}_{h} VSS {50 * C_PER_UM:.4g}")
        for i in range(4):
            w(f"Xwcs{i}_{h} s_WSW{i}_{h} CLKI WCS{i}_{h} VDD_WL VSS wl_driver")
            w(f"CwWCS{i}_{h} WCS{i}_{h} VSS {cw:.4g}")
        # wordlines: driver at column 0, 10 segments (one per bit group of 4 columns); rows
        # 0..5 carry their cells as transistors, the other rows their gate loads
        for kind, en, sel, cg in (("RWL", "REN", "RSEL", ld["rwl"]), ("WWL", "WEN", "WSEL", ld["wwl"])):
            for i in range(20):
                w(f"X{kind.lower()}{i}_{h} s_{sel}{i}_{h} {en}_{h} {kind}{i}_{h}_0 VDD_WL VSS wl_driver")
                for s in range(1, 11):
                    w(f"R{kind.lower()}{i}_{h}_{s} {kind}{i}_{h}_{s - 1} {kind}{i}_{h}_{s} {seg_r:.4g}")
                    c = seg_cw + (0 if i < ROWS else 4 * cg)
                    w(f"C{kind.lower()}{i}_{h}_{s} {kind}{i}_{h}_{s} VSS {c:.4g}")
        for b in range(10):
            rw = " ".join(f"RWL{r}_{h}_{b + 1}" for r in range(ROWS))
            ww = " ".join(f"WWL{r}_{h}_{b + 1}" for r in range(ROWS))
            for wd in range(4):
                c = 4 * b + wd
                w(f"Xcol{c}_{h} PRE_N_{h} SAE_{h} VREF_{h} RCS{wd}_{h} RD{b} WD{b} WCS{wd}_{h} "
                  f"RBL{c}_{h} WBL{c}_{h} Q{c}_{h}")
                w(f"+ {rw} {ww} VDD_COL VSS power_col")
    w(".ends power")
    with open(os.path.join(ROOT, "cells", "levels", "power.spice"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
