"""Loop gain from a two-run loop probe (Middlebrook; Tian et al.), and its phase margin.

The probe is a voltage source Vz in series with the loop, from the driving side x to the driven
side y (V(y) - V(x) = Vz), and a current source Iz into y; run 1 injects Vz = 1, run 2 Iz = 1.
"""

import numpy as np

from . import MeasureError


def tian(tv, ti):
    """Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) of the closed loop, loading on both sides
    included, from the voltage and current return ratios (arrays, complex). For a driver of
    open-circuit gain -A and output impedance Zo into a load Zl, Tv = A + Zo/Zl and
    Ti = (1 + A) Zl/Zo, and T comes out A Zl / (Zl + Zo), as it must."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("loop probe: the two runs have %s and %s points" % (tv.shape, ti.shape))
    den = tv + ti + 2
    if np.any(~np.isfinite(tv)) or np.any(~np.isfinite(ti)) or np.any(den == 0):
        raise MeasureError("loop probe: a return ratio is not finite")
    return (tv * ti - 1) / den


def voltage_ratio(vx, vy):
    """Tv = -V(x) / V(y) from run 1 (unit voltage injection)."""
    vx = np.asarray(vx, dtype=complex)
    vy = np.asarray(vy, dtype=complex)
    if np.any(vy == 0):
        raise MeasureError("loop probe: V(y) is zero: a zero denominator (is the probe in the loop?)")
    return -vx / vy


def current_ratio(ix):
    """Ti = Ix / Iy = Ix / (1 - Ix) from run 2 (unit current injection), with Ix the current
    through Vz from y to x."""
    ix = np.asarray(ix, dtype=complex)
    if np.any(ix == 1):
        raise MeasureError("loop probe: Ix is 1: a zero denominator (is the probe in the loop?)")
    return ix / (1 - ix)


class Margin:
    """Phase margin (deg), unity-gain frequency (Hz) and low-frequency loop gain (linear)."""

    def __init__(self, pm_deg, ugf_hz, dc_gain):
        self.pm_deg = pm_deg
        self.ugf_hz = ugf_hz
        self.dc_gain = dc_gain


def margin(freq, t, min_dc_gain=1.0):
    """Phase margin of loop gain t over increasing frequencies freq: 180 degrees plus the phase
    of T where |T| first falls through 1 (a negative-feedback loop has T > 0 at low frequency).
    Fails (MeasureError) on
    non-finite data, a sweep that does not rise, positive feedback at the lowest frequency
    (T not near the positive real axis), a loop gain that never exceeds min_dc_gain, and a
    loop gain that does not fall through 1 inside the sweep."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise MeasureError("loop gain: need matching 1-D frequency and gain arrays of 3 or more points")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(t)):
        raise MeasureError("loop gain: NaN or inf in the sweep")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("loop gain: frequencies must be positive and rising")
    dc = t[0]
    if abs(np.angle(dc, deg=True)) > 45:
        raise MeasureError("loop gain: phase %.0f deg at %.3g Hz: not a negative-feedback loop"
                           % (np.angle(dc, deg=True), f[0]))
    if abs(dc) <= min_dc_gain:
        raise MeasureError("loop gain: |T| = %.3g at %.3g Hz, no gain to lose" % (abs(dc), f[0]))
    mag = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain: |T| stays above 1 up to %.3g Hz" % f[-1])
    k = below[0]
    # interpolate log|T| against log f between points k-1 and k
    lf = np.log(f[k - 1:k + 1])
    lm = np.log(mag[k - 1:k + 1])
    w = (0 - lm[0]) / (lm[1] - lm[0])
    ugf = float(np.exp(lf[0] + w * (lf[1] - lf[0])))
    ph = phase[k - 1] + w * (phase[k] - phase[k - 1])
    return Margin(180.0 + ph, ugf, float(abs(dc)))
