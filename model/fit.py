"""Fits of the model's parameters (model/equations.py) to the block runs of one corner.

Each function takes the figures of one run kind, returns named parameters, and raises FitError
when the data cannot give them: too few points, a non-physical value, a residual above its bound,
or an iteration that does not converge.
"""

import math

import numpy as np

from .equations import K_RATIO, T_REF_C, thermal_voltage

RES_TOL = 1e-3        # relative rms residual allowed of the resistor quadratic
CORE_TOL = 2e-3       # relative rms residual allowed of n_eff's line over the temperatures
MIRROR_TOL = 1e-3     # relative rms residual allowed of M_r's quadratic
KNEE_TOL = 5e-3       # relative rms residual allowed of g over the compliance sweep
KNEE_FLOOR = 0.3      # the sweep is fitted where the output carries at least this share ...
KNEE_TOP = 0.1        # ... and up to VDD less this (V)
GN_ITER = 60          # Gauss-Newton: most iterations
GN_STEP = 1e-10       # Gauss-Newton: converged when every step is below this (scaled units)


class FitError(Exception):
    """A fit gave no trustworthy parameter."""


def _arrays(*cols, n_min, what):
    arr = [np.asarray(c, dtype=float) for c in cols]
    n = len(arr[0])
    if any(len(a) != n for a in arr):
        raise FitError("%s: columns of unequal length" % what)
    if n < n_min:
        raise FitError("%s: %d points, at least %d needed" % (what, n, n_min))
    if not all(np.all(np.isfinite(a)) for a in arr):
        raise FitError("%s: a value is not finite" % what)
    return arr


def _quadratic(temps, y, tol, what):
    """y = c0 (1 + c1 dT + c2 dT^2), least squares; (c0, c1, c2)."""
    t, y = _arrays(temps, y, n_min=3, what=what)
    if len(set(t)) < 3:
        raise FitError("%s: fewer than three distinct temperatures" % what)
    dt = t - T_REF_C
    a = np.vstack([np.ones_like(dt), dt, dt * dt]).T
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    if c[0] <= 0:
        raise FitError("%s: the fitted value at 27 C is %g" % (what, c[0]))
    rms = math.sqrt(np.mean((a @ c / y - 1) ** 2))
    if rms > tol:
        raise FitError("%s: rms residual %.3g above %.3g" % (what, rms, tol))
    return float(c[0]), float(c[1] / c[0]), float(c[2] / c[0])


def fit_resistors(temps, r_x, r_h):
    """R_x, a_x, b_x, R_h, a_h, b_h from each section's resistance (ohm) at temps (C)."""
    rx = _quadratic(temps, r_x, RES_TOL, "res_xhigh_po section")
    rh = _quadratic(temps, r_h, RES_TOL, "res_high_po section")
    return dict(zip(("R_x", "a_x", "b_x", "R_h", "a_h", "b_h"), rx + rh))


def junction_share(i_p, j_1, j_2):
    """e_j = (J_1 / ln K + J_2) / I_P: J_1 the 1x diode's body current, J_2 the K side's source
    junction currents summed, I_P a core side's current (A)."""
    if i_p <= 0:
        raise FitError("junction share: core current %g A" % i_p)
    return (j_1 / math.log(K_RATIO) + j_2) / i_p


def fit_junction(temps, e_j):
    """e_j27, T_j of e_j = e_j27 exp(dT / T_j), fitted on log e_j weighted by e_j (the hot end,
    where the loss matters, leads)."""
    t, e = _arrays(temps, e_j, n_min=3, what="junction share")
    if np.any(e <= 0):
        raise FitError("junction share: not positive at %s C"
                       % ", ".join("%g" % x for x in t[e <= 0]))
    dt = t - T_REF_C
    w = e / e.max()
    a = np.vstack([np.ones_like(dt), dt]).T * w[:, None]
    c, *_ = np.linalg.lstsq(a, np.log(e) * w, rcond=None)
    if c[1] <= 0:
        raise FitError("junction share: falls with temperature (slope %g /K)" % c[1])
    return {"e_j27": float(math.exp(c[0])), "T_j": float(1 / c[1])}


def fit_slope_factor(temps, i_p, resistance, loss):
    """n_0, n_1 of n_eff = n_0 (1 + n_1 dT) from a core side's current i_p (A) at temps, with
    R(T) and e_j(T) as functions of temperature: n_eff = I_P R / (UT ln K (1 - e_j))."""
    t, i = _arrays(temps, i_p, n_min=3, what="core current")
    if np.any(i <= 0):
        raise FitError("core current: not positive")
    n = np.array([i[k] * resistance(t[k]) / (thermal_voltage(t[k]) * math.log(K_RATIO)
                                            * (1 - loss(t[k]))) for k in range(len(t))])
    dt = t - T_REF_C
    a = np.vstack([np.ones_like(dt), dt]).T
    c, *_ = np.linalg.lstsq(a, n, rcond=None)
    if not 0.5 < c[0] < 2.0:
        raise FitError("core current: n_eff at 27 C is %g, outside 0.5 to 2" % c[0])
    rms = math.sqrt(np.mean((a @ c / n - 1) ** 2))
    if rms > CORE_TOL:
        raise FitError("core current: n_eff's rms residual %.3g above %.3g" % (rms, CORE_TOL))
    return {"n_0": float(c[0]), "n_1": float(c[1] / c[0])}


def fit_mirror(temps, ratio, rng):
    """M_r0, c_r1, c_r2 of an output's current over IREF against temperature."""
    m0, c1, c2 = _quadratic(temps, ratio, MIRROR_TOL, "mirror ratio, %s range" % rng)
    return {"M_%s0" % rng: m0, "c_%s1" % rng: c1, "c_%s2" % rng: c2}


def line_slope(i_low, i_mid, i_high, v_low=0.7, v_high=0.9):
    """s = (I(v_high) - I(v_low)) / ((v_high - v_low) I(0.8 V)), 1/V."""
    if min(i_low, i_mid, i_high) <= 0:
        raise FitError("line step: a current is not positive")
    return (i_high - i_low) / ((v_high - v_low) * i_mid)


def _knee_shape(v, x):
    """g(V)/g(0.5 V) with x = (u, V_sat, ln V_knee), u = 1 / (I r_out); FitError where a step
    has carried it out of range."""
    u, vs, lk = x
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        vk = np.exp(lk)
        lin = 1 + (v - 0.5) * u
        sat = 1 - np.exp(-(v - vs) / vk)
        g0 = 1 - np.exp(-(0.5 - vs) / vk)
        y = lin * sat / g0
    if not np.all(np.isfinite(y)) or g0 <= 0:
        raise FitError("compliance sweep: the fit diverged (V_sat %.3g V, V_knee %.3g V)"
                       % (vs, vk))
    return y


def fit_knee(v_out, i_out, vdd, rng, max_iter=GN_ITER):
    """r_out, V_sat, V_knee of one range from a compliance sweep of one output's current i_out
    (A) against v_out (V, rising). Gauss-Newton on g(V)/g(0.5 V) over the points that carry at
    least KNEE_FLOOR of the current at 0.5 V, up to vdd - KNEE_TOP."""
    v, i = _arrays(v_out, i_out, n_min=10, what="compliance sweep, %s range" % rng)
    if np.any(np.diff(v) <= 0):
        raise FitError("compliance sweep: output voltages not rising")
    if not v[0] <= 0.5 <= v[-1]:
        raise FitError("compliance sweep: 0.5 V outside the sweep")
    i5 = float(np.interp(0.5, v, i))
    if i5 <= 0:
        raise FitError("compliance sweep: no current at 0.5 V")
    y = i / i5
    keep = (y >= KNEE_FLOOR) & (v <= vdd - KNEE_TOP)
    # the knee's lower side must be the part near the rail: drop any low point past a dip
    v, y = v[keep], y[keep]
    if len(v) < 8:
        raise FitError("compliance sweep: %d points to fit" % len(v))
    # start: the slope about 0.5 V, then ln of the deficit against V for the knee
    mid = (v >= 0.4) & (v <= 0.7)
    if mid.sum() < 3:
        raise FitError("compliance sweep: too few points between 0.4 and 0.7 V")
    u0 = float(np.polyfit(v[mid] - 0.5, y[mid], 1)[0])
    d = 1 - y / (1 + (v - 0.5) * u0)
    sel = (d > 1e-3) & (d < 0.7)
    if sel.sum() < 3:
        raise FitError("compliance sweep, %s range: no knee in the sweep" % rng)
    sl, ic = np.polyfit(v[sel], np.log(d[sel]), 1)
    if sl >= 0:
        raise FitError("compliance sweep, %s range: the deficit grows with voltage" % rng)
    vk0 = -1 / sl
    x = np.array([u0, ic * vk0, math.log(vk0)])
    scale = np.array([1.0, 0.01, 0.1])
    for _ in range(max_iter):
        r = _knee_shape(v, x) - y
        jac = np.empty((len(v), 3))
        for k in range(3):
            dx = np.zeros(3)
            dx[k] = 1e-7 * scale[k]
            jac[:, k] = (_knee_shape(v, x + dx) - _knee_shape(v, x - dx)) / (2 * dx[k])
        step, *_ = np.linalg.lstsq(jac, -r, rcond=None)
        if not np.all(np.isfinite(step)):
            raise FitError("compliance sweep, %s range: the fit diverged" % rng)
        x = x + step
        if np.all(np.abs(step / scale) < GN_STEP * 1e3):
            break
    else:
        raise FitError("compliance sweep, %s range: the fit did not converge in %d iterations"
                       % (rng, max_iter))
    rms = math.sqrt(np.mean((_knee_shape(v, x) / y - 1) ** 2))
    if rms > KNEE_TOL:
        raise FitError("compliance sweep, %s range: rms residual %.3g above %.3g"
                       % (rng, rms, KNEE_TOL))
    u, vs, lk = (float(z) for z in x)
    if u <= 0:
        raise FitError("compliance sweep, %s range: the output current falls with voltage" % rng)
    return {"r_out_%s" % rng: 1 / (u * i5), "V_sat_%s" % rng: vs,
            "V_knee_%s" % rng: math.exp(lk)}
