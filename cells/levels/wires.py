#!/usr/bin/env python3
"""Wire loads and gate loads shared by the generated levels (macro.py, power.py, drives.py).

The column is drawn (layout/column.py) at a 3.84 um pitch. A drawn column instance carries its
own wire in its extraction; an undrawn column (a gate load or a schematic StrongARM in the
macro) gets the wire that one drawn column's extraction has on each line, COLUMN_WIRE_F
(signoff extract signoff/column.toml column, capacitance only, 2026-12-23: every capacitor on
the net summed). A control line that crosses a column without connecting to it (RCS and WCS of
the other words) is given the same wire, which is more than its crossing alone. Neighbouring
drawn columns couple RBL to RBL by NEIGHBOUR_F (column_x3's extraction): 0.262 fF where two
columns meet VSS to VSS, 0.089 fF where they meet WBL to WBL (WBL to WBL 2.2 fF there).
Wordline resistance stays an estimate: about 1 ohm/um of metal-1 strap. Gate loads come from
tables/out/loads.txt (tables/loads.py sweeps them from the kit's devices). The pre-layout
C_PER_UM (0.15 fF/um) is kept for the lines outside the columns.
"""
import os

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

PITCH_UM = 3.84      # drawn column pitch
R_PER_UM = 1.0       # strapped wordline, ohm/um
C_PER_UM = 0.15e-15  # metal with its neighbours, F/um (lines outside the columns)

# wire of one drawn column on each line, F
COLUMN_WIRE_F = {"SAE": 4.594e-15, "PRE_N": 1.019e-15, "RCS": 3.808e-15, "WCS": 1.971e-15,
                 "WD": 1.510e-15, "RD": 2.696e-15, "VREF": 1.770e-15, "RBL": 8.712e-15,
                 "WBL": 10.553e-15, "RWL": 1.05e-15, "WWL": 1.13e-15}
# RBL to RBL of neighbouring drawn columns, and WBL to WBL, F
NEIGHBOUR_F = {"vss_side": 0.262e-15, "wbl_side": 0.089e-15, "wbl_wbl": 2.2e-15}


def loads():
    """Gate loads of one column on each control line, from tables/out/loads.txt."""
    vals = {}
    with open(os.path.join(ROOT, "tables", "out", "loads.txt")) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            name, val = line.split()[:2]
            vals[name] = float(val)
    return vals


def wordline_ladder(kind, rname, nname, near, far, end_cols=0, n=1, vss="VSS"):
    """The wordline wire of the critical column (as macro.py writes it): from the driver's output
    NEAR at column 0 to column 39's port FAR, 10 segments of 4 columns; each of the first 9 ends
    in 4 columns' gate load and wire (KIND "RWL" or "WWL", tables/out/loads.txt); the last
    segment ends at FAR, where the drawn columns bring their own and END_COLS undrawn columns
    get theirs. N identical lines driven alike as one copy: R / N and C * N. Element names
    R<rname>_<s>, C<rname>_<s>, inner nodes <nname>_<s>. Returns the netlist lines."""
    cg = loads()[kind.lower()] + COLUMN_WIRE_F[kind]
    seg_r = 4 * PITCH_UM * R_PER_UM / n
    out = []
    prev = near
    for s in range(1, 11):
        node = far if s == 10 else f"{nname}_{s}"
        out.append(f"R{rname}_{s} {prev} {node} {seg_r:.4g}")
        if s < 10:
            out.append(f"C{rname}_{s} {node} {vss} {4 * cg * n:.4g}")
        prev = node
    if end_cols:
        out.append(f"C{rname}_end {far} {vss} {end_cols * cg * n:.4g}")
    return out
