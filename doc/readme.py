#!/usr/bin/env python3
"""README blocks and printed figures: what the doc/ generators share.

write_block() puts a generated block between its two markers in a file; printed() reads the
"name = number" lines that a bench printed (a command.log or run.log).
"""
import re

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def printed(path):
    """{name: value} of the "name = number" lines of PATH (the last one of a name wins)."""
    out = {}
    with open(path) as f:
        for line in f:
            m = NUMBER.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def write_block(path, begin, end, text, fail):
    """Replace what lies between BEGIN and END (the markers included) in PATH by TEXT, which
    starts with BEGIN and ends with END; fail(msg) when the markers are not there."""
    with open(path) as f:
        old = f.read()
    if begin not in old or end not in old:
        fail("%s has no markers %s ... %s" % (path, begin, end))
    with open(path, "w") as f:
        f.write(old[:old.index(begin)] + text + old[old.index(end) + len(end):])
