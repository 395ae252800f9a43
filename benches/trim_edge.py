#!/usr/bin/env python3
"""trim_edge bench (command): a code one step outside the worst cell's window edge misreads.

Design review R15 and R26, the procedure's transistor test:
  1. The procedure (model/trim.py) on the read model measured at this corner's process
     (model/params.py GRID), as benches/margin.py runs it: the worst-of-1,600 cell's window at one
     line of hold, its edges in continuous codes, each with the supply and temperature that binds
     it.
  2. Each edge that lies inside the ladder's range (0 < edge < 31): the code one step outside it
     (the one's edge rounded down, the zero's up) and the code at the edge inside (the one's edge
     rounded up, the zero's down).
  3. At the edge's binding supply and temperature, both codes: the margin bench's read
     (benches/margin.py, benches/retention.sp: one line of hold, WBL opposite, the 79 other read
     paths as load copies) on the drawn column's extraction, with row 0 the worst of 1,600 cells:
     a copy of the sign-off netlist in the run folder where row 0's MW, MS and MR (found by their
     nets) get a source in series with the gate, the shifts of benches/gc3t_weak.spice (3.227
     sigma each, toward failing: a one's MS and MR up and MW both ways, the worse kept; a zero's
     three down).
  4. A read misreads when its margin is below the procedure's guard (3 offset sigmas of the
     StrongARM plus the VREF error), which the procedure takes off each side: the StrongARM in
     the deck is nominal, so the guard stands for its offset. The latch's own decision is printed
     too (decisions_out, decisions_in).
Prints per edge inside the range (prefix one_ or zero_): edge_code, out_code, in_code, vdd, temp,
margin_out_mv, margin_in_mv (the raw margins, MW's worse direction for a one), model_out_mv,
model_in_mv (the model's margins at the same codes), out_misreads, in_reads; then guard_mv,
edges_inside, and edge_ok (1 when every edge inside the range has its outside code misread and
its inside code read; 0 when no edge lies inside). Exits 1 when a simulation fails, a measure is
missing or row 0's devices are not found in the extraction.
"""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import margin  # noqa: E402
import ngrun  # noqa: E402
import params  # noqa: E402
import read_model  # noqa: E402
import trim  # noqa: E402
import trim_pick  # noqa: E402  (MID)
import weak_cell  # noqa: E402  (fixture's shifts)

HOLD = "line"


def fail(msg):
    ngrun.fail("trim_edge", msg)


DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__nfet_01v8\s.*)$", re.M)


def weak_netlist(text, dvw, dvs, dvr):
    """The sign-off netlist's text with row 0 of the drawn column made a shifted cell: a source in
    series with each gate of its MW (gate WWL0, a terminal xc0_sn), MS (gate xc0_sn) and MR (gate
    RWL0, a terminal xc0_x); the shifts raise each threshold by dvw, dvs, dvr volts."""
    m = re.search(r"(?ms)^\.subckt column .*?^\.ends column\s*$", text)
    if not m:
        fail("sign-off netlist: no drawn column (.subckt column)")
    body = m.group(0)
    found = {}

    def swap(d):
        name, dr, g, s, b, rest = d.groups()
        role = None
        if g.lower() == "wwl0" and "xc0_sn" in (dr.lower(), s.lower()):
            role = ("MW", "xwk_gw", "WWL0", dvw)
        elif g.lower() == "xc0_sn" and "xc0_x" in (dr.lower(), s.lower()):
            role = ("MS", "xwk_gs", "xc0_sn", dvs)
        elif g.lower() == "rwl0" and "xc0_x" in (dr.lower(), s.lower()):
            role = ("MR", "xwk_gr", "RWL0", dvr)
        if role is None:
            return d.group(0)
        key, node, gate, dv = role
        if key in found:
            fail("sign-off netlist: two devices of row 0 taken for %s" % key)
        found[key] = name
        return "V%s_shift %s %s %.5f\n%s %s %s %s %s %s" % (key.lower(), gate, node, dv, name, dr, node, s, b, rest)

    new = DEV.sub(swap, body)
    if sorted(found) != ["MR", "MS", "MW"]:
        fail("sign-off netlist: row 0's devices not all found (found %s)" % found)
    return text.replace(body, new)


def weak_read(bit, code, vdd, temp, shifts, tag):
    """margin.read on a copy of the sign-off netlist with row 0 shifted."""
    src = os.environ["SIGNOFF_NETLIST"]
    with open(src) as f:
        text = f.read()
    path = os.path.join(ngrun.run_dir(), "netlist_%s.spice" % tag)
    with open(path, "w") as f:
        f.write("* written by benches/trim_edge.py: %s with row 0 of the column shifted "
                "(MW %+.4f, MS %+.4f, MR %+.4f V)\n" % (src, shifts[0], shifts[1], shifts[2]))
        f.write(weak_netlist(text, *shifts))
    os.environ["SIGNOFF_NETLIST"] = path
    try:
        return margin.read(bit, code, vdd, temp, tag)
    finally:
        os.environ["SIGNOFF_NETLIST"] = src


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    p = params.measure(list(params.GRID), trim_pick.MID, corner)
    try:
        model = read_model.ReadModel(p)
        pick = trim.pick_code(model)
    except (ValueError, trim.TrimError) as e:
        fail("procedure: %s" % e)
    w = pick["windows"][(HOLD, "worst")]
    g = trim.guard(model)
    hold = trim.LINE_CYCLES * trim.TCLK
    _, _, shift = weak_cell.fixture()
    print("code = %d" % pick["code"])
    print("guard_mv = %.1f" % (1e3 * g))
    inside, ok = 0, True
    for bit, edge, at in ((1, w["lo_code"], w["lo_at"]), (0, w["hi_code"], w["hi_at"])):
        side = "one" if bit else "zero"
        print("%s_edge_code = %.2f" % (side, edge))
        if not 0 < edge < trim.N_CODES - 1:
            print("# %s's edge at code %.2f lies outside the ladder's 0..31: no code outside it" % (side, edge))
            continue
        inside += 1
        out_c, in_c = (math.floor(edge), math.ceil(edge)) if bit else (math.ceil(edge), math.floor(edge))
        if out_c == in_c:
            fail("%s's edge at code %.2f is a whole code" % (side, edge))
        vdd, temp = at["vdd"], at["temp"]
        if bit:
            dirs = {1: (shift["MW"], shift["MS"], shift["MR"]), -1: (-shift["MW"], shift["MS"], shift["MR"])}
        else:
            dirs = {1: (-shift["MW"], -shift["MS"], -shift["MR"])}
        res = {}
        for c in (out_c, in_c):
            reads = [weak_read(bit, c, vdd, temp, s, "%s_c%d_mw%+d" % (side, c, d)) for d, s in dirs.items()]
            res[c] = min(reads, key=lambda r: r["margin_mv"])
            m0, m1 = model.margin(c, vdd, temp, hold, trim.Z_WORST)
            res[c]["model_mv"] = 1e3 * (m1 if bit else m0)
        mo, mi = res[out_c]["margin_mv"], res[in_c]["margin_mv"]
        out_mis, in_read = int(mo < 1e3 * g), int(mi >= 1e3 * g)
        ok = ok and out_mis and in_read
        for k, v in (("out_code", out_c), ("in_code", in_c)):
            print("%s_%s = %d" % (side, k, v))
        print("%s_vdd = %.2f" % (side, vdd))
        print("%s_temp = %g" % (side, temp))
        print("%s_margin_out_mv = %.1f" % (side, mo))
        print("%s_margin_in_mv = %.1f" % (side, mi))
        print("%s_model_out_mv = %.1f" % (side, res[out_c]["model_mv"]))
        print("%s_model_in_mv = %.1f" % (side, res[in_c]["model_mv"]))
        print("%s_rbl_out_v = %.4f" % (side, res[out_c]["rbl_v"]))
        print("%s_vref_out_v = %.4f" % (side, res[out_c]["vref_v"]))
        print("%s_vref_in_v = %.4f" % (side, res[in_c]["vref_v"]))
        print("%s_decisions_out = %d" % (side, int(res[out_c]["one_ok"] > 0.5)))
        print("%s_decisions_in = %d" % (side, int(res[in_c]["one_ok"] > 0.5)))
        print("%s_out_misreads = %d" % (side, out_mis))
        print("%s_in_reads = %d" % (side, in_read))
    print("edges_inside = %d" % inside)
    print("edge_ok = %d" % int(inside > 0 and ok))


if __name__ == "__main__":
    main()
