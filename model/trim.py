#!/usr/bin/env python3
"""Production trim procedure: the code at the centre of the worst cell's window, on the model.

Design review R15, R23, R26; architecture.md, "Organisation", the sense reference. TRIM is
static: one code per die, picked at test (the die's process at 1.80 V, 25 C) and held over
1.62..1.98 V and -20..85 C.

  1. The patterns. March C- and checkerboard over the macro's 40 rows and four words, run as
     the macro runs them: each line written is read one line later, the rings fixing the address
     order (reads(), below). Each read is classed by what the pattern decides: the stored bit,
     the row slots of its hold with WBL opposite the stored bit, the ones among the other 19
     cells on its RBL, and its neighbour columns holding the opposite bit.
  2. The test condition. The code swept 0..31 at 1.80 V, 25 C over every read class, nominal
     cell and worst-of-1,600 cell: what the tester sees (test_sweep()).
  3. The window (R26). For each hold (one line, 152 cycles of 5 ns; 4 us, the longest that the
     datasheet states: the stretch row retention_4us), the intersection over the supply and
     temperature range of the one's edge (RBL of a stored one plus the guard) and the zero's
     edge (RBL of a stored zero less the guard), the guard being 3 offset sigmas plus the VREF
     error; for the nominal cell (sigma 0) and the worst of 1,600 (sigma 3.227). Edges in codes
     by VREF(code) at each supply and temperature, and in volts at the test condition.
  4. The code: the one nearest the worst cell's window centre, over both holds when both hold a
     window, else over one line alone (the 4 us hold is then reported unmet). Where the centre
     lies outside the ladder it says so and by how much the ladder would move to centre it.

The model (model/read_model.py, ReadModel) gives rbl_one and rbl_zero with WBL opposite for the
whole hold and 19 ones leaking the unread RBL, as the margin bench reads. A read whose hold saw
WBL opposite in k of 19 slots is evaluated at k/19 of the hold (the droop with WBL equal to the
bit is taken as none). The leaking count and the neighbour columns are not in the model: every
zero is read at 19 leakers, and the neighbour coupling that checkerboard brings (a zero between
two ones) is judged by the neighbour bench on column_x3's extraction, not here.
"""
import argparse
import importlib.util
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEST_VDD, TEST_TEMP = 1.80, 25.0
TCLK = 5e-9                      # 200 MHz
LINE_CYCLES = 152                # a cell written at c4 is read at c-4 of the next line
HOLDS = (("line", LINE_CYCLES * TCLK), ("4us", 4e-6))
Z_WORST = 3.227                  # Phi^-1(1 - 1/1600)
N_CODES = 32
ROWS, WORDS, BITS = 40, 4, 10
SLOTS = ROWS // 2 - 1            # row slots of a half between a cell's write and its read
VDDS = (1.62, 1.71, 1.80, 1.89, 1.98)
TEMPS = (-20.0, 0.0, 25.0, 55.0, 85.0)


class TrimError(Exception):
    """The procedure can not give a code: empty window, a model figure that is not a number."""


# ---- patterns ----

def march_c():
    """March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); (r0). Each element is
    one line of the delay line, whose rings fix the address order: the down elements run up.
    Lines of the whole array: lines[L][row][word] (every bit of a word the same)."""
    return [[[v] * WORDS for _ in range(ROWS)] for v in (0, 1, 0, 1, 0, 0)]


def checkerboard():
    """Checkerboard and its complement on alternate lines: (row in its half + physical column)
    mod 2 (physical column 4b + w, so the word's parity); the half's rows drawn in order."""
    return [[[(r // 2 + w + line) % 2 for w in range(WORDS)] for r in range(ROWS)]
            for line in range(5)]


PATTERNS = (("march", march_c), ("checkerboard", checkerboard))


def reads(lines):
    """Every read of a pattern (line L read during line L+1): a list of dicts with bit, opp
    (row slots of the hold with WBL opposite the bit, of SLOTS), leakers (ones among the other
    19 cells of the column's half at the read) and nbr_opp (neighbour columns, same row, holding
    the opposite bit). Schedule (architecture.md): row r is written in its slot of line L; the
    half's latches then hold rows r+2, r+4, .. (line L) and 0, 2, .. (line L+1), and row r is
    read in the slot of row r-2 of line L+1, which is written meanwhile (counted as written)."""
    out = []
    for L in range(len(lines) - 1):
        old, new = lines[L], lines[L + 1]
        for r in range(ROWS):
            for w in range(WORDS):
                bit = old[r][w]
                opp = 0
                for k in range(1, SLOTS + 1):
                    rr = r + 2 * k
                    wbl = old[rr][w] if rr < ROWS else new[rr - ROWS][w]
                    opp += wbl != bit
                leak = sum((new if rr < r else old)[rr][w] for rr in range(r % 2, ROWS, 2) if rr != r)
                # an inner column's neighbours: physical columns 4b+w-1 and 4b+w+1
                nbr = sum(old[r][(w + d) % WORDS] != bit for d in (-1, 1))
                out.append({"bit": bit, "opp": opp, "leakers": leak, "nbr_opp": nbr})
    return out


def classes(rds):
    """Distinct (bit, opp) read classes: what the model can tell apart."""
    return sorted({(d["bit"], d["opp"]) for d in rds})


def pattern_summary(rds):
    ones = [d for d in rds if d["bit"] == 1]
    zeros = [d for d in rds if d["bit"] == 0]
    return {"reads1": len(ones), "reads0": len(zeros),
            "opp1_max": max(d["opp"] for d in ones), "opp0_max": max(d["opp"] for d in zeros),
            "leakers0_max": max(d["leakers"] for d in zeros),
            "nbr_opp0_max": max(d["nbr_opp"] for d in zeros)}


# ---- the model's figures ----

def number(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise TrimError("%s is not a number: %r" % (what, x))
    if not math.isfinite(v):
        raise TrimError("%s is not a number: %r" % (what, x))
    return v


def rbl(model, bit, vdd, temp, hold_s, sigma):
    f = model.rbl_one if bit else model.rbl_zero
    return number(f(vdd, temp, hold_s, sigma=sigma),
                  "rbl_%s(%g V, %g C, %.3g s, sigma %g)" % ("one" if bit else "zero", vdd, temp, hold_s, sigma))


def vref_table(model, vdd, temp):
    """VREF of codes 0..31; stops unless it rises with the code."""
    v = [number(model.vref(c, vdd, temp), "vref(%d, %g V, %g C)" % (c, vdd, temp)) for c in range(N_CODES)]
    if any(b <= a for a, b in zip(v, v[1:])):
        raise TrimError("vref at %g V, %g C does not rise with the code" % (vdd, temp))
    return v


def to_code(v, table):
    """Continuous code of VREF v: linear between codes, beyond the ends at the end steps."""
    if v <= table[0]:
        return (v - table[0]) / (table[1] - table[0])
    if v >= table[-1]:
        return N_CODES - 1 + (v - table[-1]) / (table[-1] - table[-2])
    for c in range(N_CODES - 1):
        if v <= table[c + 1]:
            return c + (v - table[c]) / (table[c + 1] - table[c])


def to_volts(code, table):
    """VREF at a continuous code (the inverse of to_code)."""
    if code <= 0:
        return table[0] + code * (table[1] - table[0])
    if code >= N_CODES - 1:
        return table[-1] + (code - N_CODES + 1) * (table[-1] - table[-2])
    c = int(code)
    return table[c] + (code - c) * (table[c + 1] - table[c])


def guard(model):
    """3 offset sigmas plus the VREF error, off each side (R26)."""
    return 3 * number(model.offset_sigma_v, "offset_sigma_v") + number(model.vref_err_v, "vref_err_v")


# ---- the window ----

def window(model, cls, hold_s, sigma, points):
    """Edges over POINTS ((vdd, temp) pairs) and read classes CLS: lo/hi as continuous codes,
    each with its binding point; the integer codes that pass at every point (lo, hi) or None.
    A code passes where VREF - RBL(one) and RBL(zero) - VREF are both at least the guard."""
    g = guard(model)
    lo = (-math.inf, None)
    hi = (math.inf, None)
    ok = [True] * N_CODES
    for vdd, temp in points:
        tab = vref_table(model, vdd, temp)
        for bit, opp in cls:
            h = hold_s * opp / SLOTS
            v = rbl(model, bit, vdd, temp, h, sigma)
            where = {"vdd": vdd, "temp": temp, "bit": bit, "opp": opp, "rbl_v": v}
            if bit:
                e = to_code(v + g, tab)
                if e > lo[0]:
                    lo = (e, where)
                for c in range(N_CODES):
                    ok[c] &= tab[c] - v >= g
            else:
                e = to_code(v - g, tab)
                if e < hi[0]:
                    hi = (e, where)
                for c in range(N_CODES):
                    ok[c] &= v - tab[c] >= g
    good = [c for c in range(N_CODES) if ok[c]]
    test_tab = vref_table(model, TEST_VDD, TEST_TEMP)
    return {"lo_code": lo[0], "hi_code": hi[0], "lo_at": lo[1], "hi_at": hi[1],
            "lo_v": to_volts(lo[0], test_tab), "hi_v": to_volts(hi[0], test_tab),
            "codes": (min(good), max(good)) if good else None,
            "empty": lo[0] > hi[0], "guard_v": g, "sigma": sigma, "hold_s": hold_s}


def range_points(model):
    """The supply and temperature grid over the model's operating range (ends included)."""
    (v0, v1), (t0, t1) = model.vdd_range, model.temp_range
    vdds = sorted({v0, v1} | {v for v in VDDS if v0 <= v <= v1})
    temps = sorted({t0, t1} | {t for t in TEMPS if t0 <= t <= t1})
    return [(v, t) for v in vdds for t in temps]


def test_sweep(model, cls, hold_s, sigma):
    """The code sweep at the test condition: the codes that pass every read class."""
    return window(model, cls, hold_s, sigma, [(TEST_VDD, TEST_TEMP)])


def ladder_move(model, centre):
    """Where the ladder would sit with the centre at its middle code: (shift, new ends) in VDD."""
    tab = vref_table(model, TEST_VDD, TEST_TEMP)
    f0, f1 = tab[0] / TEST_VDD, tab[-1] / TEST_VDD
    fc = to_volts(centre, tab) / TEST_VDD
    shift = fc - (f0 + f1) / 2
    return shift, (f0 + shift, f1 + shift), (f0, f1)


def pick_code(model, holds=HOLDS, z=Z_WORST, patterns=PATTERNS):
    """The procedure on MODEL (a ReadModel at the die's process). Returns a dict: code, centre
    (continuous code), centre_v, lo_code, hi_code, lo_v, hi_v (the worst cell's window the code
    is picked on, volts at the test condition), window_codes (integer lo, hi), on (the holds it
    spans), windows[(hold, cell)] for every hold and cell ('nominal', 'worst'), test[...] the
    test-condition sweeps, patterns (their summaries), notes. Raises TrimError when the one-line
    worst-cell window is empty or no code of the ladder lies in it."""
    rds = []
    summ = {}
    for name, gen in patterns:
        r = reads(gen())
        summ[name] = pattern_summary(r)
        rds += r
    cls = classes(rds)
    pts = range_points(model)
    wins, test = {}, {}
    for hname, h in holds:
        for cell, s in (("nominal", 0.0), ("worst", z)):
            wins[(hname, cell)] = window(model, cls, h, s, pts)
            test[(hname, cell)] = test_sweep(model, cls, h, s)
    notes = []
    first = holds[0][0]
    base = wins[(first, "worst")]
    if base["empty"]:
        raise TrimError("worst-cell window empty at the %s hold: one's edge code %.2f (%s) above "
                        "zero's edge code %.2f (%s)" % (first, base["lo_code"], where(base["lo_at"]),
                                                        base["hi_code"], where(base["hi_at"])))
    lo, hi, on = base["lo_code"], base["hi_code"], [first]
    for hname, _ in holds[1:]:
        w = wins[(hname, "worst")]
        if w["empty"] or max(lo, w["lo_code"]) > min(hi, w["hi_code"]):
            notes.append("no worst-cell window at the %s hold together with the %s hold: picked on "
                         "the %s hold alone; the %s hold is not met at this process" % (hname, first, first, hname))
        else:
            lo, hi = max(lo, w["lo_code"]), min(hi, w["hi_code"])
            on.append(hname)
    centre = (lo + hi) / 2
    code = min(N_CODES - 1, max(0, int(math.floor(centre + 0.5))))
    if not (0 <= centre <= N_CODES - 1):
        shift, new, old = ladder_move(model, centre)
        notes.append("centre at code %.2f lies outside the ladder (%.3f..%.3f VDD): a ladder moved "
                     "by %+.3f VDD (%.3f..%.3f VDD) would put it at the middle code"
                     % (centre, old[0], old[1], shift, new[0], new[1]))
    ok = all(wins[(h, "worst")]["codes"] and wins[(h, "worst")]["codes"][0] <= code
             <= wins[(h, "worst")]["codes"][1] for h in on)
    if not ok:
        raise TrimError("no code of the ladder lies in the worst-cell window (codes %.2f..%.2f, "
                        "nearest ladder code %d)" % (lo, hi, code))
    tab = vref_table(model, TEST_VDD, TEST_TEMP)
    wc = [wins[(h, "worst")]["codes"] for h in on]
    return {"corner": getattr(model, "corner", "?"), "code": code, "centre": centre,
            "centre_v": to_volts(centre, tab), "lo_code": lo, "hi_code": hi,
            "lo_v": to_volts(lo, tab), "hi_v": to_volts(hi, tab),
            "window_codes": (max(a for a, _ in wc), min(b for _, b in wc)), "on": on,
            "windows": wins, "test": test, "patterns": summ, "notes": notes,
            "classes": len(cls), "points": len(pts)}


def where(at):
    if at is None:
        return "-"
    return "%s %.2f V %g C, WBL opposite %d/%d, RBL %.3f V" % (
        "one" if at["bit"] else "zero", at["vdd"], at["temp"], at["opp"], SLOTS, at["rbl_v"])


def report(p):
    """The procedure's printout: name = value lines for the figures, then the windows."""
    out = ["# corner %s" % p["corner"]]
    for name, s in p["patterns"].items():
        out.append("# %s (one bit column; every bit alike): %d reads of a one, %d of a zero; WBL opposite up to %d/%d slots (one), "
                   "%d/%d (zero); up to %d leaking ones under a zero; up to %d neighbour columns "
                   "opposite a zero" % (name, s["reads1"], s["reads0"], s["opp1_max"], SLOTS,
                                        s["opp0_max"], SLOTS, s["leakers0_max"], s["nbr_opp0_max"]))
    for (h, cell), t in sorted(p["test"].items()):
        c = t["codes"]
        out.append("# test condition %.2f V %g C, %s hold, %s cell: codes %s pass, edges %.2f..%.2f "
                   "(%.3f..%.3f V)" % (TEST_VDD, TEST_TEMP, h, cell,
                                       "%d..%d" % c if c else "none", t["lo_code"], t["hi_code"],
                                       t["lo_v"], t["hi_v"]))
    for (h, cell), w in sorted(p["windows"].items()):
        c = w["codes"]
        k = "%s_%s" % (cell, h)
        out += ["%s_lo_code = %.2f" % (k, w["lo_code"]), "%s_hi_code = %.2f" % (k, w["hi_code"]),
                "%s_lo_v = %.4f" % (k, w["lo_v"]), "%s_hi_v = %.4f" % (k, w["hi_v"]),
                "%s_codes_lo = %d" % (k, c[0] if c else -1), "%s_codes_hi = %d" % (k, c[1] if c else -1)]
        out.append("#   %s: guard %.1f mV; one's edge at %s; zero's edge at %s"
                   % (k, 1e3 * w["guard_v"], where(w["lo_at"]), where(w["hi_at"])))
    out += ["window_on = %d" % len(p["on"]), "# picked on the holds: %s" % ", ".join(p["on"]),
            "lo_code = %.2f" % p["lo_code"], "hi_code = %.2f" % p["hi_code"],
            "lo_v = %.4f" % p["lo_v"], "hi_v = %.4f" % p["hi_v"],
            "window_lo = %d" % p["window_codes"][0], "window_hi = %d" % p["window_codes"][1],
            "centre_code = %.2f" % p["centre"], "centre_v = %.4f" % p["centre_v"],
            "code = %d" % p["code"]]
    out += ["# note: " + n for n in p["notes"]]
    return "\n".join(out)


# ---- command line ----

def load_class(spec):
    """FILE:CLASS (a path under the project or absolute) -> the class."""
    path, _, name = spec.rpartition(":")
    path = path if os.path.isabs(path) else os.path.join(ROOT, path)
    if not os.path.exists(path):
        raise TrimError("model file %s not found" % path)
    sp = importlib.util.spec_from_file_location(os.path.splitext(os.path.basename(path))[0], path)
    mod = importlib.util.module_from_spec(sp)
    sp.loader.exec_module(mod)
    if not hasattr(mod, name):
        raise TrimError("%s has no %s" % (path, name))
    return getattr(mod, name)


def load_params(path):
    """A parameter file: JSON, or TOML by its suffix."""
    with open(path, "rb") as f:
        if path.endswith(".toml"):
            import tomllib
            return tomllib.load(f)
        return json.load(f)


def main(argv=None):
    ap = argparse.ArgumentParser(description="production trim procedure on the read model")
    ap.add_argument("params", help="parameter file of the model at the die's process (JSON or TOML)")
    ap.add_argument("--model", default="model/read_model.py:ReadModel",
                    help="FILE:CLASS of the model (default model/read_model.py:ReadModel)")
    a = ap.parse_args(argv)
    try:
        cls = load_class(a.model)
        try:
            model = cls(load_params(a.params))
        except ValueError as e:
            raise TrimError("model parameters (%s): %s" % (a.params, e))
        print("# model %s, parameters %s" % (a.model, a.params))
        print(report(pick_code(model)))
    except TrimError as e:
        print("trim: FAIL: %s" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
