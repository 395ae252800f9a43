#!/usr/bin/env python3
"""margin bench (command): read margin either side of VREF after one line of hold, after trim.

architecture.md, bench "margin", with review findings R4, R5 and R8:
  1. At the test condition (this corner's process at 1.80 V and 25 C) the column bench
     benches/retention.sp reads a stored one and a stored zero after one line of hold
     (152 cycles) with WBL opposite, and a DC run of the sense reference gives VREF for all 32
     codes. The pass window is every code whose VREF lies between the one's and the zero's RBL
     at SAE; the code is its centre (TRIM is static: one code per die, picked at test).
  2. At the corner's own supply and temperature, at that code, the same two reads through the
     follower, with all 80 StrongARMs on VREF, give margin1 = VREF - RBL(one) and
     margin0 = RBL(zero) - VREF at SAE, and the StrongARM's decision.
Prints margin_mv (the smaller side; a wrong decision prints its negative margin too),
margin0_mv, margin1_mv, code, window_lo, window_hi, vref_err_mv, sn_v, decisions_ok.
Runs ngspice itself on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR; exits 1 when a
simulation fails or a measure is missing.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HOLD_CYCLES = 152          # one line of hold: a cell written at c4 is read at c-4 of the next line


def fail(msg):
    print("margin: " + msg)
    sys.exit(1)


def inline(text):
    """Replace `.include $ROOT/...` lines by the files' text (signoff does this for decks)."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if m:
            out.append(inline(open(os.path.join(ROOT, m.group(1))).read()))
        else:
            out.append(line)
    return "\n".join(out)


def header(vdd=None, temp=None):
    h = open(os.environ["SIGNOFF_HEADER"]).read()
    if vdd is not None:
        h = re.sub(r"^\.param vdd=.*$", ".param vdd=%g" % vdd, h, flags=re.M)
        h = re.sub(r"^\.temp .*$", ".temp %g" % temp, h, flags=re.M)
    return h + "\n.include " + os.environ["SIGNOFF_NETLIST"] + "\n"


def run(deck, tag):
    d = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(d, tag + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail("ngspice failed on %s (see %s.log)" % (tag, tag))
    vals = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def read(bit, code, vdd=None, temp=None, tag=""):
    text = open(os.path.join(ROOT, "benches", "retention.sp")).read()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.param thold=.*$", ".param thold={%d*tp}" % HOLD_CYCLES, body, flags=re.M)
    body = re.sub(r"^\.param code=.*$", ".param code=%d" % code, body, flags=re.M)
    body = re.sub(r"^\.param bit=.*$", ".param bit=%d" % bit, body, flags=re.M)
    deck = title + "\n" + header(vdd, temp) + inline(body) + "\n"
    v = run(deck, "read%d_%s" % (bit, tag))
    for k in ("rbl_v", "vref_v", "sn_v", "margin_mv", "one_ok"):
        if k not in v:
            fail("read of a %d (%s): no %s printed" % (bit, tag, k))
    return v


def vref_dc(vdd, temp):
    """VREF of the follower for all 32 codes (DC), at the given supply and temperature."""
    src = "\n".join("Vt%d T%d 0 0" % (i, i) for i in range(5))
    loop = []
    for c in range(32):
        for i in range(5):
            loop.append("alter Vt%d dc = %g" % (i, vdd * ((c >> i) & 1)))
        loop.append("op")
        loop.append('echo "vref%d = $&v(VREF)"' % c)
    deck = ("sense reference DC, all codes\n" + header(vdd, temp)
            + inline(".include $ROOT/cells/levels/sense_ref.spice") + "\n"
            + "VDD VDD 0 %g\nIb VDD IBIAS 10u\n%s\n" % (vdd, src)
            + "Xref T0 T1 T2 T3 T4 IBIAS VREF VDD 0 sense_ref\n"
            + ".control\nset num_threads=1\n" + "\n".join(loop) + "\n.endc\n.end\n")
    v = run(deck, "vref_dc")
    out = []
    for c in range(32):
        if "vref%d" % c not in v:
            fail("no DC VREF for code %d" % c)
        out.append(v["vref%d" % c])
    return out


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    # 1. the code, at the test condition
    mid = 16
    one = read(1, mid, 1.8, 25, "test")
    zero = read(0, mid, 1.8, 25, "test")
    vref = vref_dc(1.8, 25)
    passing = [c for c in range(32) if one["rbl_v"] < vref[c] < zero["rbl_v"]]
    if not passing:
        print("window_lo = -1\nwindow_hi = -1")
        fail("no code passes at the test condition: RBL one %.3f V, zero %.3f V, VREF %.3f..%.3f V"
             % (one["rbl_v"], zero["rbl_v"], vref[0], vref[-1]))
    lo, hi = min(passing), max(passing)
    code = (lo + hi + 1) // 2 if (lo + hi) % 2 else (lo + hi) // 2
    # 2. the reads at the corner, at that code
    one = read(1, code, tag="corner")
    zero = read(0, code, tag="corner")
    vref_c = vref_dc(vdd, temp)[code]
    m1, m0 = one["margin_mv"], zero["margin_mv"]
    ok = int(one["one_ok"] > 0.5 and zero["one_ok"] > 0.5)
    print("code = %d" % code)
    print("window_lo = %d" % lo)
    print("window_hi = %d" % hi)
    print("margin1_mv = %.1f" % m1)
    print("margin0_mv = %.1f" % m0)
    print("margin_mv = %.1f" % min(m0, m1))
    print("vref_err_mv = %.2f" % (1e3 * max(abs(one["vref_v"] - vref_c), abs(zero["vref_v"] - vref_c))))
    print("sn_v = %.3f" % one["sn_v"])
    print("rbl_one_v = %.3f" % one["rbl_v"])
    print("rbl_zero_v = %.3f" % zero["rbl_v"])
    print("decisions_ok = %d" % ok)


if __name__ == "__main__":
    main()
