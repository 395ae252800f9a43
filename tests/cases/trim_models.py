"""Stand-in read models for the trim procedure's tests (test inputs, not the product's model).

StandIn has model/read_model.py's interface (ReadModel) with plain linear equations, so that a
test knows its window by hand. Levels are fractions of VDD:
  RBL(one)  / VDD = one_f  + one_fv  (1.80 - VDD) + one_ft  (25 - T) + one_fs  sigma + one_fh  hold_us
  RBL(zero) / VDD = zero_f - zero_fv (VDD - 1.80) - zero_ft (T - 25) - zero_fs sigma - zero_fh hold_us
each clipped to 0..1; VREF(code) = VDD (ladder_lo + (ladder_hi - ladder_lo) code / 31).
CASES are parameter sets the tests use; their figures are made up for the tests.
"""
import math

PARAMS = ("corner", "ladder_lo", "ladder_hi", "offset_sigma_v", "vref_err_v",
          "one_f", "one_fv", "one_ft", "one_fs", "one_fh",
          "zero_f", "zero_fv", "zero_ft", "zero_fs", "zero_fh")


class StandIn:
    vdd_range = (1.62, 1.98)
    temp_range = (-20.0, 85.0)

    def __init__(self, params):
        for k in PARAMS:
            if k not in params:
                raise ValueError("parameter %s missing" % k)
        self.corner = str(params["corner"])
        for k in PARAMS[1:]:
            try:
                v = float(params[k])
            except (TypeError, ValueError):
                raise ValueError("parameter %s is not a number: %r" % (k, params[k]))
            if not math.isfinite(v):
                raise ValueError("parameter %s is not a number: %r" % (k, params[k]))
            setattr(self, k, v)
        self.offset_sigma_v = self.offset_sigma_v
        self.vref_err_v = self.vref_err_v

    def rbl_one(self, vdd, temp, hold_s, sigma=0.0):
        f = (self.one_f + self.one_fv * (1.80 - vdd) + self.one_ft * (25 - temp)
             + self.one_fs * sigma + self.one_fh * hold_s * 1e6)
        return vdd * min(1.0, max(0.0, f))

    def rbl_zero(self, vdd, temp, hold_s, sigma=0.0):
        f = (self.zero_f - self.zero_fv * (vdd - 1.80) - self.zero_ft * (temp - 25)
             - self.zero_fs * sigma - self.zero_fh * hold_s * 1e6)
        return vdd * min(1.0, max(0.0, f))

    def vref(self, code, vdd, temp):
        return vdd * (self.ladder_lo + (self.ladder_hi - self.ladder_lo) * code / 31.0)

    def margin(self, code, vdd, temp, hold_s, sigma=0.0):
        v = self.vref(code, vdd, temp)
        return self.rbl_zero(vdd, temp, hold_s, sigma) - v, v - self.rbl_one(vdd, temp, hold_s, sigma)

    def ber(self, code, vdd, temp, hold_s):
        """Offset-limited error probability of the worse side, Gaussian offset."""
        m = min(self.margin(code, vdd, temp, hold_s))
        s = max(self.offset_sigma_v, 1e-6)
        return 0.5 * math.erfc((m - self.vref_err_v) / s / math.sqrt(2))


def code_f(code, lo=0.70, hi=0.92):
    """VDD fraction of a (continuous) code on the ladder."""
    return lo + (hi - lo) * code / 31.0


BASE = {"corner": "standin", "ladder_lo": 0.70, "ladder_hi": 0.92, "offset_sigma_v": 0.0,
        "vref_err_v": 0.0, "one_fv": 0.0, "one_ft": 0.0, "one_fs": 0.0, "one_fh": 0.0,
        "zero_fv": 0.0, "zero_ft": 0.0, "zero_fs": 0.0, "zero_fh": 0.0}


def flat(one_code, zero_code, **kw):
    """Levels flat in supply, temperature, sigma and hold, at two codes' VREF: the window is
    exactly one_code..zero_code with no guard."""
    p = dict(BASE, one_f=code_f(one_code), zero_f=code_f(zero_code))
    p.update(kw)
    return p


CASES = {
    # known window 6..20: centre 13
    "known": flat(6.0, 20.0),
    # unequal windows: near the top (18.3..29.6, centre 23.95) and near the bottom (1.4..9.7, 5.55)
    "top": flat(18.3, 29.6),
    "bottom": flat(1.4, 9.7),
    # edges that move over the range: the one rises when cold and at low supply and with sigma,
    # the zero falls when hot and with hold; guard 3 x 5 + 10 = 25 mV
    "moving": dict(BASE, one_f=0.30, one_fv=1.0, one_ft=0.0040, one_fs=0.02, one_fh=0.01,
                   zero_f=0.995, zero_ft=0.0005, zero_fs=0.004, zero_fh=0.005,
                   offset_sigma_v=0.005, vref_err_v=0.010),
    # empty: the one's edge above the zero's
    "empty": flat(22.0, 12.0),
    # centre above the ladder: 25..40, centre 32.5
    "above": flat(25.0, 40.0),
}
