#!/usr/bin/env python3
"""Read model of poplar-line: RBL, VREF, margin and bit-error probability of one read.

Built from a parameter dict (model/params.py measures one at a corner's process). The points
measured are the supply and temperature pairs in params["points"]: the model bench measures the
corner's own point; the trim procedure measures model/params.py GRID, the four extremes (1.62 and
1.98 V at -20 and 85 C) and the test condition (1.80 V, 25 C). Between them each result is
interpolated (`_blend`): bilinear over the four extremes plus a bump through the centre; one
point alone is held constant (as a share of VDD where the quantity is ratiometric).

The equations, in the order of a read (bit b = 1 a one, 0 a zero; z = the read cell's mismatch
in its sigmas, toward failing):
  (1) gate shifts     dVt_k = z * sigma_k for MW, MS, MR (kit formula; the worst of 1,600 cells
                      is z = 3.227). Toward failing: a one's MS, MR up and MW the worse of up and
                      down; a zero's all three down.
  (2) write level     SN(0) = V_turn,b(dVt_MW): SN after the write, WWL's fall and WBL's turn to
                      the opposite bit, measured at dVt_MW = -dvw, 0, +dvw; quadratic between.
  (3) hold            C_sn(SN) dSN/dt = -I_MW(SN, WBL = not b, gate -dVt_MW), for hold_s;
                      solved as t = integral of C_sn / I_MW dSN (`_settle`).
  (4) read lift       SN_read(V) = SN(hold) + lift_b(V): RWL's rise and RBL's fall (to V)
                      coupled onto SN, measured on the column against RBL's voltage V.
  (5) read bitline    C_rbl(V) dV/dt = -[I_stack(SN_read(V) - dVt_MS, V, VDD - dVt_MR)
                                        + 19 I_stack(SN_other, V, 0)]
                      from V = VDD + step_b over t_read_b: the read cell's stack against the
                      19 unread cells' leakage (they hold the opposite bit, nominal); step_b is
                      RBL's move from the read's own edges (precharge release, RWL's coupling,
                      the StrongARM's input at rest) with no read current.
  (6) reference       VREF(code) = r(code) * VDD + e_f(code): the ladder's tap ratio r and the
                      follower's error e_f at the code (operating points);
                      VREF_sae,b = VREF(code) + k_b: what the other half's sense (its 40
                      StrongARMs' kick) and this half's edges left on VREF at SAE's start,
                      measured at one code (kick_code) and taken for every code.
  (7) margins         margin1 = VREF_sae,1 - RBL(one), margin0 = RBL(zero) - VREF_sae,0.
  (8) bit error       P_b = E_z[ Phi(-margin_b(z) / sigma_off) ], z ~ N(0, 1) (Gauss-Hermite),
                      sigma_off the StrongARM's offset sigma; ber = (P_0 + P_1) / 2.
The StrongARM's own edge kick and its pull while SAE is high come after SAE's start and are not
in the margins, as in the margin bench.
"""
import math

import numpy as np

Z_WORST = 3.227            # Phi^-1(1 - 1/1600): the worst of 1,600 cells
N_UNREAD = 19              # the other cells on RBL
GH_NODES = 24              # Gauss-Hermite nodes of (8)

_TOP = {  # name: (low, high)
    "sigma_mw_v": (1e-4, 0.2), "sigma_ms_v": (1e-4, 0.2), "sigma_mr_v": (1e-4, 0.3),
    "offset_sigma_v": (1e-4, 0.05), "fclk_hz": (1e6, 1e9),
}
_POINT_SCALARS = {
    "vdd": (1.4, 2.2), "temp": (-55.0, 150.0), "dvw_v": (1e-4, 0.3),
    "lift1_v": (-0.5, 0.5), "lift0_v": (-0.5, 0.5),
    "rbl_step0_v": (-0.5, 0.5), "rbl_step1_v": (-0.5, 0.5),
    "vref_kick0_v": (-0.2, 0.2), "vref_kick1_v": (-0.2, 0.2),
    "t_read0_s": (1e-10, 1e-7), "t_read1_s": (1e-10, 1e-7), "kick_code": (0, 31),
}
_POINT_VECTORS = {  # name: (low, high, length or None)
    "stack_rwl_v": (-0.5, 2.5, None), "stack_sn_v": (-0.5, 2.5, None), "stack_rbl_v": (-0.5, 2.5, None),
    "mw_sn_v": (-0.5, 2.5, None), "mw_wwl_v": (-1.0, 1.0, None),
    "csn_v": (-0.5, 2.5, None), "csn_f": (1e-17, 1e-12, None),
    "crbl_v": (-0.5, 2.5, None), "crbl_f": (1e-16, 1e-11, None),
    "write1_v": (-0.5, 2.5, 3), "write0_v": (-0.5, 2.5, 3), "turn1_v": (-0.5, 2.5, 3), "turn0_v": (-0.5, 2.5, 3),
    "vref_dc_v": (0.0, 2.5, 32), "tap_v": (0.0, 2.5, 32),
    "lift1_tab_v": (-1.0, 1.0, None), "lift0_tab_v": (-1.0, 1.0, None),
}
_POINT_TABLES = {  # name: (|value| bound, axes)
    "stack_a": (1e-2, ("stack_rwl_v", "stack_sn_v", "stack_rbl_v")),
    "mw_wbl0_a": (1e-2, ("mw_wwl_v", "mw_sn_v")),
    "mw_wbl1_a": (1e-2, ("mw_wwl_v", "mw_sn_v")),
}


def _num(name, x, lo, hi):
    if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
        raise ValueError("parameter %s: not a number (%r)" % (name, x))
    x = float(x)
    if not math.isfinite(x):
        raise ValueError("parameter %s: not finite (%r)" % (name, x))
    if not lo <= x <= hi:
        raise ValueError("parameter %s: %g outside its physical range %g..%g" % (name, x, lo, hi))
    return x


def _get(d, name, where):
    if name not in d:
        raise ValueError("parameter %s%s: missing" % (where, name))
    return d[name]


def _vector(name, x, lo, hi, n):
    if not isinstance(x, (list, tuple, np.ndarray)) or len(x) < 2:
        raise ValueError("parameter %s: not a list of numbers" % name)
    if n is not None and len(x) != n:
        raise ValueError("parameter %s: %d values, expected %d" % (name, len(x), n))
    return np.array([_num("%s[%d]" % (name, i), v, lo, hi) for i, v in enumerate(x)])


def _check_axis(name, a):
    if np.any(np.diff(a) <= 0):
        raise ValueError("parameter %s: not increasing" % name)


class _Point:
    """One measured supply and temperature: the device tables as arrays."""

    def __init__(self, d, i):
        w = "points[%d]." % i
        if not isinstance(d, dict):
            raise ValueError("parameter points[%d]: not a dict" % i)
        for k, (lo, hi) in _POINT_SCALARS.items():
            setattr(self, k, _num(w + k, _get(d, k, w), lo, hi))
        for k, (lo, hi, n) in _POINT_VECTORS.items():
            setattr(self, k, _vector(w + k, _get(d, k, w), lo, hi, n))
        for k in ("stack_rwl_v", "stack_sn_v", "stack_rbl_v", "mw_sn_v", "mw_wwl_v", "csn_v", "crbl_v"):
            _check_axis(w + k, getattr(self, k))
        if len(self.csn_f) != len(self.csn_v) or len(self.crbl_f) != len(self.crbl_v):
            raise ValueError("parameter %scsn_f or crbl_f: length differs from its voltage grid" % w)
        for k in ("lift1_tab_v", "lift0_tab_v"):
            if len(getattr(self, k)) != len(self.stack_rbl_v):
                raise ValueError("parameter %s%s: length differs from stack_rbl_v" % (w, k))
        for k, (bound, axes) in _POINT_TABLES.items():
            t = _get(d, k, w)
            shape = tuple(len(getattr(self, a)) for a in axes)
            try:
                arr = np.array(t, dtype=float)
            except (TypeError, ValueError):
                raise ValueError("parameter %s%s: not a table of numbers" % (w, k))
            if arr.shape != shape:
                raise ValueError("parameter %s%s: shape %s, expected %s" % (w, k, arr.shape, shape))
            if not np.all(np.isfinite(arr)):
                raise ValueError("parameter %s%s: not finite" % (w, k))
            if np.any(np.abs(arr) > bound):
                raise ValueError("parameter %s%s: a current beyond %g A" % (w, k, bound))
            setattr(self, k, arr)
        self._log_stack = np.log(np.maximum(self.stack_a, 1e-30))

    # device tables, interpolated: log of the current along gate voltages, linear along drain
    def i_stack(self, v_sn, v_rwl):
        """Read stack current (A) into RBL on the RBL grid, at SN and RWL (MS's and MR's gates)."""
        a = _interp_axis(self._log_stack, self.stack_rwl_v, v_rwl)
        a = _interp_axis(a, self.stack_sn_v, v_sn)
        return np.exp(a)

    def i_mw(self, wbl_high, v_gate):
        """MW current (A) out of SN on the SN grid (negative: into SN), WWL low at gate V_GATE."""
        t = self.mw_wbl1_a if wbl_high else self.mw_wbl0_a
        sign = np.sign(np.sum(t))
        la = np.log(np.maximum(np.abs(t), 1e-30))
        a = _interp_axis(la, self.mw_wwl_v, v_gate)
        return sign * np.exp(a)


def _interp_axis(arr, axis, x):
    """ARR interpolated linearly along its first dimension at X (clamped to the grid)."""
    x = min(max(x, axis[0]), axis[-1])
    j = int(np.searchsorted(axis, x) - 1)
    j = min(max(j, 0), len(axis) - 2)
    f = (x - axis[j]) / (axis[j + 1] - axis[j])
    return arr[j] * (1 - f) + arr[j + 1] * f


def _settle(v0, t, grid, rate, toward):
    """V after time T of dV/dt = rate(V) from V0 (rate on GRID; TOWARD = -1 falling, +1 rising):
    t(V) = integral from V0 to V of dV / rate(V), inverted on a fine grid."""
    if t <= 0:
        return v0
    end = grid[0] if toward < 0 else grid[-1]
    if (end - v0) * toward <= 0:
        return v0
    vs = np.linspace(v0, end, 2001)
    r = np.interp(vs, grid, rate) * toward
    if r[0] <= 0:
        return v0
    stop = np.argmax(r <= 0) if np.any(r <= 0) else len(vs)
    vs, r = vs[:stop], r[:stop]
    if len(vs) < 2:
        return v0
    dt = np.abs(np.diff(vs)) * 0.5 * (1 / r[:-1] + 1 / r[1:])
    tt = np.concatenate(([0.0], np.cumsum(dt)))
    if t >= tt[-1]:
        return float(vs[-1])
    return float(np.interp(t, tt, vs))


class ReadModel:
    """The read of one poplar-line cell at a corner's process; see the module's equations."""

    vdd_range = (1.62, 1.98)
    temp_range = (-20.0, 85.0)

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ValueError("parameters: not a dict")
        c = _get(params, "corner", "")
        if not isinstance(c, str) or not c:
            raise ValueError("parameter corner: not a name")
        self.corner = c
        for k, (lo, hi) in _TOP.items():
            setattr(self, "_" + k, _num(k, _get(params, k, ""), lo, hi))
        pts = _get(params, "points", "")
        if not isinstance(pts, (list, tuple)) or not pts:
            raise ValueError("parameter points: not a non-empty list")
        self._pts = [_Point(p, i) for i, p in enumerate(pts)]
        if len(self._pts) not in (1, 5):
            raise ValueError("parameter points: %d points; the model takes 1, or the four supply and "
                             "temperature extremes and a centre" % len(self._pts))
        if len(self._pts) == 5:
            self._basis_check()
        self.offset_sigma_v = self._offset_sigma_v
        self.vref_err_v = max(max(abs(p.vref_kick0_v), abs(p.vref_kick1_v)) for p in self._pts)
        self._memo = {}   # (point, bit, hold_s, z, mw_dir): RBL / VDD at that point

    # ---- interpolation over the measured points ----
    def _norm(self, vdd, temp):
        vs = sorted({p.vdd for p in self._pts})
        ts = sorted({p.temp for p in self._pts})
        return ((2 * vdd - vs[0] - vs[-1]) / (vs[-1] - vs[0]), (2 * temp - ts[0] - ts[-1]) / (ts[-1] - ts[0]))

    def _basis(self, x, y):
        return np.array([1.0, x, y, x * y, (1 - x * x) * (1 - y * y)])

    def _basis_check(self):
        a = np.array([self._basis(*self._norm(p.vdd, p.temp)) for p in self._pts])
        if abs(np.linalg.det(a)) < 1e-6:
            raise ValueError("parameter points: not the four supply and temperature extremes and a centre")
        self._ainv = np.linalg.inv(a)

    def _blend(self, f, vdd, temp):
        """f(point) evaluated at every measured point, interpolated to (vdd, temp)."""
        return self._blend_vals([f(p) for p in self._pts], vdd, temp)

    def _blend_vals(self, vals, vdd, temp):
        """One value a measured point, interpolated to (vdd, temp)."""
        vals = np.array(vals, dtype=float)
        if len(self._pts) == 1:
            return float(vals[0])
        return float(self._basis(*self._norm(vdd, temp)) @ (self._ainv @ vals))

    # ---- (1) to (5) at one measured point ----
    def _shifts(self, bit, z, mw_dir):
        """(1): gate shifts (MW, MS, MR) in volts, toward failing for z > 0."""
        s = 1.0 if bit else -1.0
        return (mw_dir * abs(z) * self._sigma_mw_v if bit else s * z * self._sigma_mw_v,
                s * z * self._sigma_ms_v, s * z * self._sigma_mr_v)

    @staticmethod
    def _sn_hold(p, bit, hold_s, dw):
        """(2), (3): SN at the end of the hold."""
        turn = p.turn1_v if bit else p.turn0_v
        xs = np.array([-p.dvw_v, 0.0, p.dvw_v])
        v0 = float(np.polyval(np.polyfit(xs, turn, 2), dw))
        i = p.i_mw(wbl_high=not bit, v_gate=-dw)
        rate = -i / np.interp(p.mw_sn_v, p.csn_v, p.csn_f)
        return _settle(v0, hold_s, p.mw_sn_v, rate, -1 if bit else 1)

    def _rbl_point(self, p, bit, hold_s, z, mw_dir):
        """(4), (5): RBL at SAE's start (V) at one measured point."""
        dw, ds, dr = self._shifts(bit, z, mw_dir)
        sn = self._sn_hold(p, bit, hold_s, dw)
        lift = p.lift1_tab_v if bit else p.lift0_tab_v
        other = self._sn_hold(p, 1 - bit, hold_s, 0.0)
        i = N_UNREAD * p.i_stack(other, 0.0)
        for j, v in enumerate(p.stack_rbl_v):
            i[j] += p.i_stack(sn + lift[j] - ds, p.vdd - dr)[j]
        c = np.interp(p.stack_rbl_v, p.crbl_v, p.crbl_f)
        v0 = p.vdd + (p.rbl_step1_v if bit else p.rbl_step0_v)
        t = p.t_read1_s if bit else p.t_read0_s
        return _settle(v0, t, p.stack_rbl_v, -i / c, -1)

    def _rbl(self, bit, vdd, temp, hold_s, z):
        _num("vdd", vdd, 1.4, 2.2)
        _num("temp", temp, -55.0, 150.0)
        _num("hold_s", hold_s, 0.0, 1.0)
        _num("sigma", z, -12.0, 12.0)
        dirs = (1.0, -1.0) if bit else (1.0,)
        pick = min if z >= 0 else max
        if bit:   # a one fails low: the worse MW direction is the one leaving RBL higher
            pick = max if z >= 0 else min
        vals = [self._blend_vals([self._rbl_ratio(i, bit, hold_s, z, d) for i in range(len(self._pts))],
                                 vdd, temp) * vdd for d in dirs]
        return pick(vals)

    def _rbl_ratio(self, i, bit, hold_s, z, mw_dir):
        """RBL / VDD at measured point I: it does not depend on the supply and temperature asked
        for, so each is worked out once."""
        key = (i, bit, hold_s, z, mw_dir)
        if key not in self._memo:
            p = self._pts[i]
            self._memo[key] = self._rbl_point(p, bit, hold_s, z, mw_dir) / p.vdd
        return self._memo[key]

    def rbl_one(self, vdd, temp, hold_s, sigma=0.0):
        """RBL (V) at SAE's start reading a one, equations (1) to (5)."""
        return self._rbl(1, vdd, temp, hold_s, sigma)

    def rbl_zero(self, vdd, temp, hold_s, sigma=0.0):
        """RBL (V) at SAE's start reading a zero, equations (1) to (5)."""
        return self._rbl(0, vdd, temp, hold_s, sigma)

    def sn(self, bit, vdd, temp, hold_s, sigma=0.0):
        """SN (V) at SAE's start of a read of BIT, (1) to (4) at the model's RBL, MW's shift upward
        for a one."""
        def f(p):
            dw = self._shifts(bit, sigma, 1.0)[0]
            lift = p.lift1_tab_v if bit else p.lift0_tab_v
            v = self._rbl_point(p, bit, hold_s, sigma, 1.0)
            return (self._sn_hold(p, bit, hold_s, dw) + np.interp(v, p.stack_rbl_v, lift)) / p.vdd
        return self._blend(f, vdd, temp) * vdd

    # ---- (6) ----
    def vref(self, code, vdd, temp):
        """VREF (V) settled at CODE: tap ratio times VDD plus the follower's error."""
        c = int(code)
        if c != code or not 0 <= c <= 31:
            raise ValueError("code %r: not 0..31" % (code,))
        ratio = self._blend(lambda p: p.tap_v[c] / p.vdd, vdd, temp)
        err = self._blend(lambda p: p.vref_dc_v[c] - p.tap_v[c], vdd, temp)
        return ratio * vdd + err

    def vref_sae(self, bit, code, vdd, temp):
        """VREF (V) at SAE's start of a read of BIT: VREF(code) plus the earlier sense's kick."""
        k = self._blend(lambda p: p.vref_kick1_v if bit else p.vref_kick0_v, vdd, temp)
        return self.vref(code, vdd, temp) + k

    # ---- (7), (8) ----
    def margin(self, code, vdd, temp, hold_s, sigma=0.0):
        """(margin0_v, margin1_v) as the margin bench defines them, equation (7)."""
        m1 = self.vref_sae(1, code, vdd, temp) - self.rbl_one(vdd, temp, hold_s, sigma)
        m0 = self.rbl_zero(vdd, temp, hold_s, sigma) - self.vref_sae(0, code, vdd, temp)
        return m0, m1

    def ber(self, code, vdd, temp, hold_s):
        """Bit-error probability of one read, equation (8)."""
        z, w = np.polynomial.hermite_e.hermegauss(GH_NODES)
        w = w / w.sum()
        phi = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))
        p = [0.0, 0.0]
        for zi, wi in zip(z, w):
            m0, m1 = self.margin(code, vdd, temp, hold_s, float(zi))
            p[0] += wi * phi(-m0 / self.offset_sigma_v)
            p[1] += wi * phi(-m1 / self.offset_sigma_v)
        return 0.5 * (p[0] + p[1])
