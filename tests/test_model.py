"""The Python model (model/): its equations against hand-computed answers, its fits on synthetic
data with known parameters, its readers of block-run files (missing, truncated, garbled), the
picks of a worst in both orders, and its spread and yield."""

import json
import math
import os

import numpy as np
import pytest

from model import blocks, fit, params, spread
from model.blocks import BlockRunError
from model.equations import (ModelError, PARAM_NAMES, check_params, core_current, junction_loss,
                             output_current, resistance)
from model.fit import FitError

KQ = 8.617333262e-5
LN8 = math.log(8)

# a parameter set for the equations (a test case, not a fitted one)
BASE = {
    "R_x": 106e3, "a_x": -2.47e-3, "b_x": 2.7e-6, "R_h": 485e3, "a_h": 5.14e-4, "b_h": 0.0,
    "e_j27": 0.0, "T_j": 15.0, "n_0": 1.0, "n_1": 0.0,
    "M_lo0": 1.0, "c_lo1": 0.0, "c_lo2": 0.0, "M_hi0": 10.0, "c_hi1": 0.0, "c_hi2": 0.0,
    "s_lo": 0.2, "s_hi": 0.2, "r_out_lo": 4e8, "V_sat_lo": 0.0, "V_knee_lo": 0.03,
    "r_out_hi": 4e7, "V_sat_hi": 0.0, "V_knee_hi": 0.03,
}


def p_with(**kw):
    p = dict(BASE)
    p.update(kw)
    return p


# ---------------------------------------------------------------- equations, known answers
def test_core_current_at_27_and_70_c():
    # by hand: R(27) = 591 kOhm; R(70) = 106k (1 - 2.47e-3 x 43 + 2.7e-6 x 43^2)
    #          + 485k (1 + 5.14e-4 x 43) = 95.270k + 495.720k
    r27, r70 = 591e3, 106e3 * (1 - 0.10621 + 0.0049923) + 485e3 * (1 + 0.022102)
    assert resistance(BASE, 27) == pytest.approx(r27, rel=1e-9)
    assert resistance(BASE, 70) == pytest.approx(r70, rel=1e-4)
    i27 = KQ * 300.15 * LN8 / r27          # 91.03 nA
    i70 = KQ * 343.15 * LN8 / r70          # 104.52 nA
    assert core_current(BASE, 27) == pytest.approx(i27, rel=1e-4)
    assert core_current(BASE, 70) == pytest.approx(i70, rel=1e-4)
    assert 90e-9 < core_current(BASE, 27) < 92e-9


def test_core_current_catches_factor_two_and_tc_sign():
    i70 = core_current(BASE, 70)
    assert core_current(p_with(R_x=2 * 106e3, R_h=2 * 485e3), 70) == pytest.approx(i70 / 2)
    flipped = core_current(p_with(a_x=+2.47e-3), 70)      # wrong sign of xhigh_po's TC
    assert abs(flipped / i70 - 1) > 0.03


def test_junction_loss_and_slope_factor():
    p = p_with(e_j27=0.01, T_j=10.0, n_1=1e-3)
    assert junction_loss(p, 47) == pytest.approx(0.01 * math.exp(2), rel=1e-12)
    assert junction_loss(p, 27) == pytest.approx(0.01)
    i = core_current(p, 47)
    ref = 1.02 * KQ * 320.15 * LN8 / resistance(p, 47) * (1 - 0.01 * math.exp(2))
    assert i == pytest.approx(ref, rel=1e-12)


def test_output_current_terms():
    i_ref = core_current(BASE, 27)          # m_p = 1: IREF is the core current
    # at 0.8 V and 0.5 V out the output is IREF x M_r
    assert output_current(BASE, 0.8, 27, 0.5, "lo") == pytest.approx(i_ref, rel=1e-12)
    assert output_current(BASE, 0.8, 27, 0.5, "hi") == pytest.approx(10 * i_ref, rel=1e-12)
    # the supply term: 1 + 0.2 x 0.1
    assert output_current(BASE, 0.9, 27, 0.5, "lo") == pytest.approx(1.02 * i_ref, rel=1e-12)
    # the output's slope and knee at 0.3 V, by hand
    g = (1 - 0.2 / (i_ref * 4e8)) * (1 - math.exp(-0.3 / 0.03)) / (1 - math.exp(-0.5 / 0.03))
    assert output_current(BASE, 0.8, 27, 0.3, "lo") == pytest.approx(g * i_ref, rel=1e-12)
    assert output_current(BASE, 0.8, 27, 0.0, "lo") == 0.0
    with pytest.raises(ModelError, match="range"):
        output_current(BASE, 0.8, 27, 0.5, "mid")


def test_check_params():
    check_params(BASE)
    with pytest.raises(ModelError, match="missing: n_0"):
        check_params({k: v for k, v in BASE.items() if k != "n_0"})
    with pytest.raises(ModelError, match="finite"):
        check_params(p_with(s_lo=float("nan")))
    with pytest.raises(ModelError, match="positive"):
        check_params(p_with(R_h=-1.0))
    assert sorted(BASE) == sorted(PARAM_NAMES)


# ---------------------------------------------------------------- fits, synthetic data
TEMPS = (0, 14, 27, 42, 56, 70)


def test_fit_resistors_recovers_quadratics():
    dt = np.array(TEMPS) - 27.0
    rx = 113e3 * (1 - 2.47e-3 * dt + 2.7e-6 * dt ** 2)
    rh = 521e3 * (1 + 5.1e-4 * dt + 1.2e-6 * dt ** 2)
    f = fit.fit_resistors(TEMPS, rx, rh)
    assert f["R_x"] == pytest.approx(113e3, rel=1e-9)
    assert f["a_x"] == pytest.approx(-2.47e-3, rel=1e-6)
    assert f["b_x"] == pytest.approx(2.7e-6, rel=1e-5)
    assert f["R_h"] == pytest.approx(521e3, rel=1e-9)
    assert f["a_h"] == pytest.approx(5.1e-4, rel=1e-6)


def test_fit_resistors_refuses_too_few_and_noisy():
    with pytest.raises(FitError, match="at least 3"):
        fit.fit_resistors((0, 70), (1e5, 1e5), (5e5, 5e5))
    noisy = np.array([1.0, 1.02, 0.98, 1.03, 0.97, 1.0]) * 1e5
    with pytest.raises(FitError, match="residual"):
        fit.fit_resistors(TEMPS, noisy, noisy)


def test_fit_junction_recovers_exponential():
    e = [0.0016 * math.exp((t - 27) / 15.8) for t in TEMPS]
    f = fit.fit_junction(TEMPS, e)
    assert f["e_j27"] == pytest.approx(0.0016, rel=1e-9)
    assert f["T_j"] == pytest.approx(15.8, rel=1e-9)
    with pytest.raises(FitError, match="not positive"):
        fit.fit_junction(TEMPS, [0.0] + e[1:])
    with pytest.raises(FitError, match="falls"):
        fit.fit_junction(TEMPS, e[::-1])


def test_junction_share():
    assert fit.junction_share(100e-9, 2e-9, 1e-9) == pytest.approx((2e-9 / LN8 + 1e-9) / 100e-9)
    with pytest.raises(FitError):
        fit.junction_share(0.0, 1e-9, 1e-9)


def test_fit_slope_factor_recovers_n():
    p = p_with(n_0=0.9, n_1=-2.8e-4, e_j27=0.0016, T_j=15.8)
    i_p = [core_current(p, t) for t in TEMPS]
    f = fit.fit_slope_factor(TEMPS, i_p, lambda t: resistance(p, t), lambda t: junction_loss(p, t))
    assert f["n_0"] == pytest.approx(0.9, rel=1e-9)
    assert f["n_1"] == pytest.approx(-2.8e-4, rel=1e-6)
    # a factor of 2 in the current is a factor of 2 in n_0
    f2 = fit.fit_slope_factor(TEMPS, [2 * x for x in i_p], lambda t: resistance(p, t),
                              lambda t: junction_loss(p, t))
    assert f2["n_0"] == pytest.approx(1.8, rel=1e-9)
    with pytest.raises(FitError, match="outside"):
        fit.fit_slope_factor(TEMPS, [3 * x for x in i_p], lambda t: resistance(p, t),
                             lambda t: junction_loss(p, t))


def test_fit_mirror_and_line():
    dt = np.array(TEMPS) - 27.0
    m = 9.9993 * (1 - 1.9e-5 * dt - 1.3e-6 * dt ** 2)
    f = fit.fit_mirror(TEMPS, m, "hi")
    assert f["M_hi0"] == pytest.approx(9.9993, rel=1e-9)
    assert f["c_hi1"] == pytest.approx(-1.9e-5, rel=1e-5)
    assert f["c_hi2"] == pytest.approx(-1.3e-6, rel=1e-5)
    assert fit.line_slope(180e-9, 186e-9, 190e-9) == pytest.approx(10e-9 / (0.2 * 186e-9))
    # the sign follows the step: a falling output gives a negative slope
    assert fit.line_slope(190e-9, 186e-9, 180e-9) < 0


def knee_curve(v, i5=1.86e-6, r_out=3.9e7, vs=0.002, vk=0.025):
    u = 1 / (i5 * r_out)
    g = (1 + (v - 0.5) * u) * (1 - np.exp(-(v - vs) / vk))
    return i5 * g / (1 - math.exp(-(0.5 - vs) / vk))


def test_fit_knee_recovers_parameters():
    v = np.arange(0, 0.8001, 0.01)
    f = fit.fit_knee(v, knee_curve(v), 0.8, "hi")
    assert f["r_out_hi"] == pytest.approx(3.9e7, rel=1e-4)
    assert f["V_sat_hi"] == pytest.approx(0.002, abs=1e-5)
    assert f["V_knee_hi"] == pytest.approx(0.025, rel=1e-4)


def test_fit_knee_fails_clearly():
    v = np.arange(0, 0.8001, 0.01)
    with pytest.raises(FitError, match="did not converge"):
        fit.fit_knee(v, knee_curve(v), 0.8, "hi", max_iter=1)
    flat = 1.86e-6 * (1 + 0.01 * (v - 0.5))
    with pytest.raises(FitError, match="no knee"):
        fit.fit_knee(v, flat, 0.8, "hi")
    rng = np.random.default_rng(7)
    noisy = knee_curve(v) * (1 + 0.02 * rng.standard_normal(len(v)))
    with pytest.raises(FitError):
        fit.fit_knee(v, noisy, 0.8, "hi")
    with pytest.raises(FitError, match="rising"):
        fit.fit_knee(v[::-1], knee_curve(v)[::-1], 0.8, "hi")


# ---------------------------------------------------------------- worst picks, both orders
def test_worst_error_both_orders():
    a = blocks.worst_error_pct(100.0, [99.0, 102.0])
    b = blocks.worst_error_pct(100.0, [102.0, 99.0])
    assert a == b == pytest.approx(100 * abs(100 / 102 - 1))
    assert blocks.worst_error_pct(100.0, [101.0, 97.0]) == blocks.worst_error_pct(100.0, [97.0, 101.0])
    with pytest.raises(BlockRunError):
        blocks.worst_error_pct(100.0, [])
    with pytest.raises(BlockRunError):
        blocks.worst_error_pct(100.0, [99.0, 0.0])


def test_current_span_both_orders():
    rising = p_with(n_1=+2e-3)
    falling = p_with(n_1=-2e-3)
    lo_r, hi_r = spread.current_span(rising, "lo")
    lo_f, hi_f = spread.current_span(falling, "lo")
    assert lo_r < hi_r and lo_f < hi_f
    # rising: least at 0 C and 0.7 V, most at 70 C and 0.9 V; falling the other way in T
    nom = 200e-9
    assert lo_r == pytest.approx(output_current(rising, 0.7, 0, 0.5, "lo") / nom)
    assert hi_r == pytest.approx(output_current(rising, 0.9, 70, 0.5, "lo") / nom)
    assert lo_f == pytest.approx(min(output_current(falling, 0.7, t, 0.5, "lo")
                                     for t in spread.GRID_TEMP) / nom)


# ---------------------------------------------------------------- block-run files
def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


GOOD_LOG = """Circuit: * model check run
io1_lo = 1.86206e-07
settle_io1_lo = 1.2e-05
io1_hi = 1.85559e-06
settle_io1_hi = 3.0e-06
"""


def test_read_phases_good(tmp_path):
    f = blocks.read_phases(write(tmp_path, "ok.log", GOOD_LOG), ["io1"])
    assert f == {"io1_lo": 1.86206e-07, "io1_hi": 1.85559e-06}


def test_read_figures_missing_truncated_garbled(tmp_path):
    with pytest.raises(BlockRunError, match="missing"):
        blocks.read_figures(str(tmp_path / "none.log"), ["io1_lo"])
    cut = GOOD_LOG[:GOOD_LOG.index("io1_hi")]
    with pytest.raises(BlockRunError, match="no figure io1_hi"):
        blocks.read_phases(write(tmp_path, "cut.log", cut), ["io1"])
    with pytest.raises(BlockRunError, match="not a number"):
        blocks.read_figures(write(tmp_path, "bad.log", "io1_lo = 1.2.3e-7\n"), ["io1_lo"])
    with pytest.raises(BlockRunError, match="no figure io1_lo"):
        blocks.read_figures(write(tmp_path, "empty.log", "io1_lo = \n"), ["io1_lo"])
    with pytest.raises(BlockRunError, match="2 times"):
        blocks.read_figures(write(tmp_path, "two.log", "x = 1\nx = 2\n"), ["x"])
    with pytest.raises(BlockRunError, match="nan"):
        blocks.read_figures(write(tmp_path, "nan.log", "x = nan\n"), ["x"])


def test_read_phases_unsettled(tmp_path):
    log = GOOD_LOG.replace("settle_io1_hi = 3.0e-06", "settle_io1_hi = 0.004")
    with pytest.raises(BlockRunError, match="not settled"):
        blocks.read_phases(write(tmp_path, "late.log", log), ["io1"])


def test_read_knee_from_ngspice_raw(raw_cases):
    # raw_cases.sp's swept sink: 183 nA (1 + 0.05 (v - 0.5)) (1 - exp(-v / 0.04))
    v, i = blocks.read_knee(os.path.join(raw_cases, "dc_sweep.raw"))
    assert v[0] == 0 and v[-1] == pytest.approx(0.8) and len(v) == 161
    f = fit.fit_knee(v, i, 0.8, "lo")
    i5 = 183e-9
    assert f["r_out_lo"] == pytest.approx(1 / (0.05 * i5), rel=0.02)
    assert f["V_knee_lo"] == pytest.approx(0.04, rel=0.02)
    assert abs(f["V_sat_lo"]) < 2e-3


def test_read_knee_missing_truncated_garbled(raw_cases, tmp_path):
    with pytest.raises(BlockRunError, match="no such raw file"):
        blocks.read_knee(str(tmp_path / "none.raw"))
    data = open(os.path.join(raw_cases, "dc_sweep.raw"), "rb").read()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 500])
    with pytest.raises(BlockRunError):
        blocks.read_knee(str(cut))
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Tilte: garbled\n" + data[20:])
    with pytest.raises(BlockRunError):
        blocks.read_knee(str(bad))


NETLIST = """* a cut-down ptat_core
.subckt ptat_core VDD VSS NG PG PGB IREF IBIAS
XM1 NG NG VSS NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6
XM2_0 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6
XM2_1 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt
+ w=24 l=6
XRX RK RM VSS res_xhigh_po_tc w=0.35 l=15.5  $ a comment
XRH RM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=523
.ends ptat_core
"""


def test_core_devices():
    one, ks, rx, rh = blocks.core_devices(NETLIST)
    assert one == "xm1" and ks == ["xm2_0", "xm2_1"]
    assert rx[4:] == ["res_xhigh_po_tc", "w=0.35", "l=15.5"]
    assert rh[4] == "sky130_fd_pr__res_high_po"
    with pytest.raises(BlockRunError, match="XRX"):
        blocks.core_devices(NETLIST.replace("XRX", "XRY"))
    with pytest.raises(BlockRunError, match="no .subckt ptat_core"):
        blocks.core_devices("* nothing\n")


def test_probe_top():
    top = ("* t\n.subckt biasgen VDD VSS RANGE OUT1\n"
           "Xcore  VDD VSS NG PG PGB IREF IBIAS             ptat_core\n"
           "Xarr   VDD VSS IREF IBIAS mirror_array\n.ends biasgen\n")
    out = blocks.probe_top(top)
    assert ".subckt biasgen_probe" in out and ".ends biasgen_probe" in out
    assert "Xcore VDD VSS NG PG PGB IREF_P IBIAS_P ptat_core" in out
    assert "VPI IREF_P IREF 0" in out and "VPB IBIAS_P IBIAS 0" in out
    assert "Xarr   VDD VSS IREF IBIAS mirror_array" in out
    with pytest.raises(BlockRunError):
        blocks.probe_top(top.replace("Xcore", "Xcor"))


# ---------------------------------------------------------------- parameters and spread
def test_params_load_and_collect(tmp_path):
    src = tmp_path / "run"
    (src / "tt").mkdir(parents=True)
    (src / "tt" / "params.json").write_text(json.dumps(
        {"corner": {"name": "tt"}, "params": BASE, "spread": {}}))
    dst = tmp_path / "params"
    assert params.collect(str(src), str(dst)) == ["tt"]
    rec = params.load("tt", str(dst))
    assert rec["params"]["R_x"] == BASE["R_x"] and "generated" in rec["generated_by"]
    with pytest.raises(ModelError, match="missing"):
        params.load("ff", str(dst))
    (dst / "bad.json").write_text("{ not json")
    with pytest.raises(ModelError, match="readable"):
        params.load("bad", str(dst))
    (src / "ss").mkdir()
    with pytest.raises(ModelError, match="missing"):
        params.collect(str(src), str(dst))


SPREAD_HEAD = "# sample seed i1_lo_na i2_lo_na i3_lo_na i4_lo_na i1_hi_na i2_hi_na i3_hi_na i4_hi_na\n"


def spread_file(tmp_path, rows, name="spread.txt"):
    text = "# a spread record\n\n" + SPREAD_HEAD + "".join(
        "%d %d %s\n" % (k + 1, k + 1, " ".join("%g" % x for x in r)) for k, r in enumerate(rows))
    return write(tmp_path, name, text)


def test_spread_sigmas_known():
    # common factors 0.98, 1.02 (sigma_abs of the means) and output factors +-1 % about them
    rows = []
    for c in (0.98, 1.02):
        o = np.array([1.01, 0.99, 1.01, 0.99])
        rows.append({"lo": list(200 * c * o), "hi": list(2000 * c * o)})
    sa, so = spread.sigmas(rows, "lo")
    assert sa == pytest.approx(np.std([0.98, 1.02], ddof=1), rel=1e-9)
    assert so == pytest.approx(math.sqrt(8 * 1e-4 / 6), rel=1e-9)


def test_spread_record_errors(tmp_path):
    with pytest.raises(ModelError, match="no spread record"):
        spread.read_samples(str(tmp_path / "none.txt"))
    with pytest.raises(ModelError, match="header"):
        spread.read_samples(write(tmp_path, "nohead.txt", "1 1 2 3\n"))
    good = [[180 + k, 181, 182, 183, 1800, 1810, 1820, 1830] for k in range(12)]
    assert len(spread.read_samples(spread_file(tmp_path, good))) == 12
    with pytest.raises(ModelError, match="at least"):
        spread.read_samples(spread_file(tmp_path, good[:5], "few.txt"))
    path = spread_file(tmp_path, good, "garbled.txt")
    with open(path, "a") as f:
        f.write("13 13 180 181 x 183 1800 1810 1820 1830\n")
    with pytest.raises(ModelError, match="garbled"):
        spread.read_samples(path)
    path = spread_file(tmp_path, good, "cut.txt")
    with open(path, "a") as f:
        f.write("13 13 180 181\n")
    with pytest.raises(ModelError, match="garbled"):
        spread.read_samples(path)


def test_window_yield_known_answers():
    assert spread.window_yield(1.0, 1.0, 0.0, 0.0) == 1.0
    assert spread.window_yield(0.6, 1.0, 0.0, 0.0) == 0.0
    # no common part, each output +-1 sigma inside the window: (Phi(1) - Phi(-1))^4
    y = spread.window_yield(1.0, 1.0, 0.0, 0.35)
    assert y == pytest.approx(0.682689492 ** 4, rel=1e-6)
    # common part only, +-1 sigma: Phi(1) - Phi(-1)
    y = spread.window_yield(1.0, 1.0, 0.35, 0.0, n=20001)
    assert y == pytest.approx(0.682689492, rel=2e-3)
    # a mean near the edge loses about half
    assert spread.window_yield(0.65, 0.65, 0.0, 0.01, outputs=1) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ModelError):
        spread.window_yield(1.1, 1.0, 0.01, 0.01)


# ---------------------------------------------------------------- the command line
def test_command_line_current(capsys):
    from model.__main__ import main
    case = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "datasheet", "params")
    rec = params.load("tt", case)
    want = output_current(rec["params"], 0.8, 27, 0.5, "lo")
    assert main(["current", "--corner", "tt", "--vdd", "0.8", "--temp", "27", "--vout", "0.5",
                 "--range", "lo", "--params", case]) == 0
    out = capsys.readouterr().out
    assert float(out.split()[0]) == pytest.approx(want * 1e9, rel=1e-5)
    assert main(["current", "--corner", "no_such_corner", "--vdd", "0.8", "--temp", "27", "--vout", "0.5",
                 "--range", "lo", "--params", case]) == 1
    assert "missing" in capsys.readouterr().err
    assert main(["current", "--corner", "tt", "--vdd", "1.8", "--temp", "27", "--vout", "0.5",
                 "--range", "lo", "--params", case]) == 1
