"""measure.array on raw files of the compliance deck around the behavioural top (the array
bench's raw file has the same stimuli and outputs): the worse range in either order, a
wrong-range output, an unsettled start, missing and truncated files."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import array  # noqa: E402

from test_measure_benches import ERR_HI, ERR_LO, make_raw_cases  # noqa: E402
from test_measure_benches import run as run_post  # noqa: E402


def run(path, capsys):
    return run_post(array, path, capsys)


def test_worst_is_the_high_range(tmp_path, capsys):
    code, figs, out = run(make_raw_cases.bench_raw("compliance", str(tmp_path)), capsys)
    assert code == 0, out
    assert figs["err_lo_pct"] == pytest.approx(ERR_LO, rel=1e-3)
    assert figs["err_hi_pct"] == pytest.approx(ERR_HI, rel=1e-3)
    assert figs["compliance_pct"] == pytest.approx(ERR_HI, rel=1e-3)
    assert figs["i1_lo_na"] == pytest.approx(183.0, rel=1e-3)


def test_worst_is_the_low_range(tmp_path, capsys):
    # flip = 1: the low range carries the high range's slopes, and the other way round
    code, figs, out = run(make_raw_cases.bench_raw("compliance", str(tmp_path), flip=1), capsys)
    assert code == 0, out
    assert figs["err_lo_pct"] == pytest.approx(ERR_HI, rel=1e-3)
    assert figs["err_hi_pct"] == pytest.approx(ERR_LO, rel=1e-3)
    assert figs["compliance_pct"] == pytest.approx(ERR_HI, rel=1e-3)


def test_wrong_range_output_fails(tmp_path, capsys):
    code, figs, out = run(make_raw_cases.bench_raw("compliance", str(tmp_path), wrong=1), capsys)
    assert code == 0, out
    assert figs["err_hi_pct"] == 100 and figs["compliance_pct"] == 100


def test_unsettled_gives_no_number(tmp_path, capsys):
    code, figs, out = run(make_raw_cases.bench_raw("compliance", str(tmp_path), cen="100p"),
                          capsys)
    assert code == 1 and "not settled" in out
    assert "compliance_pct" not in figs


def test_missing_and_truncated_raw(tmp_path, capsys):
    code, figs, out = run(tmp_path / "absent.raw", capsys)
    assert code == 1 and figs == {} and "no such raw file" in out
    data = open(make_raw_cases.bench_raw("compliance", str(tmp_path)), "rb").read()
    cut = tmp_path / "array.raw"
    cut.write_bytes(data[:-20])
    code, figs, out = run(cut, capsys)
    assert code == 1 and figs == {} and "truncated" in out
