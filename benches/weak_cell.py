#!/usr/bin/env python3
"""weak_cell bench (command): the margin bench's read with the worst cell of the macro's 1600.

The margin bench reads nominal cells. This bench asks whether a cell at the tail of the kit's
threshold mismatch still reads correctly at the code that the test picks on nominal cells:
  1. The code, exactly as benches/margin.py picks it: at the test condition (this corner's process
     at 1.80 V and 25 C), nominal cells, the centre of the window of codes whose VREF lies between
     the RBL of a stored one and of a stored zero after one line of hold.
  2. At the corner's own supply and temperature, at that code, through the follower with all 80
     StrongARMs on VREF (benches/retention.sp, one line of hold, WBL opposite):
     - a stored one read from a WEAK cell (row 0 only is benches/gc3t_weak.spice): MS and MR each
       at the worst-of-1600 threshold shift upward; MW at the same shift in the direction that
       lowers the one at the read. MW's threshold acts two ways (a higher one writes a lower one, a
       lower one leaks it away faster with WBL at 0), so both directions are read and the worse
       is kept (mw_dir = +1: MW's threshold raised, -1: lowered);
     - a stored zero next to the worst leakers: all 20 cells are the fixture with every threshold
       at the same shift DOWNWARD. Row 0 holds the zero (its MW leaks WBL's VDD into SN during the
       hold, its MS conducts more at the raised SN); rows 1..19 hold ones and leak RBL away
       through their off MR. All 20 at the worst of 1600 at once is a bound, not a likely column.
  3. The sense offset: the StrongARM in the simulation is nominal, so each margin is reduced by
     three times the specification's sense offset limit (sense_offset, sigma <= 10 mV): 30 mV
     (review R16).
The output latch starts opposite the expected bit (review R12), so a wrong decision makes that
read's margin negative and weak_ok 0.
Prints weak_margin1_mv (VREF - RBL of the weak one at SAE, less 30 mV), margin0_mv (RBL of the
zero - VREF, less 30 mV), code, sn_v (the weak cell's storage node at the read, for the MW
direction kept; measured at SAE as benches/retention.sp does, where RWL's rise has lifted SN
above its stored level: with the earlier 0.42/0.15 MW alone at +179 mV at fs, 0.69 V at SAE
against 0.61 V just before the read), weak_ok (1 when both margins are > 0 and both decisions right), and for the log:
the sigmas and shifts, both MW directions' raw margins, the raw zero margin, the RBL levels, the
two kept reads' hold figures (as margin.py's hold0_mv, hold1_mv), the charge drawn from VREF and
SAE in the weak one's read, and decisions_ok (the nominal latch's own decisions in the two kept
reads; weak_ok needs it too).
The code is picked by benches/trim_pick.py, as in benches/margin.py, and the reads are margin.py's
deck (benches/retention.sp: the other 79 read paths as load copies, the IP's own drivers, reviews
R10, R24, R25). rbl_weak_one_v and rbl_zero_v (RBL at SAE's start, V) are for the trim (R26).
Runs ngspice itself on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR (benches/ngrun.py); exits 1 when a simulation fails, a measure is missing or the fixture's sizes differ
from cells/gc3t.spice.

Mismatch numbers (kit sky130A, $PDK_ROOT/sky130A/libs.tech/combined/continuous):
  models_fet.spice, .subckt sky130_fd_pr__nfet_01v8: delvto = swx_vth * f(w, l), with
    swx_vth containing sw_mm_vth0_sky130_fd_pr__nfet_01v8 * mismatch_factor * MC_MM_SWITCH
    * AGAUSS(0,1,1) / sqrt(l*w*mult), and
    f(w, l) = (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999)  (w, l in um,
    the kit sets .option scale=1.0u), so the size factor multiplies the mismatch term too;
  models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 (one device, V um;
    "between two devices: constant * sqrt(2/dimension)"); mismatch_factor = 1.
  One device's threshold sigma = 3.356 mV um / sqrt(W L) * f(w, l):
    MW 1.0/0.15:  3.356 / sqrt(0.150) =  8.67 mV, f = 1.419 * 1.210 * 1.372 = 2.356 -> 20.4 mV
    MS 1.26/0.35: 3.356 / sqrt(0.441) =  5.05 mV, f = 1.175 * 1.159 * 1.126 = 1.534 -> 7.75 mV
    MR 0.42/0.15: 3.356 / sqrt(0.063) = 13.37 mV, f = 1.419 * 1.548 * 1.888 = 4.147 -> 55.4 mV
  (A throwaway check drew 300 instances of each of the earlier sizes with MC_MM_SWITCH = 1 at tt
  and read their delvto: sample sigma 55.0 mV at 0.42/0.15 and 10.87 mV at 0.84/0.35, against
  55.4 and 10.9 mV from the formula.)
  Worst of 1600 cells, one-sided: z = Phi^-1(1 - 1/1600) = 3.227, the shift that one cell of the
  1600 is expected to pass (expected count beyond it = 1). The median of the largest of 1600
  draws is 3.331 sigma; 3.227 is kept as the brief's "about 3.2 sigma".
    MW: 3.227 * 20.41 = 65.9 mV;  MS: 3.227 * 7.75 = 25.0 mV;  MR: 3.227 * 55.45 = 178.9 mV.
  Putting all three devices of one cell at 3.227 sigma at once is pessimistic: the three draws
  are independent, and a cell with all three that far out is far rarer than 1 in 1600.
  (These are computed below from the sizes read from cells/gc3t.spice.)
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import margin  # noqa: E402  (benches/margin.py: deck_body, read, same_die)
import ngrun  # noqa: E402
import trim_pick  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))  # own path: model/params.py imports this file
N_CELLS = 1600                 # 2 halves x 20 rows x 40 columns
Z_WORST = 3.227                # Phi^-1(1 - 1/1600) = 3.2272
A_VT_MV_UM = 3.356             # sw_mm_vth0_sky130_fd_pr__nfet_01v8 (models_global.spice), mV um
OFFSET_SPEC_MV = 10.0          # specification: sense_offset sigma <= 10 mV
OFFSET_ALLOW_MV = 3 * OFFSET_SPEC_MV   # taken off each margin (review R16)


def fail(msg):
    ngrun.fail("weak_cell", msg)


def sigma_vt_mv(w, l):
    """One nfet_01v8's threshold sigma, the kit's formula (w, l in um)."""
    f = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return A_VT_MV_UM / math.sqrt(w * l) * f


DEV = re.compile(r"^X(M[WSR])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8)\s+(.*?)\s*$",
                 re.M)


def devices(path):
    """MW, MS, MR of a cell file: (drain, source, bulk, model, parameters) and (w, l)."""
    out = {}
    for m in DEV.finditer(open(path).read()):
        name, d, g, s, b, model, params = m.groups()
        p = dict(kv.split("=") for kv in params.split())
        out[name] = ((d, s, b, model, tuple(sorted(p.items()))), (float(p["w"]), float(p["l"])))
    if sorted(out) != ["MR", "MS", "MW"]:
        fail("%s: expected XMW, XMS, XMR as nfet_01v8, found %s" % (path, sorted(out)))
    return out


def fixture():
    """The fixture's text, after checking that its devices are gc3t's; and the shifts in V."""
    cell = devices(os.path.join(ROOT, "cells", "gc3t.spice"))
    path = os.path.join(ROOT, "benches", "gc3t_weak.spice")
    fix = devices(path)
    for k in ("MW", "MS", "MR"):
        if cell[k][0] != fix[k][0]:
            fail("benches/gc3t_weak.spice X%s differs from cells/gc3t.spice: %s against %s"
                 % (k, fix[k][0], cell[k][0]))
    sig = {k: sigma_vt_mv(*cell[k][1]) for k in cell}
    shift = {k: Z_WORST * sig[k] / 1000.0 for k in sig}
    return open(path).read(), sig, shift


def read_cells(bit, code, cells, fix_text, tag):
    """benches/retention.sp as margin.read builds it (one line of hold, the code, the bit), at the
    corner's supply and temperature, with the rows in `cells` (row -> (dvw, dvs, dvr) in V) made
    gc3t_weak with those gate shifts."""
    title, body = margin.deck_body(bit, code)
    done = []

    def swap(m):
        row = int(m.group(2))
        if row not in cells:
            return m.group(0)
        done.append(row)
        return "%s gc3t_weak dvw=%.4f dvs=%.4f dvr=%.4f" % ((m.group(1),) + tuple(cells[row]))

    body = re.sub(r"^(Xc(\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)\s+gc3t\s*$", swap, body, flags=re.M)
    if sorted(done) != sorted(cells):
        fail("column: cell rows %s not found as gc3t instances" % sorted(set(cells) - set(done)))
    # the weak cells need the schematic column; it gets the drawn column's wire from its
    # extraction (signoff extract signoff/column.toml column: RBL 8.71 fF, WBL 10.55 fF)
    body, n = re.subn(r"(?m)^\.ends column\s*$", "Crbl_wire RBL VSS 8.71f\nCwbl_wire WBL VSS 10.55f\n.ends column", body)
    if n != 1:
        fail("column: no single .ends column to add the extracted wire to")
    deck = title + "\n" + ngrun.header() + ngrun.fixtures(margin.FIXTURES) + fix_text + "\n" + body + "\n"
    v = ngrun.run("weak_cell", deck, "weak%d_%s" % (bit, tag))
    for k in margin.READ_KEYS:
        if k not in v:
            fail("read of a %d (%s): no %s printed" % (bit, tag, k))
    return v


def main():
    fix_text, sig, shift = fixture()
    # 1. the code, at the test condition, nominal cells: as benches/margin.py picks it
    code, lo, hi, _, _ = trim_pick.pick(margin.read, margin.same_die, fail)
    # 2. at the corner: a weak one (row 0), both MW directions; a zero among leaky cells
    ones = {}
    for mw_dir in (1, -1):
        ones[mw_dir] = read_cells(1, code, {0: (mw_dir * shift["MW"], shift["MS"], shift["MR"])},
                                  fix_text, "mw%+d" % mw_dir)
    mw_dir = min(ones, key=lambda d: ones[d]["margin_mv"])
    weak = ones[mw_dir]
    leaky = (-shift["MW"], -shift["MS"], -shift["MR"])
    zero = read_cells(0, code, {r: leaky for r in range(20)}, fix_text, "leaky")
    # 3. the sense offset allowance
    m1 = weak["margin_mv"] - OFFSET_ALLOW_MV
    m0 = zero["margin_mv"] - OFFSET_ALLOW_MV
    for k in ("MW", "MS", "MR"):
        print("sigma_%s_mv = %.2f" % (k.lower(), sig[k]))
        print("shift_%s_mv = %.1f" % (k.lower(), 1000 * shift[k]))
    print("offset_allow_mv = %.1f" % OFFSET_ALLOW_MV)
    print("window_lo = %d" % lo)
    print("window_hi = %d" % hi)
    print("weak1_mwup_raw_mv = %.1f" % ones[1]["margin_mv"])
    print("weak1_mwdown_raw_mv = %.1f" % ones[-1]["margin_mv"])
    print("sn_mwup_v = %.3f" % ones[1]["sn_v"])
    print("sn_mwdown_v = %.3f" % ones[-1]["sn_v"])
    print("mw_dir = %d" % mw_dir)
    # the weak one's and the zero's RBL at SAE, for the trim's window (review R26)
    print("rbl_weak_one_v = %.4f" % weak["rbl_v"])
    print("rbl_zero_v = %.4f" % zero["rbl_v"])
    print("vref_v = %.3f" % weak["vref_v"])
    print("sn_zero_v = %.3f" % zero["sn_v"])
    print("margin0_raw_mv = %.1f" % zero["margin_mv"])
    print("hold_weak1_mv = %.1f" % weak["hold_mv"])
    print("hold_zero_mv = %.1f" % zero["hold_mv"])
    for k in ("vref", "sae"):
        print("q_%s_fc = %.2f" % (k, weak["q_%s_fc" % k]))
        print("q_%s1_fc = %.3f" % (k, weak["q_%s1_fc" % k]))
        print("q_%s_ratio = %.2f" % (k, weak["q_%s_fc" % k] / weak["q_%s1_fc" % k]))
    dec_ok = int(weak["one_ok"] > 0.5 and zero["one_ok"] > 0.5)
    print("decisions_ok = %d" % dec_ok)
    print("code = %d" % code)
    print("sn_v = %.3f" % weak["sn_v"])
    print("weak_margin1_mv = %.1f" % m1)
    print("margin0_mv = %.1f" % m0)
    print("weak_ok = %d" % int(m1 > 0 and m0 > 0 and dec_ok))


if __name__ == "__main__":
    main()
