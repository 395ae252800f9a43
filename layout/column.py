#!/usr/bin/env python3
"""Column layout: one column of one half of poplar-line, and three abutted.

architecture.md, "Column layout". gdstk, um. The 20 gc3t cells are one gc3t cell placed 20
times, every other row mirrored so that rows share their VSS, WBL and RBL contacts; in a row the
devices are vertical diffusion strips under horizontal gates. Bitlines run up on metal 2 in the
order WBL, RBL, VSS (RBL in the middle track); wordlines run across on metal 1, each strapping
its poly gate. Periphery blocks are rows of horizontal diffusion with vertical gates: the RD
driver, output latch, StrongARM and precharge below the array, the data latch above it. The
output latch is NAND A and its mirror image about the column's centre line; the StrongARM's
pair, kick dummies and latch pairs are mirrored about that line too. Controls run across on
metal 3, supplies up on metal 4. Top cells: column, and column_x3 (the middle one mirrored, so
that neighbours meet WBL to WBL and VSS to VSS). Usage: python3 layout/column.py build/gds/column.gds
"""
import sys

import gdstk

# layers (sky130)
DIFF, TAP, NWELL, POLY = (65, 20), (65, 44), (64, 20), (66, 20)
LICON, LI, MCON, M1, VIA, M2, VIA2, M3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, M4 = (70, 44), (71, 20)
NSDM, PSDM, NPC, BOUND = (93, 44), (94, 20), (95, 20), (235, 4)
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

P = 3.84        # column pitch: the gain cell's width
RBLX = 2.54     # RBL's metal-2 track (the middle one)
PC_TAPY = 2.41  # the array's bottom tap row in the precharge's frame
H = 1.5         # gain cell height; two mirrored rows make a 3.0 um pair
EP = 0.13       # poly end cap past diffusion
NARROW = 0.74   # read strip: MS's 1.26 um diffusion narrows to MR's 0.42 um above here


def rect(c, layer, x0, y0, x1, y1):
    c.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def sq(c, layer, x, y, a):
    rect(c, layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def label(c, layer, text, x, y):
    c.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# contacts and vias
def licons(c, x0, x1, y, li=True):
    """a row of diffusion contacts centred at y between x0 and x1 (cut edges), with li over them"""
    n = max(1, int((x1 - x0 + 0.17) / 0.34 + 1e-6))
    s = (x1 - x0 - 0.17 * n) / max(n - 1, 1) + 0.17 if n > 1 else 0
    s = int(s / 0.01 + 1e-6) * 0.01                 # keeps the cuts on the 5 nm grid
    x = round(((x0 + x1) / 2 - (n - 1) * s / 2) / 0.005) * 0.005
    for i in range(n):
        sq(c, LICON, x + i * s, y, 0.17)
    if li:
        rect(c, LI, x - 0.165, y - 0.085, x + (n - 1) * s + 0.165, y + 0.085)


def pcon(c, x, y):
    """poly contact: pad, cut, NPC and li"""
    rect(c, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    sq(c, LICON, x, y, 0.17)
    rect(c, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(c, LI, x - 0.165, y - 0.095, x + 0.165, y + 0.095)


def mcon(c, x, y, m1=(0.29, 0.23)):
    sq(c, MCON, x, y, 0.17)
    rect(c, M1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)


def via(c, x, y, tall=False):
    sq(c, VIA, x, y, 0.15)
    a, b = (0.13, 0.16) if tall else (0.16, 0.13)
    rect(c, M1, x - a, y - b, x + a, y + b)
    rect(c, M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(c, x, y):
    sq(c, VIA2, x, y, 0.2)
    rect(c, M2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    sq(c, M3, x, y, 0.37)


def via3(c, x, y, tall=False):
    sq(c, VIA3, x, y, 0.2)
    a, b = (0.2, 0.31) if tall else (0.31, 0.2)
    rect(c, M3, x - a, y - b, x + a, y + b)
    sq(c, M4, x, y, 0.4)


def stack(c, x, y, top):
    """li up to metal `top` (1 to 4) at one point"""
    mcon(c, x, y, (0.32, 0.32) if top > 1 else (0.29, 0.23))
    if top > 1:
        via(c, x, y)
    if top > 2:
        via2(c, x, y)
    if top > 3:
        via3(c, x, y)


def up(c, x, y, top, frm=1, tall=False, tall3=False):
    """vias from metal `frm` up to metal `top` at one point"""
    if frm <= 1 < top:
        via(c, x, y, tall)
    if frm <= 2 < top:
        via2(c, x, y)
    if frm <= 3 < top:
        via3(c, x, y, tall3)


# gain cell
def gc3t():
    """one row: MW (WWL) from WBL to SN; MS (gate SN) from VSS to X; MR (RWL) from X to RBL.
    Drawn for an unmirrored row: VSS and WBL contacts on y = 0, RBL contact on y = H (shared)."""
    c = gdstk.Cell("gc3t")
    # MW 1.0/0.15 on the left strip
    rect(c, DIFF, 0.55, -0.14, 1.55, 0.575)
    rect(c, POLY, 0.42, 0.14, 1.68, 0.29)
    licons(c, 0.795, 1.305, 0.0)                     # WBL
    licons(c, 0.795, 1.305, 0.43)                    # SN
    rect(c, POLY, 0.11, 0.14, 0.44, 0.55)            # WWL pad
    sq(c, LICON, 0.275, 0.415, 0.17)
    rect(c, NPC, 0.0, 0.23, 0.46, 0.60)
    rect(c, LI, 0.11, 0.32, 0.44, 0.51)
    mcon(c, 0.275, 0.415)
    # MS 1.26/0.35 and MR 0.42/0.15 on the right strip, sharing X
    rect(c, DIFF, 2.33, -0.14, 3.59, NARROW)
    rect(c, DIFF, 2.33, NARROW, 2.75, H + 0.14)
    rect(c, POLY, 2.20, 0.14, 3.72, 0.49)            # SN gate
    rect(c, POLY, 1.89, 0.295, 2.22, 0.565)          # SN pad
    sq(c, LICON, 2.055, 0.43, 0.17)
    rect(c, NPC, 1.87, 0.245, 2.24, 0.615)
    rect(c, LI, 0.715, 0.345, 2.22, 0.515)           # SN: MW drain to MS gate
    licons(c, 2.535, 3.385, 0.0)                     # VSS
    rect(c, POLY, 2.20, 1.21, 3.22, 1.36)            # RWL gate
    rect(c, POLY, 2.89, 0.88, 3.22, 1.36)            # RWL pad
    sq(c, LICON, 3.055, 1.015, 0.17)
    rect(c, NPC, 2.87, 0.83, 3.24, 1.20)
    rect(c, LI, 2.89, 0.70, 3.22, 1.10)
    mcon(c, 3.055, 0.785)
    licons(c, 2.455, 2.625, H)                       # RBL
    # bitline contacts and wordlines
    for x, y in ((1.05, 0.0), (2.54, H), (3.30, 0.0)):
        stack(c, x, y, 2)
    rect(c, M1, 0, 0.30, P, 0.53)                    # WWL
    rect(c, M1, 0, 0.67, P, 0.90)                    # RWL
    rect(c, NSDM, 0, -0.265, P, H)
    return c


MIDTAP = 1.5    # a substrate tap row between rows 9 and 10 (latch-up: n-diffusion within 15 um of a tap)


def row_y(r):
    return 3.0 * (r // 2) + (MIDTAP if r >= 10 else 0)


def array(top, cell):
    """20 rows, every other one mirrored, a tap row in the middle; returns the array's top"""
    ptap_row(top, 15.0 + MIDTAP / 2)
    for r in range(20):
        y = row_y(r)
        if r % 2:
            top.add(gdstk.Reference(cell, (0, y + 2 * H), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (0, y)))
    return 30.0 + MIDTAP


def ptap_row(c, y, x0=0.4, x1=3.44, xs=3.30, top=2):
    """substrate tap row on VSS, tied to the VSS track at xs"""
    rect(c, TAP, x0, y - 0.135, x1, y + 0.135)
    rect(c, PSDM, x0 - 0.125, y - 0.26, x1 + 0.125, y + 0.26)
    licons(c, x0 + 0.12, x1 - 0.12, y)
    rect(c, LI, x0, y - 0.085, max(x1, xs + 0.165), y + 0.085)
    stack(c, xs, y, top)


# periphery devices: a row is one horizontal diffusion with vertical gates; gates leave upward
# to poly pads on two staggered levels, sources and drains leave downward on li, and every net
# of a row has one metal-1 line (gates above the row, sources and drains below)
PAD0 = 0.35     # first pad level: its cut 0.235 from a p-diffusion (licon.9), li clear of the contacts
PADSTEP = 0.47  # second pad level: pads of gates 0.43 apart 0.21 clear corner to corner
LINE = 0.40     # metal-1 line pitch (room for a via pad)
GAP = 0.12      # the first gate line above the second pads (npc clear of the partner row's)
MID = 2 * (PAD0 + PADSTEP + GAP)   # diffusion to diffusion between a row and its flipped partner, less the lines


def row(c, x0, y0, w, seq, pmos, up, down, flip=False, sd0=None):
    """seq: ('c', net) contact, ('g', L, net) gate, ('G', L, net, e) a gate with no pad whose poly
    runs e past the row, ('n',) a 0.28 gap with no contact.
    up / down: {net: level} of the gate lines / the source-drain lines; flip puts the gates
    below the row; sd0 is the y of the first source-drain line (default 0.3 from the row).
    Returns {(side, net): [(x, y), ...]} pins (side 'u' gates, 'd' the others)"""
    if flip:
        t = gdstk.Cell("t")
        pins = row(t, x0, y0, w, seq, pmos, up, down, sd0=None if sd0 is None else 2 * y0 + w - sd0)
        for q in t.polygons:
            q.mirror((0, y0 + w / 2), (1, y0 + w / 2))
            c.add(q)
        return {k: [(x, 2 * y0 + w - y) for x, y in v] for k, v in pins.items()}
    pins, x, prev, k, gx = {}, x0, None, 0, []
    top = y0 + w
    n = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
    for it in seq:
        if it[0] == 'c':
            x += 0.06 if prev is None else 0.055
            for i in range(n):
                sq(c, LICON, x + 0.085, y0 + w / 2 + (i - (n - 1) / 2) * 0.34, 0.17)
            yl = (y0 - 0.3 if sd0 is None else sd0) - LINE * down[it[1]]
            rect(c, LI, x, yl - 0.085, x + 0.17, y0 + w / 2 + (n - 1) * 0.17 + 0.165)
            pins.setdefault(('d', it[1]), []).append((x + 0.085, yl))
            x += 0.17
        elif it[0] == 'n':
            x += 0.28
        elif it[0] == 'G':                                   # gate with no pad: poly on past the row
            x += 0.055 if prev == 'c' else 0
            rect(c, POLY, x, y0 - EP, x + it[1], top + it[3])
            x += it[1]
        else:
            x += 0.055 if prev == 'c' else 0
            L = it[1]
            yp = top + PAD0 + PADSTEP * (k % 2)
            xc = x + L / 2
            rect(c, POLY, x, y0 - EP, x + L, yp)
            rect(c, POLY, xc - 0.135, yp - 0.165, xc + 0.135, yp + 0.165)
            sq(c, LICON, xc, yp, 0.17)
            gx.append(xc)
            yl = top + PAD0 + PADSTEP + GAP + LINE * up[it[2]]
            rect(c, LI, xc - 0.085, yp - 0.165, xc + 0.085, yl + 0.085)
            pins.setdefault(('u', it[2]), []).append((xc, yl))
            x += L
            k += 1
        prev = 'g' if it[0] == 'G' else it[0]
    x += 0.06
    if gx:
        rect(c, NPC, gx[0] - 0.185, top + 0.09, gx[-1] + 0.185, top + PAD0 + PADSTEP + 0.185)
    rect(c, DIFF, x0, y0, x, top)
    imp = PSDM if pmos else NSDM
    e0, e1 = x0 - 0.125, x + 0.125
    rect(c, imp, 0 if e0 < 0.38 else e0, y0 - 0.125, P if e1 > P - 0.38 else e1, top + 0.125)
    if pmos:
        rect(c, NWELL, x0 - 0.18, y0 - 0.18, x + 0.18, top + 0.18)
    return pins


def lines(c, pins, extra=()):
    """one metal-1 line through each net's pins (mcon at each); extra: ((side, net), x) to reach;
    returns {(side, net): y of its line}"""
    ends = {}
    for net, ps in pins.items():
        done = []
        for x, y in sorted(ps):
            near = [d for d in done if abs(d - x) < 0.36]
            if near:                                         # a close pin of the net: li bar, no mcon
                rect(c, LI, near[0] - 0.085, y - 0.085, x + 0.085, y + 0.085)
            else:
                mcon(c, x, y, (0.29, 0.23))
                done.append(x)
        xs = [x for x, _ in ps] + [x for n, x in extra if n == net]
        y = ps[0][1]
        rect(c, M1, min(xs) - 0.145, y - 0.115, max(xs) + 0.145, y + 0.115)
        ends[net] = y
    return ends


def merge(*ds):
    out = {}
    for d in ds:
        for k, v in d.items():
            out.setdefault(k, []).extend(v)
    return out


def ntap_row(c, y, yv, x0=0.4, x1=3.44):
    """n-well tap row at y, tied to the VDD line at yv by a jumper on the centre line"""
    rect(c, TAP, x0, y - 0.135, x1, y + 0.135)
    rect(c, NSDM, x0 - 0.125, y - 0.26, x1 + 0.125, y + 0.26)
    licons(c, x0 + 0.12, x1 - 0.12, y)
    rect(c, LI, x0, y - 0.085, x1, y + 0.085)
    mcon(c, P / 2, y, (0.32, 0.26))
    track(c, P / 2, y, yv)


def ntap(c, x, y, yv):
    """one n-well tap, tied by li to the VDD line at yv below it"""
    rect(c, TAP, x - 0.205, y - 0.135, x + 0.205, y + 0.135)
    rect(c, NSDM, x - 0.33, y - 0.26, x + 0.33, y + 0.26)
    sq(c, LICON, x, y, 0.17)
    rect(c, LI, x - 0.085, yv - 0.085, x + 0.085, y + 0.165)
    mcon(c, x, yv, (0.29, 0.23))


def track(c, x, y0, y1):
    """a metal-2 jumper from the line at y0 to the line at y1, with a via on each"""
    via(c, x, y0)
    via(c, x, y1)
    rect(c, M2, x - 0.13, min(y0, y1), x + 0.13, max(y0, y1))


def mirrored(c, cell, y=0.0):
    """cell and its mirror image about the column's centre line"""
    c.add(gdstk.Reference(cell, (0, y)))
    c.add(gdstk.Reference(cell, (P, y), rotation=3.141592653589793, x_reflection=True))


def sense_latch():
    """NAND output latch: NAND A (S_N, output Q) on the left, NAND B its mirror image"""
    h, c = gdstk.Cell("sense_latch_half"), gdstk.Cell("sense_latch")
    yn, yp, x0 = 1.3, 1.3 + 0.64 + MID + LINE, 0.52
    pn = row(h, x0, yn, 0.64, [('c', 'VSS'), ('g', 0.15, 'S_N'), ('n',), ('g', 0.15, 'QB'), ('c', 'Q')],
             False, {'S_N': 0, 'QB': 1}, {'VSS': 0, 'Q': 1})
    pp = row(h, x0, yp, 0.42, [('c', 'VDD'), ('g', 0.15, 'S_N'), ('c', 'Q'), ('g', 0.15, 'QB'), ('c', 'VDD')],
             True, {'S_N': 1, 'QB': 0}, {'VDD': 0, 'Q': 1}, flip=True)
    sd = lambda d: {k: v for k, v in d.items() if k[0] == 'd'}
    g = merge({k: v for k, v in pn.items() if k[0] == 'u'}, {k: v for k, v in pp.items() if k[0] == 'u'})
    lines(h, sd(pn), [(('d', 'Q'), 0.30)])
    lines(h, sd(pp), [(('d', 'Q'), 0.30)])
    y = lines(h, g, [(('u', 'QB'), 0.76), (('u', 'S_N'), 1.22)])
    mirrored(c, h)
    yq_n = pn[('d', 'Q')][0][1]
    yq_p = pp[('d', 'Q')][0][1]
    # rails, well and well tap
    for yr in (pn[('d', 'VSS')][0][1], pp[('d', 'VDD')][0][1]):
        rect(c, M1, 0, yr - 0.115, P, yr + 0.115)
    yv = pp[('d', 'VDD')][0][1]
    yt = yq_p + 2 * LINE + 0.2
    rect(c, NWELL, 0, yp - 0.5, P, yt + 0.4)
    rect(c, NSDM, 0, yn - 0.125, P, yn + 0.64 + 0.125)
    rect(c, PSDM, 0, yp - 0.125, P, yp + 0.42 + 0.125)
    ntap_row(c, yt, yv)
    # Q from the NMOS to the PMOS drain, both sides
    for x in (0.30, P - 0.30):
        track(c, x, yq_n, yq_p)
    # cross-coupling: Q to NAND B's gate below, QB to NAND A's gate above
    yq2, yqb2 = yq_n - LINE, yq_p + LINE
    ym1 = y[('u', 'QB')]
    track(c, 0.76, yq_n, yq2)
    rect(c, M1, 0.76 - 0.16, yq2 - 0.115, P - 0.76 + 0.16, yq2 + 0.115)
    track(c, P - 0.76, yq2, ym1)
    track(c, P - 0.76, yq_p, yqb2)
    rect(c, M1, 0.76 - 0.16, yqb2 - 0.115, P - 0.76 + 0.16, yqb2 + 0.115)
    track(c, 0.76, yqb2, ym1)
    pins = {'S_N': (1.22, y[('u', 'S_N')]), 'R_N': (P - 1.22, y[('u', 'S_N')]), 'Q': (1.22, yq_n),
            'VSS': pn[('d', 'VSS')][0][1], 'VDD': yv, 'top': yt + 0.4, 'VDDX': P / 2, 'VSSX': 2.65}
    return c, h, pins


def side(d, s):
    return {k: v for k, v in d.items() if k[0] == s}


def rd_driver():
    """tri-state RD driver. Tier 1: NI/NN2/NN1 and NO below, PI/PG2/PG1 and PO above;
    tier 2: PN1-PN2 below, NG1-NG2 above. Metal-2 jumpers at fixed x join each net's lines."""
    c = gdstk.Cell("rd_driver")
    x0, xr = 0.3, 2.4
    XB, XRCS, XQ, XPG, XNG, XRD = 0.25, 1.09, 1.52, 1.98, 2.44, 2.975
    ml = PAD0 + PADSTEP + GAP
    yb0 = 1.2                                   # tier 1 source-drain lines, first level
    yt1 = yb0 + 0.3 + 1.0                       # tier 1 NMOS tops
    yp1 = yt1 + 2 * ml + 2 * LINE               # tier 1 PMOS bottoms
    yz0 = yp1 + 1.0 + 0.3                       # shared line zone, first level (VDD)
    ye = yz0 + 3 * LINE + 0.3                   # tier 2 PMOS bottom
    yB = ye + 0.84 + 2 * ml + 2 * LINE          # tier 2 NMOS bottom
    A = row(c, x0, yt1 - 0.42, 0.42, [('c', 'RCSB'), ('g', 0.15, 'RCS'), ('c', 'VSS'), ('g', 0.15, 'RCSB'),
            ('c', 'NG'), ('g', 0.15, 'Q'), ('c', 'VSS')], False, {'RCSB': 0, 'Q': 1, 'RCS': 2},
            {'VSS': 0, 'RCSB': 1, 'NG': 2}, sd0=yb0)
    C = row(c, xr, yt1 - 1.0, 1.0, [('c', 'VSS'), ('g', 0.15, 'NG'), ('c', 'RD')], False, {'NG': 0},
            {'VSS': 0, 'RD': 1}, sd0=yb0)
    D = row(c, x0, yp1, 0.42, [('c', 'RCSB'), ('g', 0.15, 'RCS'), ('c', 'VDD'), ('g', 0.15, 'RCS'),
            ('c', 'PG'), ('g', 0.15, 'Q'), ('c', 'VDD')], True, {'RCSB': 2, 'Q': 1, 'RCS': 0},
            {'VDD': 0, 'RCSB': 1, 'PG': 2}, flip=True, sd0=yz0)
    F = row(c, xr, yp1, 1.0, [('c', 'VDD'), ('g', 0.15, 'PG'), ('c', 'RD'), ('g', 0.15, 'PG'), ('c', 'VDD')],
            True, {'PG': 0}, {'VDD': 0, 'RD': 1}, flip=True, sd0=yz0)
    E = row(c, x0 + 0.43, ye, 0.84, [('c', 'VDD'), ('g', 0.15, 'Q'), ('n',), ('g', 0.15, 'RCSB'), ('c', 'NG')],
            True, {'RCSB': 0, 'Q': 1, 'RCS': 2}, {'NG': 0, 'VDD': 3}, sd0=yz0 + 3 * LINE)
    B = row(c, x0 + 0.43, yB, 0.64, [('c', 'PG'), ('g', 0.15, 'Q'), ('n',), ('g', 0.15, 'RCS'), ('c', 'VSS')],
            False, {'RCSB': 2, 'Q': 1, 'RCS': 0}, {'VSS': 0, 'PG': 1}, flip=True)
    ext = [(('d', 'RCSB'), XB), (('u', 'RCSB'), XB), (('u', 'RCS'), XRCS), (('u', 'Q'), XQ),
           (('d', 'PG'), XPG), (('u', 'PG'), XPG), (('d', 'NG'), XNG), (('u', 'NG'), XNG)]
    y1 = lines(c, merge(side(A, 'd'), side(C, 'd')), ext)
    m1 = lines(c, merge(side(A, 'u'), side(C, 'u'), side(D, 'u'), side(F, 'u')), ext)
    z = lines(c, merge(side(D, 'd'), side(F, 'd'), side(E, 'd')), ext)
    m2 = lines(c, merge(side(E, 'u'), side(B, 'u')), ext)
    t2 = lines(c, side(B, 'd'), ext)
    # supplies: VSS rails, VDD rail, wells, implants
    ytop = t2[('d', 'PG')] + 0.3
    for yr in (y1[('d', 'VSS')], t2[('d', 'VSS')], z[('d', 'VDD')]):
        rect(c, M1, 0, yr - 0.115, P, yr + 0.115)
    rect(c, NWELL, 0, yp1 - 1.02 + 0.5, P, ye + 0.84 + 0.6)
    rect(c, NSDM, 0, yt1 - 1.0 - 0.125, P, yt1 + 0.125)
    rect(c, PSDM, 0, yp1 - 0.125, P, yp1 + 1.125)
    rect(c, PSDM, 0, ye - 0.125, P, ye + 0.965)
    rect(c, NSDM, 0, yB - 0.125, P, yB + 0.765)
    ntap(c, 2.14, yz0 + 0.15, z[('d', 'VDD')])
    # jumpers
    track(c, XB, y1[('d', 'RCSB')], z[('d', 'RCSB')])
    via(c, XB, m1[('u', 'RCSB')])
    via(c, XB, m2[('u', 'RCSB')])
    rect(c, M2, XB - 0.13, z[('d', 'RCSB')], XB + 0.13, m2[('u', 'RCSB')])
    track(c, XRCS, m1[('u', 'RCS')], m2[('u', 'RCS')])
    rect(c, M2, XRCS - 0.13, y1[('d', 'RCSB')], XRCS + 0.13, m1[('u', 'RCS')])
    via2(c, XRCS, y1[('d', 'RCSB')])
    track(c, XQ, m1[('u', 'Q')], m2[('u', 'Q')])
    track(c, XPG, m1[('u', 'PG')], z[('d', 'PG')])
    track(c, XPG, z[('d', 'PG')], t2[('d', 'PG')])
    track(c, XNG, y1[('d', 'NG')], m1[('u', 'NG')])
    track(c, XNG, m1[('u', 'NG')], z[('d', 'NG')])
    track(c, XRD, y1[('d', 'RD')], z[('d', 'RD')])
    yrd = (m1[('u', 'Q')] + m1[('u', 'RCS')]) / 2
    via2(c, XRD, yrd)
    return c, {'RCS': y1[('d', 'RCSB')], 'RD': yrd, 'Q': (XQ, m2[('u', 'Q')]), 'VSS': (y1[('d', 'VSS')], t2[('d', 'VSS')]),
               'VDD': z[('d', 'VDD')], 'top': ytop}


def wbl_latch():
    """data latch. Tier A (NMOS): MNA, MNW1-MNW2 and MNI; tier B (PMOS, facing A): MPA, MPW1-MPW2
    and MPI, the gates of each inverter pair at one x; keepers MNK below A, MPK above B, each
    sharing its partner's zone of lines. Jumpers: WBL at XW, WBLB at 0.65, WCSN at 2.295."""
    c = gdstk.Cell("wbl_latch")
    x0, xi, XW = 0.3, 2.15, 0.25
    yd = 1.1                                    # MNK bottom
    z0 = yd + 0.42 + 0.3                        # MNK/A zone, tracks z0, z0 + LINE
    ya = z0 + LINE + 0.3                        # A bottom
    yb = ya + 1.0 + MID + LINE                  # B bottom
    u0 = yb + 2.0 + 0.3                         # B/MPK zone, tracks u0 .. u0 + 2 LINE
    yc = u0 + 2 * LINE + 0.3                    # MPK bottom
    D = row(c, x0, yd, 0.42, [('c', 'WBLB'), ('g', 2.0, 'WBL'), ('c', 'VSS')], False, {'WBL': 0},
            {'WBLB': 0, 'VSS': 1}, flip=True, sd0=z0)
    A = row(c, x0, ya, 1.0, [('c', 'WBL'), ('g', 0.15, 'WBLB'), ('c', 'VSS'), ('g', 0.15, 'WD'), ('n',),
            ('g', 0.15, 'WCS'), ('c', 'WBLB')], False, {'WBLB': 0, 'WD': 0, 'WCS': 0},
            {'WBL': 0, 'VSS': 0, 'WBLB': 1}, sd0=z0 + LINE)
    AI = row(c, xi, ya + 0.58, 0.42, [('c', 'WCSN'), ('g', 0.15, 'WCS'), ('c', 'VSS')], False, {'WCS': 0},
             {'WCSN': 1, 'VSS': 0}, sd0=z0 + LINE)
    B = row(c, x0, yb, 2.0, [('c', 'WBL'), ('g', 0.15, 'WBLB'), ('c', 'VDD'), ('g', 0.15, 'WD'), ('n',),
            ('g', 0.15, 'WCSN'), ('c', 'WBLB')], True, {'WBLB': 1, 'WD': 1, 'WCSN': 0},
            {'WBL': 0, 'VDD': 2, 'WBLB': 1}, flip=True, sd0=u0)
    BI = row(c, xi, yb, 0.84, [('c', 'WCSN'), ('g', 0.15, 'WCS'), ('c', 'VDD')], True, {'WCS': 1},
             {'WCSN': 0, 'VDD': 2}, flip=True, sd0=u0)
    C = row(c, x0, yc, 0.42, [('c', 'WBLB'), ('g', 1.0, 'WBL'), ('c', 'VDD')], True, {'WBL': 0},
            {'WBLB': 1, 'VDD': 0}, sd0=u0 + 2 * LINE)
    ext = [(('u', 'WBL'), XW), (('d', 'WBL'), XW), (('u', 'WBLB'), 0.65), (('u', 'WCSN'), 2.295)]
    zd = lines(c, merge(side(D, 'd'), side(A, 'd'), side(AI, 'd')), ext + [(('d', 'VSS'), 3.30)])
    gd = lines(c, side(D, 'u'), ext)
    g = lines(c, merge(side(A, 'u'), side(AI, 'u'), side(B, 'u'), side(BI, 'u')), ext)
    zu = lines(c, merge(side(B, 'd'), side(BI, 'd'), side(C, 'd')), ext)
    gu = lines(c, side(C, 'u'), ext)
    # jumpers
    for y in (gd[('u', 'WBL')], zd[('d', 'WBL')], zu[('d', 'WBL')], gu[('u', 'WBL')]):
        via(c, XW, y)
    rect(c, M2, XW - 0.13, 0, XW + 0.13, gu[('u', 'WBL')])
    track(c, 0.65, zd[('d', 'WBLB')], zu[('d', 'WBLB')])
    via(c, 0.65, g[('u', 'WBLB')], tall=True)
    track(c, 2.295, zd[('d', 'WCSN')], zu[('d', 'WCSN')])
    via(c, 2.295, g[('u', 'WCSN')])
    # ports: WD on metal 3 at its gate line, WCS on metal 3 below it
    ywd, ywcs = g[('u', 'WD')], ya + 0.5
    up(c, 1.09, ywd, 3, tall=True)
    up(c, 1.80, ywd, 2)
    rect(c, M2, 1.67, ywcs, 1.93, ywd)
    up(c, 1.80, ywcs, 3, 2)
    for y in (ywd, ywcs):
        rect(c, M3, 0, y - 0.2, P, y + 0.2)
    # well, well tap, supplies
    yv = zu[('d', 'VDD')]
    ntap(c, 2.725, yc + 0.21, yv)
    rect(c, NWELL, 0, yb - 0.18, P, yc + 0.42 + 0.4)
    rect(c, NSDM, 0, ya - 0.125, xi + 0.845, ya + 1.125)
    rect(c, PSDM, 0, yb - 0.125, xi + 0.845, yb + 0.965)
    up(c, 2.60, yv, 3)
    via(c, 3.30, zd[('d', 'VSS')])
    return c, {'WBL': XW, 'WD': ywd, 'WCS': ywcs, 'VDD': (2.60, yv), 'VSS': (3.30, zd[('d', 'VSS')]),
               'top': gu[('u', 'WBL')] + 0.25}


def rbl_precharge():
    """precharge MP (left, gates up) and the StrongARM's input capacitor XC1 (right, gates down), an
    RBL load drawn beside it. MP's drain and XC1's gate share one RBL line below; XC1's VSS contacts
    run up on li to the array's bottom tap row at y = PC_TAPY. MP's well tap sits above its gate line,
    tied up to the VDD strap. RBL on metal 2 at RBLX through the block."""
    c = gdstk.Cell("rbl_precharge")
    cap = row(c, P - 2.27, 0, 2.0, [('c', 'VSS'), ('g', 1.4, 'RBL'), ('c', 'VSS')], False, {'RBL': 0},
              {'VSS': 0}, flip=True, sd0=PC_TAPY)
    mp = row(c, 0.3, -0.64, 0.6, [('c', 'VDD'), ('g', 0.15, 'PRE_N'), ('c', 'RBL')], True, {'PRE_N': 0},
             {'RBL': 0, 'VDD': 1})
    XV = 0.6
    ext = [(('u', 'RBL'), RBLX), (('d', 'RBL'), RBLX), (('d', 'VDD'), XV)]
    rl = lines(c, merge(side(cap, 'u'), side(mp, 'd')), ext)
    g = lines(c, side(mp, 'u'))
    yr = rl[('d', 'RBL')]
    via(c, RBLX, yr)
    yp = g[('u', 'PRE_N')]
    xg = mp[('u', 'PRE_N')][0][0]
    up(c, xg, yp, 3)
    rect(c, M3, 0, yp - 0.2, P, yp + 0.2)
    xv, yv = XV, mp[('d', 'VDD')][0][1]
    yt = 1.65
    rect(c, TAP, xv - 0.205, yt - 0.135, xv + 0.205, yt + 0.135)
    rect(c, NSDM, 0, yt - 0.26, xv + 0.33, yt + 0.26)
    sq(c, LICON, xv, yt, 0.17)
    rect(c, LI, xv - 0.085, yt - 0.165, xv + 0.085, yt + 0.165)
    rect(c, NWELL, 0, -0.82, 1.20, yt + 0.315)
    up(c, xv, yv, 3)
    stack(c, xv, yt, 3)
    return c, {'PRE_N': yp, 'RBL': yr, 'VDD': [(xv, yv), (xv, yt)], 'bottom': yv - 0.2}


def strongarm():
    """StrongARM, mirror-symmetric about the column's centre line: INN (VREF) side left, INP (RBL)
    side right. Rows from the top: kick dummies D; input pair (two fingers each, sources shared);
    latch NMOS M4 | tail M0 | M3; latch PMOS M6 | M5; reset PMOS M10 M8 | M7 M9. Jumpers on metal 2:
    SAE on the centre line, DP/DN and OUTP/OUTN at mirrored x."""
    c = gdstk.Cell("strongarm")
    XS, XDP, XOP = P / 2, 0.975, 0.395           # SAE; DP and OUTP jumpers (DN, OUTN mirrored)
    m = lambda x: P - x
    y4 = 1.15                                   # reset PMOS bottom (gates down)
    z3 = y4 + 0.42 + 0.3                        # reset/latch PMOS zone: DP DN | OUTP OUTN | VDD
    y3 = z3 + 2 * LINE + 0.3                    # latch PMOS bottom (gates up)
    y2 = y3 + 1.0 + MID + 2 * LINE              # latch NMOS and tail bottom (gates down)
    z1 = y2 + 1.0 + 0.3                         # latch NMOS/pair zone: OUTP VSS OUTN | DP DN | S
    y1 = z1 + 2 * LINE + 0.3                    # pair bottom (gates up)
    R4 = merge(row(c, 0.25, y4, 0.42, [('c', 'DP'), ('g', 0.15, 'SAE'), ('c', 'VDD'), ('g', 0.15, 'SAE'),
               ('c', 'OUTP')], True, {'SAE': 0}, {'DP': 0, 'VDD': 2, 'OUTP': 1}, flip=True, sd0=z3),
               row(c, m(0.25) - 1.15, y4, 0.42, [('c', 'OUTN'), ('g', 0.15, 'SAE'), ('c', 'VDD'),
               ('g', 0.15, 'SAE'), ('c', 'DN')], True, {'SAE': 0}, {'DN': 0, 'VDD': 2, 'OUTN': 1},
               flip=True, sd0=z3))
    R3 = merge(row(c, 0.325, y3, 1.0, [('c', 'OUTP'), ('g', 0.15, 'OUTN'), ('c', 'VDD')], True, {'OUTN': 1},
               {'OUTP': 1, 'VDD': 0}, sd0=z3 + 2 * LINE),
               row(c, m(0.325) - 0.72, y3, 1.0, [('c', 'VDD'), ('g', 0.15, 'OUTP'), ('c', 'OUTN')], True,
               {'OUTP': 0}, {'OUTN': 1, 'VDD': 0}, sd0=z3 + 2 * LINE))
    R2 = merge(row(c, 0.25, y2, 1.0, [('c', 'OUTP'), ('g', 0.3, 'OUTN'), ('c', 'DP')], False, {'OUTN': 1},
               {'OUTP': 0, 'DP': 1}, flip=True, sd0=z1),
               row(c, P / 2 - 0.485, y2, 0.42, [('c', 'S'), ('g', 0.4, 'SAE'), ('c', 'VSS')], False,
               {'SAE': 0}, {'S': 2, 'VSS': 0}, flip=True, sd0=z1),
               row(c, m(0.25) - 0.87, y2, 1.0, [('c', 'DN'), ('g', 0.3, 'OUTP'), ('c', 'OUTN')], False,
               {'OUTP': 2}, {'OUTN': 0, 'DN': 1}, flip=True, sd0=z1))
    yc = y1 + 1.5 + 0.30                        # input pads: pair fingers and dummy joined in poly
    R1 = row(c, P / 2 - 1.705, y1, 1.5, [('c', 'S'), ('G', 0.5, 'INN', 0.435), ('c', 'DP'),
             ('G', 0.5, 'INN', 0.435), ('c', 'S'), ('G', 0.5, 'INP', 0.435), ('c', 'DN'),
             ('G', 0.5, 'INP', 0.435), ('c', 'S')], False, {}, {'S': 0, 'DP': 1, 'DN': 1}, sd0=z1 + 2 * LINE)
    yd = yc + 0.30                              # dummies bottom
    D = row(c, P / 2 - 1.425, yd, 0.42, [('c', 'SAE'), ('G', 1.0, 'INN', 0.435), ('c', 'SAE'),
            ('G', 1.0, 'INP', 0.435), ('c', 'SAE')], False, {}, {'SAE': 0}, flip=True)
    for x in (P / 2 - 1.42, P / 2 + 0.14):
        rect(c, POLY, x, yc - 0.135, x + 1.28, yc + 0.135)
    for x in (m(RBLX), RBLX):
        pcon(c, x, yc)
        mcon(c, x, yc, (0.26, 0.32))
    ext = [(('u', 'SAE'), XS), (('d', 'SAE'), XS), (('d', 'DP'), XDP), (('d', 'DN'), m(XDP)),
           (('d', 'OUTP'), XOP), (('d', 'OUTN'), m(XOP)), (('u', 'OUTP'), XOP), (('u', 'OUTN'), m(XOP)),
           (('d', 'VSS'), 2.40), (('d', 'VDD'), 1.40)]
    gb = lines(c, side(R4, 'u'), ext)
    zb = lines(c, merge(side(R4, 'd'), side(R3, 'd')), ext)
    gm = lines(c, merge(side(R3, 'u'), side(R2, 'u')), ext)
    zm = lines(c, merge(side(R2, 'd'), side(R1, 'd')), ext)
    zt = lines(c, side(D, 'd'), ext)
    # jumpers
    ysb, yst = gb[('u', 'SAE')], zt[('d', 'SAE')]
    rect(c, M2, XS - 0.13, ysb, XS + 0.13, yst)
    for y in (ysb, gm[('u', 'SAE')], yst):
        via(c, XS, y)
    for x, n in ((XDP, 'DP'), (m(XDP), 'DN')):
        track(c, x, zb[('d', n)], zm[('d', n)])
    for x, n in ((XOP, 'OUTP'), (m(XOP), 'OUTN')):
        track(c, x, zb[('d', n)], zm[('d', n)])
        via(c, x, gm[('u', n)])
    # inputs: RBL and VREF on metal 2 at mirrored x, equal lengths up to VREF's line; SAE's port
    # line at the bottom, away from VREF's line and the inputs (it coupled 0.77 fF into VREF)
    ysae, yref = ysb + 0.3, yst + 0.7
    for x in (RBLX, m(RBLX)):
        via(c, x, yc, tall=True)
        rect(c, M2, x - 0.13, yc, x + 0.13, yref + 0.2)
    up(c, m(RBLX), yref, 3, 2)
    up(c, XS, ysae, 3, 2)
    for y in (ysae, yref):
        rect(c, M3, 0, y - 0.2, P, y + 0.2)
    # well, well tap, supplies
    yv = zb[('d', 'VDD')]
    ntap(c, 2.30, y3 + 0.5, yv)
    rect(c, NWELL, 0, y4 - 0.18 - 0.3, P, y3 + 1.0 + 0.18)
    rect(c, PSDM, 0, y4 - 0.125, P, y4 + 0.545)
    rect(c, NSDM, 0, y2 - 0.125, P, y2 + 1.125)
    rect(c, NSDM, 0, y1 - 0.125, P, yd + 0.545)
    up(c, 1.40, yv, 3)
    up(c, 2.40, zm[('d', 'VSS')], 3)
    return c, {'SAE': ysae, 'VREF': yref, 'RBL': RBLX, 'OUTP': XOP, 'zOUT': zb[('d', 'OUTP')],
               'VDD': (1.40, yv), 'VSS': (2.40, zm[('d', 'VSS')]), 'top': yref + 0.2,
               'bottom': ysb - 0.2}


def column_array(g):
    """the 20 rows with their tap rows and bitlines (WBL, RBL, VSS on metal 2)"""
    c = gdstk.Cell("column_array")
    top = array(c, g)
    ptap_row(c, -0.75)
    ptap_row(c, top + 0.75)
    rect(c, M2, 0.95, 0, 1.15, top)                  # WBL
    rect(c, M2, 2.44, H, 2.64, top - H)              # RBL
    rect(c, M2, 3.20, -0.75, 3.40, top + 0.75)       # VSS
    return c


def strap(c, pts, w=0.4):
    """a metal-4 strap through pts, each step straight across or straight up"""
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        rect(c, M4, min(x0, x1) - w / 2, min(y0, y1) - w / 2, max(x0, x1) + w / 2, max(y0, y1) + w / 2)


def column(lib):
    """the column's drawing (cell column_core, no labels), bottom to top: RD driver, tap row, output
    latch, StrongARM, precharge, the 20 rows, data latch. Supplies: VDD and VSS on metal-4 straps (VSS through the array on its metal-2
    track); ports on metal 3 across the pitch (controls), metal 2 (bitlines, Q), metal 1 (wordlines)."""
    g = gc3t()
    arr = column_array(g)
    sl, slh, psl = sense_latch()
    rd, prd = rd_driver()
    sa, psa = strongarm()
    pc, ppc = rbl_precharge()
    wl, pwl = wbl_latch()
    lib.add(g, arr, sl, slh, rd, sa, pc, wl)
    c = gdstk.Cell("column_core")
    Y = {}
    Y['rd'] = -0.24
    ytap = Y['rd'] + rd.bounding_box()[1][1] + 0.4   # tap row: the latch's and the driver's NMOS
    Y['sl'] = ytap + 0.35 - 0.04
    Y['sa'] = Y['sl'] + 6.34 + 0.675                 # SAE's metal 2 clear of the latch's tap track
    Y['pc'] = Y['sa'] + psa['top'] + 1.84            # precharge's VDD pad 0.3 clear of VREF
    Y['arr'] = Y['pc'] + PC_TAPY + 0.75
    Y['wl'] = Y['arr'] + 31.5 + 1.005
    for k, cell in (('rd', rd), ('sl', sl), ('sa', sa), ('pc', pc), ('arr', arr), ('wl', wl)):
        c.add(gdstk.Reference(cell, (0, Y[k])))
    f = lambda k, y: Y[k] + y
    # tap row between the driver and the latch; VSS of the driver's rails on metal 2 at 3.45
    ptap_row(c, ytap, xs=3.45, top=3)
    via3(c, 3.45, ytap, tall=True)
    rect(c, M2, 3.32, f('rd', prd['VSS'][0]), 3.58, ytap)
    for y in prd['VSS']:
        via(c, 3.45, f('rd', y))
    # Q: latch to driver
    xq, yq = psl['Q']
    via(c, xq, f('sl', yq))
    rect(c, M2, xq - 0.13, ytap, xq + 0.13, f('sl', yq))
    rect(c, M2, xq - 0.13, ytap - 0.13, prd['Q'][0] + 0.13, ytap + 0.13)
    rect(c, M2, prd['Q'][0] - 0.13, f('rd', prd['Q'][1]), prd['Q'][0] + 0.13, ytap)
    # OUTP, OUTN: StrongARM to the latch's S_N and R_N, mirrored
    yj = Y['sa'] - 0.05
    for (xs, ys), xo in ((psl['S_N'], psa['OUTP']), (psl['R_N'], P - psa['OUTP'])):
        via(c, xs, f('sl', ys))
        rect(c, M2, xs - 0.13, f('sl', ys), xs + 0.13, yj)
        rect(c, M2, min(xs, xo) - 0.13, yj - 0.13, max(xs, xo) + 0.13, yj + 0.13)
        rect(c, M2, xo - 0.13, yj, xo + 0.13, f('sa', psa['zOUT']))
    rect(c, NWELL, 0, f('sl', 6.7), P, f('sa', 1.0))   # the latch's well joined to the reset PMOS well
    # RBL: StrongARM input to the array
    rect(c, M2, RBLX - 0.13, f('sa', psa['top']), RBLX + 0.13, f('arr', H))
    # data latch: WBL and VSS from the array
    rect(c, M2, 0.95, f('arr', 31.5), 1.15, Y['wl'] + 0.13)
    rect(c, M2, pwl['WBL'] - 0.13, Y['wl'] - 0.13, 1.15, Y['wl'] + 0.13)
    rect(c, M2, 3.17, f('arr', 32.25), 3.43, f('wl', pwl['VSS'][1]))
    # supplies on metal 4
    vdd = [(0.67, f('rd', prd['VDD'])), (psl['VDDX'], f('sl', psl['VDD'])), (psa['VDD'][0], f('sa', psa['VDD'][1]))]
    vdd += [(x, f('pc', y)) for x, y in ppc['VDD']] + [(pwl['VDD'][0], f('wl', pwl['VDD'][1]))]
    vss = [(3.45, ytap), (psl['VSSX'], f('sl', psl['VSS'])), (psa['VSS'][0], f('sa', psa['VSS'][1])),
           (3.30, f('arr', -0.75))]
    up(c, 0.67, vdd[0][1], 4)
    up(c, vdd[1][0], vdd[1][1], 4, 2)
    up(c, vss[1][0], vss[1][1], 4)
    up(c, 3.30, vss[3][1], 4, 2)
    for x, y in vdd[2:] + vss[2:3]:
        via3(c, x, y)
    path = lambda pts: [q for a, b in zip(pts, pts[1:]) for q in (a, (a[0], b[1]))] + [pts[-1]]
    strap(c, path(vdd))
    strap(c, path(vss))
    for n, y in (('RCS', f('rd', prd['RCS'])), ('RD', f('rd', prd['RD']))):
        rect(c, M3, 0, y - 0.2, P, y + 0.2)
    top = Y['wl'] + wl.bounding_box()[1][1]
    rect(c, BOUND, 0, 0, P, top)
    pins = {'RCS': f('rd', prd['RCS']), 'RD': f('rd', prd['RD']), 'SAE': f('sa', psa['SAE']),
            'VREF': f('sa', psa['VREF']), 'PRE_N': f('pc', ppc['PRE_N']), 'WD': f('wl', pwl['WD']),
            'WCS': f('wl', pwl['WCS']), 'Q': (xq, ytap), 'VSS': vss[0], 'arr': Y['arr']}
    lib.add(c)
    return c, pins


def ports(c, pins, x0=0.0, flip=False, sfx="", shared=True):
    """port labels of one column placed at x0 (mirrored if flip): controls on metal 3, bitlines and
    Q on metal 2, supplies on metal 4, wordlines on metal 1, and the 20 storage nodes on li"""
    X = (lambda x: x0 + P - x) if flip else (lambda x: x0 + x)
    ya = lambda y: pins['arr'] + y
    if shared:
        for n in ('RCS', 'RD', 'SAE', 'VREF', 'PRE_N', 'WD', 'WCS'):
            label(c, M3, n, X(0.1), pins[n])
        label(c, M4, "VDD", X(0.6), ya(15.0))
        label(c, M4, "VSS", X(pins['VSS'][0]), pins['VSS'][1])
        for r in range(20):
            y = ya(row_y(r))
            o = (lambda d: y + d) if r % 2 == 0 else (lambda d: y + 2 * H - d)
            label(c, M1, "WWL%d" % r, X(0.05), o(0.415))
            label(c, M1, "RWL%d" % r, X(0.05), o(0.785))
    label(c, M2, "RBL" + sfx, X(RBLX), ya(15.0))
    label(c, M2, "WBL" + sfx, X(1.05), ya(15.0))
    label(c, M2, "Q" + sfx, X(pins['Q'][0]), pins['Q'][1])
    for r in range(20):
        y = ya(row_y(r))
        label(c, LI, "SN%d%s" % (r, sfx), X(1.5), y + (0.43 if r % 2 == 0 else 2 * H - 0.43))


def column_x3(lib, core, pins):
    """the column, labelled; and three of them abutted, the middle one mirrored (its extraction
    gives the coupling between neighbouring bitlines), ports of column k suffixed _k"""
    col = gdstk.Cell("column")
    col.add(gdstk.Reference(core))
    ports(col, pins)
    x3 = gdstk.Cell("column_x3")
    for k in range(3):
        x3.add(gdstk.Reference(core, (2 * P, 0), rotation=3.141592653589793, x_reflection=True) if k == 1
               else gdstk.Reference(core, (k * P, 0)))
        ports(x3, pins, k * P, k == 1, "_%d" % k, k == 0)
    lib.add(col, x3)


def main(path):
    lib = gdstk.Library()
    column_x3(lib, *column(lib))
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
