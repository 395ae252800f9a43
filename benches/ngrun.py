#!/usr/bin/env python3
"""ngspice runs for the command benches: include inlining, the sign-off header, one run.

A command bench (margin, weak_cell, power, macro) writes its own decks in $SIGNOFF_DIR from
$SIGNOFF_HEADER (models, corner, seed) and $SIGNOFF_NETLIST (the listed cells, extracted ones
first), runs ngspice in batch there and reads the "name = number" lines it printed.
"""
import atexit
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def fail(bench, msg):
    print("%s: %s" % (bench, msg))
    sys.exit(1)


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def drawn(name):
    """True when $SIGNOFF_NETLIST holds subcircuit NAME: a drawn block's extraction."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return False
    with open(path) as f:
        return re.search(r"(?im)^\.subckt\s+%s\s" % re.escape(name), f.read()) is not None


def inline(text):
    """Replace `.include $ROOT/...` lines by the files' text (signoff does this for decks). A level
    whose every subcircuit the netlist already holds (a drawn block's extraction) is left out, so
    that the deck simulates the extraction and defines each subcircuit once."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if m:
            with open(os.path.join(ROOT, m.group(1))) as f:
                body = f.read()
            names = re.findall(r"(?im)^\.subckt\s+(\S+)", body)
            if names and all(drawn(n) for n in names):
                out.append("* %s: drawn; its extraction is in the sign-off netlist" % m.group(1))
            else:
                out.append(inline(body))
        else:
            out.append(line)
    return "\n".join(out)


def fixtures(names):
    """The schematics (cells/NAME.spice) of the blocks in NAMES that the sign-off netlist does
    not hold: a bench's own surroundings of the block it judges (the sense reference and the
    other columns' read paths around the drawn column in signoff/column.toml). Where the netlist
    lists them (signoff/poplar-line.toml) nothing is added."""
    out = []
    for name in names:
        if not drawn(name):
            with open(os.path.join(ROOT, "cells", name + ".spice")) as f:
                out.append("* fixture of the bench, from its schematic: cells/%s.spice\n%s" % (name, f.read()))
    return "\n".join(out) + "\n"


def extracted_probes(deck):
    """Storage-node paths through the drawn column: its flat extraction names the schematic's
    xcR.sn as xcR_sn (`signoff help drawn`). Unchanged when the column is a schematic."""
    if not drawn("column"):
        return deck
    return re.sub(r"(?i)(\.xc\d+)\.sn\b", r"\1_sn", deck)


def header(vdd=None, temp=None):
    """$SIGNOFF_HEADER, optionally at another supply and temperature, then $SIGNOFF_NETLIST."""
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        h = f.read()
    if vdd is not None:
        h = re.sub(r"^\.param vdd=.*$", ".param vdd=%g" % vdd, h, flags=re.M)
        h = re.sub(r"^\.temp .*$", ".temp %g" % temp, h, flags=re.M)
    return h + "\n.include " + os.environ["SIGNOFF_NETLIST"] + "\n"


def seq_temp(bench, deck):
    """DECK with its temperature as .param seq_temp (cells/levels/seq_delays.spice chooses the
    sequencer's clock-to-out by it), from the .temp line of its sign-off header; exits 1 when
    the deck has no single .temp line."""
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", deck)
    if len(temps) != 1:
        fail(bench, "the deck has %d .temp lines, not one: no temperature for seq_temp" % len(temps))
    return re.sub(r"(?m)^(\.temp\s+\S+\s*)$", r"\1\n.param seq_temp=%s" % temps[0], deck, count=1)


def compile_seq(bench):
    """rtl/seq.sv of this tree compiled into the run folder (review R14); returns the file's
    path relative to the run folder, for d_cosim's sim_args (ngspice lowers a path's case)."""
    d = run_dir()
    r = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(d, "seq"),
                        os.path.join(ROOT, "rtl", "seq.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        fail(bench, "iverilog failed on rtl/seq.sv:\n" + r.stdout + r.stderr)
    return "./seq"


def run(bench, deck, tag, timeout=3600):
    """Writes TAG.sp in the run folder (storage-node paths named as the drawn column's extraction
    names them, when the netlist holds it), runs ngspice on it, keeps TAG.log; returns the printed
    figures. Exits 1 on an ngspice error or a time-out."""
    d = run_dir()
    path = os.path.join(d, tag + ".sp")
    with open(path, "w") as f:
        f.write(extracted_probes(deck))
    try:
        r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        fail(bench, "ngspice timed out after %d s on %s" % (timeout, tag))
    with open(os.path.join(d, tag + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"(?m)^\s*Error|fatal|IC on non-existent node", r.stdout + r.stderr):
        fail(bench, "ngspice failed on %s (see %s.log)" % (tag, tag))
    vals = {}
    for line in r.stdout.splitlines():
        m = NUMBER.match(line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


# Tight settings (design review R28): `make tight` (doc/tight.py) reruns the macro and margin
# benches with `--at tight=1`, which signoff passes to a command bench as SIGNOFF_TIGHT=1. Each
# deck's changes, as (pattern, replacement, times it must match, what it is), for the deck
# named by the call: the macro deck without `.option xtrtol=` (XSPICE's own trtol=1 then holds,
# note 41) at the step ceiling as landed (the 100 ps output step, no maximum step; note 45);
# the power bench's deck without it likewise (note 95);
# the column read (benches/retention.sp, the margin bench's reads) at a 20 ps maximum step
# throughout, without the breakpoint grid of note 42: the run that note 42 compares against.
TIGHT = {
    "macro.sp": [
        (r"(?m)^\.option xtrtol=.*$", "* tight (benches/ngrun.py): no xtrtol, XSPICE's trtol=1 holds", 1,
         "an '.option xtrtol=' line"),
        (r"(?m)^tran \S+ \$&tstop\b.*$", "tran 100p $&tstop", 1, "a 'tran ... $&tstop' line"),
    ],
    "power.py": [
        (r"(?m)^\.option xtrtol=.*$", "* tight (benches/ngrun.py): no xtrtol, XSPICE's trtol=1 holds", 1,
         "an '.option xtrtol=' line"),
    ],
    "retention.sp": [
        (r"(?m)^tran \S+ \$&tstop\b.*$", "tran 20p $&tstop 0 20p", 1, "a 'tran ... $&tstop' line"),
        (r"(?m)^Vgrid\w* .*$", "* tight (benches/ngrun.py): breakpoint grid left out", 4,
         "the four Vgrid breakpoint sources"),
    ],
}


def tight(bench, deck, source):
    """DECK (text of benches/SOURCE, inlined) at the tight settings of TIGHT[SOURCE] when
    SIGNOFF_TIGHT is 1 ("1" or "1.0"), else unchanged. Exits 1 when a change does not find its line the
    number of times it expects (the deck changed: TIGHT must follow it), or on another value."""
    flag = os.environ.get("SIGNOFF_TIGHT", "")
    try:
        on = float(flag) if flag else 0.0     # signoff passes `--at tight=1` as "1.0"
    except ValueError:
        on = None
    if on not in (0.0, 1.0):
        fail(bench, "SIGNOFF_TIGHT is %r: 1 (tight), 0 or unset" % flag)
    if on == 0.0:
        return deck
    if source not in TIGHT:
        fail(bench, "no tight settings for benches/%s (benches/ngrun.py, TIGHT)" % source)
    for pattern, repl, count, what in TIGHT[source]:
        deck, n = re.subn(pattern, repl.replace("\\", "\\\\"), deck)
        if n != count:
            fail(bench, "tight: benches/%s has %d of %s, expected %d (benches/ngrun.py, TIGHT)"
                 % (source, n, what, count))
    return deck


# CI's cost (doc/ci_cost.py): every command bench imports this module; at its exit it writes
# its processor time, its own and its finished children's (ngspice, iverilog), into cpu.txt in
# its run folder. A run that signoff kills writes none.
_START = time.time()


def _write_cpu():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        return
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(d, "cpu.txt"), "w") as f:
        f.write("* written by benches/ngrun.py at the bench's exit (getrusage, self and children)\n")
        f.write("cpu_s = %.2f\n" % (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime))
        f.write("wall_s = %.2f\n" % (time.time() - _START))


atexit.register(_write_cpu)
