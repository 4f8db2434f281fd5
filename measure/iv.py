"""I-V figures of one sink output, and the settled-step figures of the compliance and rout benches.

An output is its pin voltage V and its sink current I (positive into the pin); the readings follow
the specification ("How the rows are measured") and design review R8 and R9.
"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

NOMINAL = {"lo": 200e-9, "hi": 2e-6}   # A: RANGE = 0 and RANGE = 1
IN_RANGE = (0.5, 1.5)                  # an output outside this x nominal is dead or wrong-range
# an output outside IN_RANGE turns a figure into its failing value, so that a dead, zero-state
# or wrong-range circuit never passes a ratio or a slope (design review R8)
FAIL_ERR_PCT = 100.0                   # the failing compliance figure
FAIL_ROUT = 0.0                        # the failing rout figure
MIN_CURVE_POINTS = 5                   # fewest points of a curve, and of a slope fit


def _nominal(nominal):
    if nominal not in NOMINAL.values():
        raise MeasureError("nominal %r A is neither range's (200e-9 or 2e-6)" % (nominal,))
    return nominal


def _finite(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise MeasureError("%s: a 1-D list of values is needed, got shape %s" % (what, x.shape))
    if not np.all(np.isfinite(x)):
        bad = int(np.flatnonzero(~np.isfinite(x))[0])
        raise MeasureError("%s: value %d is %r (NaN or inf)" % (what, bad, x[bad]))
    return x


def check_range(i, nominal, what="current"):
    """The currents i as an array, if every one lies within 0.5 to 1.5 x nominal (200e-9 or
    2e-6 A); an empty, all-zero, non-finite or out-of-range set fails."""
    nominal = _nominal(nominal)
    i = _finite(np.atleast_1d(i), what)
    if i.size == 0:
        raise MeasureError("%s: no values" % what)
    if np.all(i == 0):
        raise MeasureError("%s: all %d values are zero (a dead output)" % (what, i.size))
    lo, hi = IN_RANGE[0] * nominal, IN_RANGE[1] * nominal
    out = np.flatnonzero((i < lo) | (i > hi))
    if out.size:
        k = int(out[0])
        raise MeasureError("%s: value %d is %.4g A, outside %.3g to %.3g A (0.5 to 1.5 x the "
                           "%.3g A range); %d of %d values are outside"
                           % (what, k, i[k], lo, hi, nominal, out.size, i.size))
    return i


def in_range(i, nominal):
    """True if every current lies within 0.5 to 1.5 x nominal; NaN or inf fail (no verdict)."""
    nominal = _nominal(nominal)
    i = _finite(np.atleast_1d(i), "current")
    return bool(np.all((i >= IN_RANGE[0] * nominal) & (i <= IN_RANGE[1] * nominal)))


def curve(v, i, min_points=MIN_CURVE_POINTS):
    """The curve sorted by voltage, as two arrays, from points in any order; checks it is
    finite, long enough, has no repeated voltage and is not all zero."""
    v = _finite(v, "voltage")
    i = _finite(i, "current")
    if v.size != i.size:
        raise MeasureError("curve: %d voltages but %d currents" % (v.size, i.size))
    if v.size < min_points:
        raise MeasureError("curve: %d points, at least %d needed" % (v.size, min_points))
    if np.all(i == 0):
        raise MeasureError("curve: all %d currents are zero (a dead output)" % i.size)
    order = np.argsort(v, kind="stable")
    v, i = v[order], i[order]
    if np.any(np.diff(v) == 0):
        raise MeasureError("curve: a voltage appears twice (%.6g V)"
                           % v[np.flatnonzero(np.diff(v) == 0)[0]])
    return v, i


def _at(v, i, v0, what):
    if not v[0] <= v0 <= v[-1]:
        raise MeasureError("%s: %.3g V lies outside the curve (%.3g to %.3g V)"
                           % (what, v0, v[0], v[-1]))
    return float(np.interp(v0, v, i))


def knee(v, i, nominal=None, v_ref=0.5, drop=0.03):
    """Compliance knee (V): scanning down from v_ref, the pin voltage where the current first
    falls `drop` (3%) below I(v_ref), interpolated linearly between the two points that straddle
    that level. With a nominal, the points from the knee up to v_ref must lie within 0.5 to 1.5
    x nominal. A curve that never falls that far fails."""
    v, i = curve(v, i)
    i_ref = _at(v, i, v_ref, "knee: reference")
    if i_ref <= 0:
        raise MeasureError("knee: I(%.3g V) is %.4g A, not a sink current" % (v_ref, i_ref))
    level = (1.0 - drop) * i_ref
    below = np.flatnonzero(v < v_ref)[::-1]          # scanning down from v_ref
    prev_v, prev_i = v_ref, i_ref
    for k in below:
        if i[k] < level:
            # straddled between (v[k], i[k]) below the level and (prev_v, prev_i) above it
            vk = v[k] + (level - i[k]) * (prev_v - v[k]) / (prev_i - i[k])
            if nominal is not None:
                keep = (v >= vk) & (v <= v_ref)
                check_range(np.append(i[keep], i_ref), nominal, "knee: currents above the knee")
            return float(vk)
        prev_v, prev_i = v[k], i[k]
    raise MeasureError("knee: the current stays within %.3g%% of I(%.3g V) down to %.3g V, the "
                       "curve's lowest point: the knee lies below the curve"
                       % (100 * drop, v_ref, v[0]))


@dataclass(frozen=True)
class Slope:
    """A local linear fit I = a + slope (V - v0)."""
    v0: float          # V
    slope: float       # dI/dV, A/V (S)
    slope_se: float    # its standard error, A/V
    n: int             # points fitted

    @property
    def rel_err(self):
        return self.slope_se / abs(self.slope)

    @property
    def rout(self):
        """Output resistance 1 / slope, Ohm (negative for a falling curve)."""
        return 1.0 / self.slope

    @property
    def rout_se(self):
        return self.slope_se / self.slope ** 2


def slope(v, i, v0=0.4, half_width=0.05, max_rel_err=0.10, nominal=None,
          min_points=MIN_CURVE_POINTS):
    """Slope dI/dV and output resistance at v0 from a least-squares line through the points
    within +-half_width of v0, with the standard error of the slope from the residuals. A fit
    whose relative standard error exceeds max_rel_err (10%), or a zero slope, fails: it is never
    returned. With a nominal, the fitted points must lie within 0.5 to 1.5 x nominal."""
    if not 0 < max_rel_err < 1:
        raise MeasureError("slope: bound %r on the relative error is not in (0, 1)"
                           % (max_rel_err,))
    v, i = curve(v, i, min_points=min_points)
    sel = np.abs(v - v0) <= half_width * (1 + 1e-9)
    n = int(np.count_nonzero(sel))
    if n < max(min_points, 3):
        raise MeasureError("slope: %d points within %.3g V of %.3g V, at least %d needed"
                           % (n, half_width, v0, max(min_points, 3)))
    x, y = v[sel] - v0, i[sel]
    if nominal is not None:
        check_range(y, nominal, "slope: fitted currents")
    sxx = float(np.sum((x - x.mean()) ** 2))
    b = float(np.sum((x - x.mean()) * (y - y.mean())) / sxx)
    a = float(y.mean() - b * x.mean())
    resid = y - (a + b * x)
    se = float(np.sqrt(np.sum(resid ** 2) / (n - 2) / sxx))
    if b == 0:
        raise MeasureError("slope: the fitted slope at %.3g V is zero: rout is unbounded and "
                           "cannot be measured from this curve" % v0)
    fit = Slope(v0=float(v0), slope=b, slope_se=se, n=n)
    if fit.rel_err > max_rel_err:
        raise MeasureError("slope: at %.3g V the slope %.4g A/V has a relative standard error "
                           "of %.3g%%, above the %.3g%% bound: refused (rout %.4g Ohm +- %.2g)"
                           % (v0, b, 100 * fit.rel_err, 100 * max_rel_err, fit.rout,
                              fit.rout_se))
    return fit


# ------------------------------------------------------------------ settled-step figures

def compliance_error_pct(i_low, i_ref):
    """Compliance error of one output, 100 |I(0.25 V) - I(0.5 V)| / I(0.5 V), from its two
    settled currents (settled steps: design review R9)."""
    i_low = float(_finite([i_low], "compliance: I(0.25 V)")[0])
    i_ref = float(_finite([i_ref], "compliance: I(0.5 V)")[0])
    if i_ref <= 0:
        raise MeasureError("compliance: I(0.5 V) is %.4g A, not a sink current" % i_ref)
    return 100.0 * abs(i_low - i_ref) / i_ref


def step_rout(v_minus, i_minus, v_plus, i_plus, resolution=0.0):
    """Output resistance dV/dI (Ohm) of one output from two settled steps either side of 0.4 V:
    pin voltages v_minus < v_plus and their sink currents. A current change of zero, or one not above
    `resolution` (A, the solver's error on the two currents), cannot be measured and fails."""
    v_minus, i_minus, v_plus, i_plus = _finite([v_minus, i_minus, v_plus, i_plus],
                                               "step rout: V-, I-, V+, I+")
    dv, di = v_plus - v_minus, i_plus - i_minus
    if not dv > 0:
        raise MeasureError("step rout: the upper step's pin voltage %.6g V is not above the "
                           "lower step's %.6g V" % (v_plus, v_minus))
    if di == 0 or abs(di) <= resolution:
        raise MeasureError("step rout: the current changes by %.3g A over %.3g V, not above the "
                           "resolution %.3g A: rout is beyond what these steps resolve"
                           % (di, dv, resolution))
    return float(dv / di)


def _four(values, what):
    x = _finite(values, what)
    if x.size != 4:
        raise MeasureError("%s: %d outputs, 4 needed" % (what, x.size))
    return x


def worst_compliance_pct(i_low, i_ref, nominal):
    """Largest compliance error (%) over the four outputs, from their settled currents at
    0.25 V (i_low) and 0.5 V (i_ref); FAIL_ERR_PCT (100) if any of those eight currents lies
    outside 0.5 to 1.5 x nominal. Returns (figure, index of the worst output or None)."""
    i_low = _four(i_low, "compliance: I(0.25 V)")
    i_ref = _four(i_ref, "compliance: I(0.5 V)")
    if not (in_range(i_low, nominal) and in_range(i_ref, nominal)):
        return FAIL_ERR_PCT, None
    errs = [compliance_error_pct(a, b) for a, b in zip(i_low, i_ref)]
    k = int(np.argmax(errs))
    return errs[k], k


def least_rout(v_minus, i_minus, v_plus, i_plus, nominal, resolution=0.0):
    """Least step rout (Ohm) over the four outputs; FAIL_ROUT (0) if any of the eight currents
    lies outside 0.5 to 1.5 x nominal. Returns (figure, index of the least output or None)."""
    v_minus = _four(v_minus, "rout: V-")
    v_plus = _four(v_plus, "rout: V+")
    i_minus = _four(i_minus, "rout: I-")
    i_plus = _four(i_plus, "rout: I+")
    if not (in_range(i_minus, nominal) and in_range(i_plus, nominal)):
        return FAIL_ROUT, None
    routs = [step_rout(a, b, c, d, resolution) for a, b, c, d
             in zip(v_minus, i_minus, v_plus, i_plus)]
    k = int(np.argmin(routs))
    return routs[k], k
