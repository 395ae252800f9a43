#!/usr/bin/env python3
"""Writes cells/levels/seq_cosim.spice and cells/levels/seq_delays.spice.

seq_cosim.spice: the sequencer (rtl/seq.sv) as a d_cosim instance with its bridges, in two
forms: seq_cosim (bit 9 only, for the macro bench) and seq_cosim10 (all ten bits, for the power
bench). Each output leaves through a digital delay of its group's clock-to-out at the deck's
corner (seq_delays.spice).

seq_delays.spice: each group's clock-to-out, chosen by the deck's supply (.param vdd) and
temperature (.param seq_temp), from the routed sequencer's figures (flow/seq_timing.spice, which
a deck includes before it). Corners come from the locked limits files (signoff/*.limits.toml);
two corners at one supply and temperature must have equal figures (flow.py gives ss and fs one
Liberty). The generated files are committed beside this script (`make levels`).
"""
import os
import re
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
# d_cosim's own delay: at 1 ps an input event fell inside the last output's picosecond at sf
# ("time reversal in Icarus Shim VPI", startup bench); below every group's figure (0.46 ns at ff)
COSIM_PS = 400
LIMITS = ("signoff/poplar-line.limits.toml", "signoff/stretch.limits.toml")
TIMING = "flow/seq_timing.spice"

# group: (the figure of flow/seq_timing.spice it takes, why that side is the conservative one)
#   WD      latest: the data latch must settle before WCS falls (latch_write, latch_slack); WD's
#           next change comes half a cycle after WCS falls, no race
#   pulse   latest: RCS enables RD, which must settle before DOUT's edge (rd_setup); PRE_N, REN,
#           SAE and WEN move together (one figure), so the read's own spacing is the schedule's
#   sel     latest: a select changes a cycle away from its enable, no race
#   wcsr    WCS rising, latest: the write opens later
#   wcsf    WCS falling, earliest: the write closes sooner (latch_slack's closing edge)
#   dout    latest: DOUT is sampled 0.8 period after its edge
GROUPS = (("wd", "seq_tcq_wd_%s"), ("pulse", "seq_tcq_pulse_%s"), ("sel", "seq_tcq_sel_%s"),
          ("wcsr", "seq_tcq_wcs_rise_%s"), ("wcsf", "seq_tcq_min_wcs_fall_%s"), ("dout", "seq_tcq_dout_%s"))


def half(h):
    return (["PRE_N_" + h, "REN_" + h, "SAE_" + h, "WEN_" + h] + ["RSEL%d_%s" % (i, h) for i in range(20)]
            + ["WSEL%d_%s" % (i, h) for i in range(20)] + ["RCS%d_%s" % (i, h) for i in range(4)]
            + ["WCS%d_%s" % (i, h) for i in range(4)])


def group(port):
    """The delay group of an output port."""
    if port.startswith("WD"):
        return "wd"
    if port.startswith("DOUT"):
        return "dout"
    if port.startswith(("RSEL", "WSEL")):
        return "sel"
    if port.startswith("WCS"):
        return "wcs"
    return "pulse"


def wrap(first, items, n=10):
    out = []
    for i in range(0, len(items), n):
        out.append((first if i == 0 else "+ ") + " ".join(items[i:i + n]))
    return out


def dh(h):
    # seq's port order for one half: pre_n ren sae wen rsel[19:0] wsel[19:0] rcs[3:0] wcs[3:0]
    return (["c_pre_n_" + h, "c_ren_" + h, "c_sae_" + h, "c_wen_" + h]
            + ["c_rsel%d_%s" % (i, h) for i in range(19, -1, -1)]
            + ["c_wsel%d_%s" % (i, h) for i in range(19, -1, -1)]
            + ["c_rcs%d_%s" % (i, h) for i in range(3, -1, -1)]
            + ["c_wcs%d_%s" % (i, h) for i in range(3, -1, -1)])


def cosim(name, pre, bits, out_undef):
    """One d_cosim instance of rtl/seq.sv with the data bits BITS brought out; the others' inputs
    tied low and their outputs left open. PRE prefixes the models, OUT_UNDEF is an X's level."""
    ports = (["CLK", "RST_N"] + ["DIN%d" % b for b in bits] + ["RD%d" % b for b in bits]
             + ["WD%d" % b for b in bits] + ["DOUT%d" % b for b in bits] + half("E") + half("O") + ["VDD", "VSS"])
    lines = wrap(".subckt %s " % name, ports)
    # the co-simulation's own delay COSIM_PS; the group's delay element adds the rest
    lines.append('.model %s_vl d_cosim simulation="ivlng" sim_args=["./seq"] delay=%dp' % (pre, COSIM_PS))
    lines.append(".model %s_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)" % pre)
    lines.append(".model %s_dac dac_bridge(out_low=0 out_high={vdd} out_undef=%s t_rise=30p t_fall=30p"
                 " input_load=1e-15)" % (pre, out_undef))
    for g, rise, fall in (("wd", "wd", "wd"), ("pulse", "pulse", "pulse"), ("sel", "sel", "sel"),
                          ("wcs", "wcsr", "wcsf"), ("dout", "dout", "dout")):
        lines.append(".model %s_%s d_buffer(rise_delay={seq_d_%s-%dp} fall_delay={seq_d_%s-%dp} input_load=1e-15"
                     " inertial_delay=false)" % (pre, g, rise, COSIM_PS, fall, COSIM_PS))
    ain = ["CLK", "RST_N"] + ["DIN%d" % b for b in bits] + ["RD%d" % b for b in bits]
    lines += wrap("aadc [", ain, 12)
    lines[-1] += "]"
    lines += wrap("+ [", ["d_" + x.lower() for x in ain], 12)
    lines[-1] += "] %s_adc" % pre
    if len(bits) < 10:
        lines.append(".model %s_zero d_pulldown(load=1e-15)" % pre)
        lines.append("azero d_zero %s_zero" % pre)
    # seq's ports: clk rst_n din[9:0] rd[9:0] | wd[9:0] dout[9:0] half E half O wsw_e[3:0] wsw_o[3:0]
    msb = range(9, -1, -1)
    ins = (["d_clk", "d_rst_n"] + [("d_din%d" % b) if b in bits else "d_zero" for b in msb]
           + [("d_rd%d" % b) if b in bits else "d_zero" for b in msb])
    outs = ([("c_wd%d" if b in bits else "nc_wd%d") % b for b in msb]
            + [("c_dout%d" if b in bits else "nc_dout%d") % b for b in msb] + dh("e") + dh("o")
            + ["nc_wsw%d_e" % i for i in range(3, -1, -1)] + ["nc_wsw%d_o" % i for i in range(3, -1, -1)])
    seq = wrap("aseq [", ins, 12)
    seq[-1] += "]"
    seq += ["+ [" + " ".join(outs[0:10])] + ["+ " + " ".join(outs[i:i + 10]) for i in range(10, len(outs), 10)]
    seq[-1] += "] %s_vl" % pre
    lines += seq
    outp = ["WD%d" % b for b in bits] + ["DOUT%d" % b for b in bits] + half("E") + half("O")
    lines.append("* each output's delay: its group's clock-to-out less the co-simulation's %d ps" % COSIM_PS)
    for p in outp:
        lines.append("ad_%s c_%s d_%s %s_%s" % (p.lower(), p.lower(), p.lower(), pre, group(p)))
    for i in range(0, len(outp), 10):
        grp = outp[i:i + 10]
        lines.append("adac%d [%s] [%s] %s_dac" % (i // 10, " ".join("d_" + p.lower() for p in grp),
                                                 " ".join(grp), pre))
    lines.append(".ends " + name)
    return lines


HDR = """* seq_cosim: the SystemVerilog sequencer (rtl/seq.sv) in ngspice through d_cosim and Icarus.
* Generated by cells/levels/seq_cosim.py; edit that script, not this file.
* Inputs pass adc_bridges with 10 ps of delay (traps.md: the XSPICE default of 1 ns is fiction).
* Each output leaves its clock edge after its group's clock-to-out at the deck's corner
* (cells/levels/seq_delays.spice, which the deck includes after flow/seq_timing.spice): d_cosim's
* 400 ps and a transport delay element (d_buffer, inertial_delay=false: no pulse is swallowed),
* then a dac_bridge with 30 ps edges. Groups: WD; the pulses PRE_N, REN, SAE, WEN, RCS; the
* selects RSEL, WSEL; WCS (its own rise and fall); DOUT.
* Only bit 9 of the data path is brought out: the macro bench has bit 9's columns as transistors;
* DIN[8:0] are tied low and RD[8:0] read low (their flops are not observed).
* Ports: CLK RST_N DIN9 RD9 -> WD9 DOUT9, then per half (E, O): PRE_N REN SAE WEN RSEL0..19
* WSEL0..19 RCS0..3 WCS0..3 (WCS = WSEL_W AND CLK, gated in the sequencer's cells behind its
* clock tree; the falling-edge selects WSW are left open). Outputs swing 0..VDD.
"""

HDR10 = """
* seq_cosim10: the same sequencer with all ten bits of the data path brought out (power bench:
* all 80 columns as transistors). Its own models (seq10_*), the same delays.
* Before the first clock edge the sequencer's flops are X; here an X output is driven to 0 V
* (out_undef = 0), so that no wordline or control line sits at mid-rail before reset (seq_cosim
* drives X to VDD/2).
* Ports: CLK RST_N DIN0..9 RD0..9 -> WD0..9 DOUT0..9, then per half (E, O) as seq_cosim: PRE_N
* REN SAE WEN RSEL0..19 WSEL0..19 RCS0..3 WCS0..3; VDD VSS (unused: the bridges' levels are {vdd}).
"""


def corners():
    """{(vdd, temp): [corner names]} over the locked limits files; a row's own temperature
    (at = {temp = T}) at a corner's supply where no corner lies is CORNER_TC (flow.py's
    CORNER_LIB names it so, e.g. tt_85C for the stretch row retention_4us)."""
    out, rows = {}, []
    for path in LIMITS:
        with open(os.path.join(ROOT, path), "rb") as f:
            d = tomllib.load(f)
        rows += d.get("spec", [])
        for c in d["corner"]:
            names = out.setdefault((float(c["vdd"]), float(c["temp"])), [])
            if c["name"] not in names:
                names.append(c["name"])
    for r in rows:
        if "temp" not in r.get("at", {}):
            continue
        t = float(r["at"]["temp"])
        for (v, _), names in list(out.items()):
            if (v, t) not in out:
                out[(v, t)] = ["%s_%gC" % (names[0], t)]
    return out


def timing():
    text = open(os.path.join(ROOT, TIMING)).read()
    vals = dict((k, float(v)) for k, v in re.findall(r"(?m)^\.param (\w+)=([-+0-9.eE]+)n$", text))
    if not vals:
        raise SystemExit("seq_cosim.py: no .param lines in " + TIMING)
    return vals


def delays():
    """cells/levels/seq_delays.spice: seq_c, the index of the deck's (vdd, seq_temp) among the
    corners' (0: none, which voids the run), and seq_d_GROUP for each group."""
    tv = timing()
    keys = sorted(corners().items())
    for (vdd, temp), names in keys:
        for g, fmt in GROUPS:
            figs = set()
            for n in names:
                if fmt % n not in tv:
                    raise SystemExit("seq_cosim.py: %s has no %s" % (TIMING, fmt % n))
                figs.add(tv[fmt % n])
                if tv[fmt % n] * 1e3 <= COSIM_PS:
                    raise SystemExit("seq_cosim.py: %s is %g ns, not above d_cosim's %d ps"
                                     % (fmt % n, tv[fmt % n], COSIM_PS))
            if len(figs) != 1:
                raise SystemExit("seq_cosim.py: corners %s share %g V %g C but not their %s clock-to-out"
                                 % (" ".join(names), vdd, temp, g))
    o = ["* seq_delays: each sequencer output group's clock-to-out at the deck's supply and temperature.",
         "* Generated by cells/levels/seq_cosim.py from %s and the corners of" % TIMING,
         "* %s; edit the script, not this file." % " and ".join(LIMITS),
         "* A deck includes flow/seq_timing.spice, then this file, and sets .param seq_temp to its",
         "* temperature: a command bench from its header's .temp (benches/ngrun.py, seq_temp); a plain",
         "* deck starts at seq_temp=-999 (seq_c = -1, the first corner's figures, never simulated) and",
         "* its control section sets it from $temp (alterparam, reset) before any analysis.",
         "* A supply and temperature of no corner gives seq_c = 0, and Rseq_c's value 1k/0 voids the run.",
         "* Clock-to-out from CLK's edge (WCS falling: the falling edge), the bridges' 10 ps not included:",
         "*   wd     WD: latest (the data latch settles before WCS falls; WD's next change is half a",
         "*          cycle after WCS falls, no race)",
         "*   pulse  PRE_N, REN, SAE, WEN, RCS: latest (RD settles before DOUT's edge); one figure, so",
         "*          the read's own spacing is the schedule's (the group's spread is not modelled)",
         "*   sel    RSEL, WSEL: latest (a select changes a cycle away from its enable, no race)",
         "*   wcsr   WCS rising: latest (the write opens later)",
         "*   wcsf   WCS falling: earliest (the write closes sooner: latch_slack's closing edge)",
         "*   dout   DOUT: latest (sampled 0.8 period after its edge)"]
    o.append("* corners: " + "; ".join("%d %s %g V %g C" % (i + 1, "/".join(n), v, t)
                                      for i, ((v, t), n) in enumerate(keys)))
    cond = ["abs(seq_temp+999)<0.5 ? -1"]
    for i, ((v, t), _) in enumerate(keys):
        cond.append("abs(vdd-%g)<1m && abs(seq_temp-(%g))<0.5 ? %d" % (v, t, i + 1))
    o.append(".param seq_c={%s : 0}" % " : ".join(cond))
    o.append("Rseq_c seq_c_check 0 {1k/abs(seq_c)}")
    for g, fmt in GROUPS:
        sel = ["seq_c==%d ? %s" % (i + 1, fmt % n[0]) for i, (_, n) in enumerate(keys)]
        o.append(".param seq_d_%s={%s : %s}" % (g, " : ".join(sel), fmt % keys[0][1][0]))
    return o


def main():
    text = (HDR + "\n".join(cosim("seq_cosim", "seq", [9], "{vdd/2}")) + "\n"
            + HDR10 + "\n".join(cosim("seq_cosim10", "seq10", list(range(10)), "0")) + "\n")
    with open(os.path.join(ROOT, "cells", "levels", "seq_cosim.spice"), "w") as f:
        f.write(text)
    with open(os.path.join(ROOT, "cells", "levels", "seq_delays.spice"), "w") as f:
        f.write("\n".join(delays()) + "\n")


if __name__ == "__main__":
    main()
