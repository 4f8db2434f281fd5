"""Tests of the start-up curve's record (benches/startup_curve.py): the time an output enters and
stays within 2 % of final on a signal with a known answer, the last output in either order, an
unsettled or dead output, and missing or truncated raw files."""

import importlib.util
import os

import numpy as np
import pytest

from measure import MeasureError
from measure.raw import Plot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location(
    "startup_curve", os.path.join(ROOT, "benches", "startup_curve.py"))
sc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sc)

TRAMP = 10e-6
FINAL = 186e-9
TAU = 7e-6


def waveform(amp=0.5, tau=TAU, tend=160e-6, step=50e-9):
    """Supply ramp of TRAMP; after it each output relaxes to FINAL as
    FINAL (1 + amp exp(-(t - TRAMP) / tau)): within 2 % from TRAMP + tau ln(amp / 0.02)."""
    t = np.arange(0, tend + step / 2, step)
    vdd = np.minimum(t / TRAMP, 1.0) * 0.8
    i = np.where(t < TRAMP, 0.0, FINAL * (1 + amp * np.exp(-(t - TRAMP) / tau)))
    return t, vdd, i


def plot_of(t, vdd, currents):
    names = ["time", "v(vdd)"] + ["i(vc%d)" % k for k in range(1, 5)]
    data = [t, vdd] + [-c for c in currents]
    return Plot("case.raw", "case", "Transient Analysis", "real", names,
                ["time", "voltage"] + ["current"] * 4, data)


def test_entry_time_known_answer():
    t, _, i = waveform()
    got = sc.entry_time(t, i, FINAL)
    assert got == pytest.approx(TRAMP + TAU * np.log(0.5 / 0.02), abs=0.05e-6)
    # from below: FINAL (1 - 0.3 exp(...)) enters at TRAMP + tau ln(0.3 / 0.02)
    t, _, i = waveform(amp=-0.3)
    assert sc.entry_time(t, i, FINAL) == pytest.approx(TRAMP + TAU * np.log(15), abs=0.05e-6)


def test_entry_time_last_sample_outside_fails():
    t = np.linspace(0, 1, 11)
    x = np.ones(11)
    x[-1] = 1.5
    with pytest.raises(MeasureError, match="last sample"):
        sc.entry_time(t, x, 1.0)


def test_ramp_figures_and_the_last_output_in_either_order():
    t, vdd, _ = waveform()
    taus = [5e-6, 9e-6, 7e-6, 6e-6]
    for order in (taus, taus[::-1]):
        cur = [waveform(tau=tau)[2] for tau in order]
        figs, v_end = sc.ramp_figures(plot_of(t, vdd, cur), TRAMP)
        k, tw = sc.latest(figs)
        slow = order.index(9e-6) + 1
        assert k == slow
        assert tw == pytest.approx(TRAMP + 9e-6 * np.log(25), abs=0.05e-6)
        assert figs[slow]["after"] == pytest.approx(9e-6 * np.log(25), abs=0.05e-6)
        assert figs[slow]["dev_t20"] == pytest.approx(50 * np.exp(-20 / 9), rel=1e-3)
        assert figs[slow]["final"] == pytest.approx(FINAL, rel=1e-6)
        assert v_end == pytest.approx(0.8)


def test_unsettled_output_fails():
    t, vdd, i = waveform()
    slow = waveform(tau=60e-6)[2]
    with pytest.raises(MeasureError, match="output 3 has not settled"):
        sc.ramp_figures(plot_of(t, vdd, [i, i, slow, i]), TRAMP)


def test_dead_output_fails():
    t, vdd, i = waveform()
    with pytest.raises(MeasureError, match="output 2 ends at 9.3 nA"):
        sc.ramp_figures(plot_of(t, vdd, [i, i * 0.05, i, i]), TRAMP)


def test_wrong_ramp_fails():
    t, vdd, i = waveform()
    with pytest.raises(MeasureError, match="not a ramp of 5e-06"):
        sc.ramp_figures(plot_of(t, vdd, [i, i, i, i]), 5e-6)
    with pytest.raises(MeasureError, match="too early for a ramp of 0.001"):
        sc.ramp_figures(plot_of(t, vdd, [i, i, i, i]), 1e-3)


def _write_ascii_raw(path, t, vdd, currents):
    names = ["time", "v(vdd)"] + ["i(vc%d)" % k for k in range(1, 5)]
    kinds = ["time", "voltage"] + ["current"] * 4
    lines = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % len(t), "Variables:"]
    lines += ["\t%d\t%s\t%s" % (n, name, kind) for n, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for p in range(len(t)):
        vals = [t[p], vdd[p]] + [-c[p] for c in currents]
        lines.append(" %d\t%.15e" % (p, vals[0]))
        lines += ["\t%.15e" % v for v in vals[1:]]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def _sim_out(path, status=0):
    with open(path, "w") as f:
        f.write("startup_curve tt: i1_end_10us_na=186\n"
                "make: command signoff sim signoff/biasgen.toml startup_curve --corner tt\n"
                "make: exit %d seconds 7\n" % status)


def _record_args(tmp_path):
    return ["--runs", str(tmp_path), "--out", str(tmp_path / "sim.out"),
            "--record", str(tmp_path / "rec.txt"), "--png", str(tmp_path / "s.png")]


def test_whole_record_and_png(tmp_path):
    t, vdd, i = waveform(step=0.2e-6)
    _write_ascii_raw(str(tmp_path / "startup_curve_10us.raw"), t, vdd, [i] * 4)
    t2 = np.arange(0, 1.15e-3 + 0.5e-6, 1e-6)
    v2 = np.minimum(t2 / 1e-3, 1.0) * 0.8
    i2 = np.where(t2 < 0.7e-3, 0.0, FINAL)
    _write_ascii_raw(str(tmp_path / "startup_curve_1ms.raw"), t2, v2, [i2] * 4)
    _sim_out(str(tmp_path / "sim.out"))
    assert sc.main(_record_args(tmp_path)) == 0
    rec = (tmp_path / "rec.txt").read_text()
    assert rec.startswith("# generated by make startup-curve")
    assert "# exit 0, wall time 7 s" in rec
    assert "ramp_10us_last_within_2pct_us = %.4g" % ((TRAMP + TAU * np.log(25)) * 1e6) in rec
    assert "ramp_1ms_last_after_ramp_us = -300" in rec
    assert 0 < os.path.getsize(str(tmp_path / "s.png")) < 60_000


def test_missing_raw_is_recorded_as_failed(tmp_path, capsys):
    _sim_out(str(tmp_path / "sim.out"))
    assert sc.main(_record_args(tmp_path)) == 1
    rec = (tmp_path / "rec.txt").read_text()
    assert "FAILED" in rec and "no such raw file" in rec
    assert not (tmp_path / "s.png").exists()


def test_truncated_raw_is_recorded_as_failed(tmp_path):
    t, vdd, i = waveform(step=0.2e-6)
    path = str(tmp_path / "startup_curve_10us.raw")
    _write_ascii_raw(path, t, vdd, [i] * 4)
    with open(path) as f:
        text = f.read()
    with open(path, "w") as f:
        f.write(text[: len(text) * 2 // 3])
    _sim_out(str(tmp_path / "sim.out"))
    assert sc.main(_record_args(tmp_path)) == 1
    assert "FAILED" in (tmp_path / "rec.txt").read_text()


def test_failed_sim_is_recorded(tmp_path):
    _sim_out(str(tmp_path / "sim.out"), status=1)
    assert sc.main(_record_args(tmp_path)) == 1
    rec = (tmp_path / "rec.txt").read_text()
    assert "# exit 1," in rec and "FAILED: signoff sim exited 1" in rec
