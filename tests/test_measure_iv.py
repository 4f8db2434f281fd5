"""measure.iv on curves with known answers, synthetic and ngspice-swept, and its settled-step
figures with the worst output first and last."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import MeasureError
from measure.iv import (Slope, check_range, compliance_error_pct, curve, in_range, knee,
                        least_rout, slope, step_rout, worst_compliance_pct)
from measure.raw import read_plot

LO, HI = 200e-9, 2e-6


def synth(v, i0=183e-9, s=1e-9, vb=0.2, vz=0.1):
    """Sink: I = i0 + s (V - 0.5) down to vb, then a straight fall to 0 at vz (below: 0).
    Knee (3% below I(0.5 V) = i0): vz + (vb - vz) 0.97 i0 / I(vb), on the straight fall."""
    v = np.asarray(v, dtype=float)
    ib = i0 + s * (vb - 0.5)
    return np.where(v >= vb, i0 + s * (v - 0.5), np.clip(ib * (v - vz) / (vb - vz), 0, None))


def known_knee(i0=183e-9, s=1e-9, vb=0.2, vz=0.1, drop=0.03):
    return vz + (vb - vz) * (1 - drop) * i0 / (i0 + s * (vb - 0.5))


V = np.round(np.arange(0.0, 0.8001, 0.005), 6)


# ------------------------------------------------------------------ knee

@pytest.mark.parametrize("i0, s, nominal", [(183e-9, 1e-9, LO), (1.83e-6, 5e-8, HI)])
def test_knee_known(i0, s, nominal):
    k = knee(V, synth(V, i0, s), nominal=nominal)
    assert k == pytest.approx(known_knee(i0, s), abs=1e-9)
    assert 0.19 < k < 0.2
    # a 6% drop (a factor of 2 in the bar) lands 3 mV lower: told apart
    k6 = knee(V, synth(V, i0, s), drop=0.06)
    assert k6 == pytest.approx(known_knee(i0, s, drop=0.06), abs=1e-9)
    assert k - k6 > 2.5e-3


def test_knee_any_order():
    rng = np.random.default_rng(1)
    order = rng.permutation(V.size)
    assert knee(V[order], synth(V)[order]) == knee(V, synth(V))
    assert knee(V[::-1], synth(V)[::-1]) == knee(V, synth(V))


def test_knee_first_fall_from_above():
    # a dip to 90% at 0.3 V, recovering below: the knee is the first fall, scanning down
    i = synth(V)
    i[V == 0.3] *= 0.9
    k = knee(V, i)
    assert 0.3 < k < 0.305


def test_knee_of_an_ngspice_curve(raw_cases):
    p = read_plot(os.path.join(raw_cases, "dc_sweep.raw"))
    v, i = p["v(out)"], -p["i(vc)"]
    f = lambda x: 183e-9 * (1 + 0.05 * (x - 0.5)) * (1 - np.exp(-x / 0.04))
    level = 0.97 * f(0.5)
    a, b = 0.05, 0.5                      # bisection of f = 0.97 f(0.5)
    for _ in range(60):
        m = (a + b) / 2
        a, b = (m, b) if f(m) < level else (a, m)
    assert knee(v, i, nominal=LO) == pytest.approx(a, abs=2e-4)


def test_knee_below_the_curve():
    sel = V >= 0.3
    with pytest.raises(MeasureError, match="knee lies below the curve"):
        knee(V[sel], synth(V[sel]))


def test_knee_reference_outside_the_curve():
    sel = V < 0.45
    with pytest.raises(MeasureError, match="outside the curve"):
        knee(V[sel], synth(V[sel]))


def test_knee_of_a_source_current():
    with pytest.raises(MeasureError, match="not a sink current"):
        knee(V, -synth(V))


def test_knee_wrong_range():
    with pytest.raises(MeasureError, match="outside"):
        knee(V, synth(V, 1.83e-6, 5e-8), nominal=LO)


# ------------------------------------------------------------------ slope

@pytest.mark.parametrize("i0, s, nominal", [(183e-9, 1e-9, LO), (1.83e-6, 5e-8, HI)])
def test_slope_known(i0, s, nominal):
    fit = slope(V, synth(V, i0, s), nominal=nominal)
    assert isinstance(fit, Slope) and fit.n == 21 and fit.v0 == 0.4
    assert fit.slope == pytest.approx(s, rel=1e-7)
    assert fit.rout == pytest.approx(1 / s, rel=1e-7)
    assert fit.rel_err < 1e-6


def test_slope_sign_is_kept():
    # current falling with voltage: a negative slope and a negative rout, never their size
    i = 183e-9 - 1e-9 * (V - 0.5)
    fit = slope(V, i)
    assert fit.slope == pytest.approx(-1e-9, rel=1e-7)
    assert fit.rout == pytest.approx(-1e9, rel=1e-7)


def test_slope_of_an_ngspice_curve(raw_cases):
    p = read_plot(os.path.join(raw_cases, "dc_sweep.raw"))
    v, i = p["v(out)"], -p["i(vc)"]
    e = np.exp(-0.4 / 0.04)
    ds = 183e-9 * (0.05 * (1 - e) + (1 + 0.05 * (0.4 - 0.5)) * e / 0.04)
    fit = slope(v, i, nominal=LO)
    assert fit.slope == pytest.approx(ds, rel=0.01)
    assert fit.rel_err < 0.01


def test_slope_with_1e3_noise_is_refused():
    # 2 uA range at 20 MOhm: the curve rises 0.25% over +-50 mV; 1e-3 relative noise a point
    rng = np.random.default_rng(7)
    s = 1 / 20e6
    i = synth(V, 1.83e-6, s) * (1 + 1e-3 * rng.standard_normal(V.size))
    with pytest.raises(MeasureError, match="refused"):
        slope(V, i, nominal=HI)
    # the same fit, with a looser bound, comes with its error, and that error covers the truth
    fit = slope(V, i, nominal=HI, max_rel_err=0.5)
    assert 0.1 < fit.rel_err < 0.5
    assert abs(fit.slope - s) < 4 * fit.slope_se
    assert fit.rout_se == pytest.approx(fit.slope_se / fit.slope ** 2)


def test_slope_with_small_noise_is_reported_with_its_error():
    rng = np.random.default_rng(3)
    s = 1 / 20e6
    i = synth(V, 1.83e-6, s) * (1 + 1e-5 * rng.standard_normal(V.size))
    fit = slope(V, i, nominal=HI)
    assert 0 < fit.rel_err < 0.1
    assert abs(fit.slope - s) < 4 * fit.slope_se


def test_slope_zero_is_refused():
    with pytest.raises(MeasureError, match="zero|refused"):
        slope(V, np.full(V.size, 183e-9))


def test_slope_too_few_points():
    sel = (V > 0.39) & (V < 0.41)
    with pytest.raises(MeasureError, match="points"):
        slope(V[sel], synth(V[sel]))
    with pytest.raises(MeasureError, match="points within"):
        slope(V[::6], synth(V[::6]))


def test_slope_any_order():
    order = np.random.default_rng(2).permutation(V.size)
    assert slope(V[order], synth(V)[order]).slope == pytest.approx(slope(V, synth(V)).slope,
                                                                   rel=1e-12)


# ------------------------------------------------------------------ range and input checks

def test_all_zero_curve():
    with pytest.raises(MeasureError, match="zero"):
        curve(V, np.zeros(V.size))
    with pytest.raises(MeasureError, match="zero"):
        check_range(np.zeros(4), LO)
    with pytest.raises(MeasureError, match="zero"):
        knee(V, np.zeros(V.size))


def test_other_range():
    with pytest.raises(MeasureError, match="outside 1e-07 to 3e-07 A"):
        check_range(synth(V[V >= 0.3], 1.83e-6, 5e-8), LO)
    with pytest.raises(MeasureError, match="outside 1e-06 to 3e-06 A"):
        check_range(synth(V[V >= 0.3]), HI)
    with pytest.raises(MeasureError, match="outside"):
        slope(V, synth(V), nominal=HI)
    assert np.array_equal(check_range([183e-9, 101e-9, 299e-9], LO), [183e-9, 101e-9, 299e-9])


def test_range_edges():
    assert in_range([100e-9, 300e-9], LO) and not in_range([99e-9], LO)
    assert not in_range([301e-9], LO) and in_range([1e-6, 3e-6], HI)
    with pytest.raises(MeasureError, match="neither range"):
        check_range([1e-6], 1e-6)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_nan_and_inf(bad):
    i = synth(V)
    i[50] = bad
    for f in (lambda: curve(V, i), lambda: knee(V, i), lambda: slope(V, i),
              lambda: check_range(i, LO), lambda: in_range(i, LO)):
        with pytest.raises(MeasureError, match="NaN or inf"):
            f()
    v = V.copy()
    v[3] = bad
    with pytest.raises(MeasureError, match="NaN or inf"):
        curve(v, synth(V))


def test_curve_shape_checks():
    with pytest.raises(MeasureError, match="4 points, at least 5"):
        curve(V[:4], synth(V[:4]))
    with pytest.raises(MeasureError, match="voltages but"):
        curve(V, synth(V)[:-1])
    with pytest.raises(MeasureError, match="appears twice"):
        curve(np.r_[V, 0.4], np.r_[synth(V), 183e-9])


# ------------------------------------------------------------------ settled-step figures

def test_compliance_error_pct():
    assert compliance_error_pct(194e-9, 200e-9) == pytest.approx(3.0)
    assert compliance_error_pct(206e-9, 200e-9) == pytest.approx(3.0)
    assert compliance_error_pct(1.94e-6, 2e-6) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="not a sink"):
        compliance_error_pct(1e-9, 0.0)


REF4 = np.array([200e-9, 190e-9, 210e-9, 180e-9])
LOW4 = REF4 * (1 - np.array([0.05, 0.01, 0.02, 0.03]))      # out1 worst (5%)


def test_worst_compliance_first_and_last():
    assert worst_compliance_pct(LOW4, REF4, LO) == (pytest.approx(5.0), 0)
    assert worst_compliance_pct(LOW4[::-1], REF4[::-1], LO) == (pytest.approx(5.0), 3)
    # a rise counts as much as a fall
    up = REF4 * (1 + np.array([0.01, 0.02, 0.06, 0.0]))
    assert worst_compliance_pct(up, REF4, LO) == (pytest.approx(6.0), 2)


def test_worst_compliance_out_of_range_fails_the_figure():
    ref = REF4.copy()
    ref[2] = 90e-9                                          # one output at 0.45 x nominal
    assert worst_compliance_pct(ref * 0.999, ref, LO) == (100.0, None)
    low = LOW4.copy()
    low[3] = 0.0                                            # collapsed at 0.25 V
    assert worst_compliance_pct(low, REF4, LO) == (100.0, None)
    assert worst_compliance_pct(LOW4, REF4, HI) == (100.0, None)       # wrong range
    assert worst_compliance_pct(np.zeros(4), np.zeros(4), LO) == (100.0, None)


def test_worst_compliance_bad_input():
    with pytest.raises(MeasureError, match="4 needed"):
        worst_compliance_pct(LOW4[:3], REF4[:3], LO)
    with pytest.raises(MeasureError, match="NaN or inf"):
        worst_compliance_pct(np.r_[LOW4[:3], np.nan], REF4, LO)


def test_step_rout():
    assert step_rout(0.35, 1e-6, 0.45, 1.001e-6) == pytest.approx(1e8)
    assert step_rout(0.35, 1.001e-6, 0.45, 1e-6) == pytest.approx(-1e8)
    with pytest.raises(MeasureError, match="resolve"):
        step_rout(0.35, 1e-6, 0.45, 1e-6)
    with pytest.raises(MeasureError, match="resolve"):
        step_rout(0.35, 1e-6, 0.45, 1e-6 + 1e-12, resolution=4e-11)
    with pytest.raises(MeasureError, match="not above"):
        step_rout(0.45, 1e-6, 0.35, 1.001e-6)


def test_least_rout_first_and_last():
    vm, vp = np.full(4, 0.35), np.full(4, 0.45)
    im = np.full(4, 1.8e-6)
    ip = im + 0.1 / np.array([5e7, 1e8, 2e8, 3e8])         # out1 least, 50 MOhm
    assert least_rout(vm, im, vp, ip, HI) == (pytest.approx(5e7), 0)
    assert least_rout(vm, im[::-1], vp, ip[::-1], HI) == (pytest.approx(5e7), 3)
    # a falling output is the least of all
    ip2 = ip.copy()
    ip2[2] = im[2] - 1e-9
    assert least_rout(vm, im, vp, ip2, HI) == (pytest.approx(-1e8), 2)


def test_least_rout_out_of_range_fails_the_figure():
    vm, vp = np.full(4, 0.35), np.full(4, 0.45)
    im = np.array([1.8e-6, 1.8e-6, 0.18e-6, 1.8e-6])        # out3 in the low range
    ip = im + 1e-9
    assert least_rout(vm, im, vp, ip, HI) == (0.0, None)
    assert least_rout(vm, np.zeros(4), vp, np.zeros(4), HI) == (0.0, None)
