#!/usr/bin/env python3
"""Trim code pick of the column benches: the centre of the pass window at the test condition.

Shared by benches/margin.py, weak_cell.py and neighbour.py, so that all read at the code the
test would pick. At the test condition (this corner's process at 1.80 V and 25 C) the column
reads a stored one and a stored zero after one line of hold at the middle code, and operating
points of the first read's own circuit before its transient give VREF for all 32 codes (in a
mismatch sample, the same draw as the reads). The pass window is every code whose VREF lies
between the one's and the zero's RBL at SAE's start; the code is its centre (TRIM is static: one
code per die, picked at test). These two reads leave out the 79 load columns, whose StrongARMs
act on VREF and SAE only from the senses' edges on, after the RBL levels that the window takes
(note 43: RBL within 7 mV of the reads with the loads, the same codes, a tenth of the time).
"""
TEST_VDD = 1.8
TEST_TEMP = 25
MID = 16


def window(rbl_one, rbl_zero, vref):
    """Codes whose VREF lies strictly between the two RBL levels: (lo, hi), or None."""
    passing = [c for c in range(len(vref)) if rbl_one < vref[c] < rbl_zero]
    if not passing:
        return None
    return min(passing), max(passing)


def centre(lo, hi):
    """Centre of the window; an even width rounds up."""
    return (lo + hi + 1) // 2


def pick(read, same_die, fail):
    """read(bit, code, vdd, temp, tag, table, light) runs a read (with table, VREF for all codes;
    light, without the load columns);
    same_die(a, b, what) stops unless two reads drew the same devices; fail(msg) stops.
    Returns code, lo, hi and the two test reads."""
    one = read(1, MID, TEST_VDD, TEST_TEMP, "test", table=True, light=True)
    zero = read(0, MID, TEST_VDD, TEST_TEMP, "test", light=True)
    same_die(one, zero, "test condition")
    vref = one["vref_dc"]
    w = window(one["rbl_v"], zero["rbl_v"], vref)
    if w is None:
        print("window_lo = -1\nwindow_hi = -1")
        fail("no code passes at the test condition: RBL one %.3f V, zero %.3f V, VREF %.3f..%.3f V"
             % (one["rbl_v"], zero["rbl_v"], vref[0], vref[-1]))
    lo, hi = w
    return centre(lo, hi), lo, hi, one, zero
