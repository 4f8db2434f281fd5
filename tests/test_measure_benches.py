"""measure.compliance and measure.rout on the bench decks run around a behavioural top with
known answers (tests/cases/linear_biasgen.spice), and on missing or truncated raw files."""

import importlib.util
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import compliance, rout

CASES = os.path.join(ROOT, "tests", "cases")
_spec = importlib.util.spec_from_file_location("make_raw_cases",
                                               os.path.join(CASES, "make_raw_cases.py"))
make_raw_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_raw_cases)

# known answers of linear_biasgen.spice: 25 g_k % at 250 mV, rout = 1 / (m i0 a_k g_k)
ERR_LO = 25 * 0.08           # out4, the last output
ERR_HI = 25 * 0.10           # out1, the first output
ROUT_LO = 1 / (183e-9 * 1.002 * 0.08) / 1e6      # out4
ROUT_HI = 1 / (1.83e-6 * 1.000 * 0.10) / 1e6     # out1


def run(module, path, capsys, monkeypatch=None):
    """Run a bench script on a raw file: (exit code, {name: value}, output)."""
    with pytest.raises(SystemExit) as ex:
        module.main(["post", str(path)] if path is not None else ["post"])
    out = capsys.readouterr().out
    figs = {}
    for line in out.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line)
        if m:
            assert m.group(1) not in figs, "figure printed twice: " + m.group(1)
            figs[m.group(1)] = float(m.group(2))
    return ex.value.code, figs, out


def check_compliance(figs):
    assert figs["err_lo_pct"] == pytest.approx(ERR_LO, rel=1e-3)
    assert figs["err_hi_pct"] == pytest.approx(ERR_HI, rel=1e-3)
    assert figs["i1_lo_na"] == pytest.approx(183.0, rel=1e-3)
    assert figs["i2_hi_na"] == pytest.approx(1837.3, rel=1e-3)
    assert figs["i4_lo_250mv_na"] == pytest.approx(183 * 1.002 * (1 - 0.08 * 0.25), rel=1e-3)
    # least bottom VDS: out4 in the low range, out1 in the high range (linear_biasgen.spice)
    assert figs["vds_bot_lo_mv"] == pytest.approx(80 + 50 * (0.4998 - 0.5), abs=0.01)
    assert figs["vds_bot_lo_250mv_mv"] == pytest.approx(80 + 50 * (0.2498 - 0.5), abs=0.01)
    assert figs["vds_bot_hi_mv"] == pytest.approx(150 + 50 * (0.4982 - 0.5), abs=0.01)
    assert figs["vds_bot_hi_250mv_mv"] == pytest.approx(150 + 50 * (0.2482 - 0.5), abs=0.01)
    names = ["i%d_%s%s_na" % (k, r, s) for r in ("lo", "hi") for s in ("", "_250mv")
             for k in (1, 2, 3, 4)]
    names += ["vds_bot_%s%s_mv" % (r, s) for r in ("lo", "hi") for s in ("", "_250mv")]
    assert sorted(figs) == sorted(names + ["err_lo_pct", "err_hi_pct"])


def check_rout(figs):
    for r, want in (("lo", ROUT_LO), ("hi", ROUT_HI)):
        assert figs["rout_%s_mohm" % r] == pytest.approx(want, rel=1e-3)
        assert figs["rout_%s_25mv_mohm" % r] == pytest.approx(want, rel=1e-3)
    assert figs["i1_hi_na"] == pytest.approx(1830 * (1 - 0.1 * 0.1), rel=1e-3)
    names = ["i%d_%s_na" % (k, r) for r in ("lo", "hi") for k in (1, 2, 3, 4)]
    names += ["rout_%s%s_mohm" % (r, s) for r in ("lo", "hi") for s in ("", "_25mv")]
    assert sorted(figs) == sorted(names)


@pytest.fixture(scope="module")
def case_raws(tmp_path_factory):
    """The two decks' raw files around the behavioural top, as they stand."""
    return {b: make_raw_cases.bench_raw(b, str(tmp_path_factory.mktemp(b)))
            for b in ("compliance", "rout")}


def test_compliance_case(case_raws, capsys):
    code, figs, out = run(compliance, case_raws["compliance"], capsys)
    assert code == 0, out
    check_compliance(figs)
    assert "lo range: worst out4" in out and "hi range: worst out1" in out


def test_rout_case(case_raws, capsys):
    code, figs, out = run(rout, case_raws["rout"], capsys)
    assert code == 0, out
    check_rout(figs)
    assert "rout_lo_mohm: least out4" in out and "rout_hi_mohm: least out1" in out


def test_wrong_range_output_fails_the_figures(tmp_path, capsys):
    code, figs, out = run(compliance, make_raw_cases.bench_raw("compliance", str(tmp_path),
                                                               wrong=1), capsys)
    assert code == 0, out
    assert figs["err_lo_pct"] == pytest.approx(ERR_LO, rel=1e-3)
    assert figs["err_hi_pct"] == 100
    assert figs["i3_hi_na"] == pytest.approx(182.45, rel=1e-3)
    code, figs, out = run(rout, make_raw_cases.bench_raw("rout", str(tmp_path), wrong=1), capsys)
    assert code == 0, out
    assert figs["rout_lo_mohm"] == pytest.approx(ROUT_LO, rel=1e-3)
    assert figs["rout_hi_mohm"] == 0 and figs["rout_hi_25mv_mohm"] == 0


@pytest.mark.parametrize("bench, module", [("compliance", compliance), ("rout", rout)])
def test_unsettled_gives_no_number(tmp_path, capsys, bench, module):
    # outputs still rising at the end of the low range's first plateau
    code, figs, out = run(module, make_raw_cases.bench_raw(bench, str(tmp_path), cen="100p"),
                          capsys)
    assert code == 1
    assert "not settled" in out
    assert not any(k.startswith(("err_lo", "rout_lo", "i1_lo")) for k in figs)


@pytest.mark.parametrize("module", [compliance, rout])
def test_missing_raw(tmp_path, capsys, monkeypatch, module):
    code, figs, out = run(module, tmp_path / "absent.raw", capsys)
    assert code == 1 and figs == {} and "no such raw file" in out
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figs, out = run(module, None, capsys)
    assert code == 1 and figs == {} and "SIGNOFF_DIR is not set" in out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figs, out = run(module, None, capsys)
    assert code == 1 and figs == {} and str(tmp_path) in out


@pytest.mark.parametrize("name, module", [("compliance", compliance), ("rout", rout)])
def test_truncated_raw(case_raws, tmp_path, capsys, name, module):
    data = open(case_raws[name], "rb").read()
    path = tmp_path / (name + ".raw")
    path.write_bytes(data[:-20])
    code, figs, out = run(module, path, capsys)
    assert code == 1 and figs == {} and "truncated" in out
