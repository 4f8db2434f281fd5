"""Tests of the datasheet's generator (doc/make_datasheet.py): the source label of each case, the
worst figure in either order, margins, and inputs that are missing or garbled.

The model's parameters come from tests/cases/datasheet/params (a test case, not fitted), the
noise record from tests/cases/datasheet/runs/noise.txt (a test case), and model.spread's
chip_yield is a stub here only. The sign-off run is written into a temporary folder."""

import csv
import hashlib
import json
import os
import re
import shutil
import sys
import types

import pytest

from doc import make_datasheet as ds
from doc import plot_png

ROOT = ds.ROOT
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
PARAMS = os.path.join(CASES, "params")


# ---------------------------------------------------------------- helpers

def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return path


def mini_project(tmp_path, drawn, deck_body, bench_extra=""):
    """A configuration with the four blocks, the cells in `drawn` given a layout, and one bench
    `b` whose deck is deck_body; one row r on b.x."""
    cells = ""
    for c in ("ptat_core", "startup", "range_sel", "mirror_array"):
        cells += '[[cell]]\nname = "%s"\nschematic = "netlist/%s.spice"\n' % (c, c)
        if c in drawn:
            cells += 'layout = "build/gds/%s.gds"\n' % c
    write(str(tmp_path / "benches" / "b.sp"), "b: test deck\n" + deck_body)
    write(str(tmp_path / "signoff" / "t.limits.toml"),
          'kind = "models"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.8\ntemp = 27\n'
          '[[spec]]\nname = "r"\nfigure = "b.x"\nmax = 3\nunit = "%"\n'
          '[[spec]]\nname = "m"\nfigure = "model.err_lo_pct"\nmax = 3\nunit = "%"\n')
    write(str(tmp_path / "signoff" / "t.toml"),
          'include = "signoff/t.limits.toml"\n' + cells
          + '[[bench]]\nname = "b"\n%s\n' % (bench_extra or 'deck = "benches/b.sp"'))
    return ds.load_config("signoff/t.toml", str(tmp_path))


TOP_DECK = ".include netlist/biasgen.spice\nXdut vdd 0 rng o1 o2 o3 o4 biasgen\n"
ARRAY_DECK = ".include netlist/fixture.spice\nXarr vdd 0 a b c d o1 o2 o3 o4 mirror_array\n"


def label(cfg, tmp_path, row="r"):
    return ds.row_source(cfg, cfg.spec(row), str(tmp_path))


# ---------------------------------------------------------------- source labels (R20)

def test_label_no_block_drawn(tmp_path):
    cfg = mini_project(tmp_path, [], TOP_DECK)
    assert label(cfg, tmp_path) == "schematic"


def test_label_some_drawn_names_them(tmp_path):
    cfg = mini_project(tmp_path, ["mirror_array"], TOP_DECK)
    assert label(cfg, tmp_path) == "schematic with the extracted array"
    cfg = mini_project(tmp_path, ["mirror_array", "startup"], TOP_DECK)
    assert label(cfg, tmp_path) == "schematic with the extracted start-up and array"


def test_label_all_reached_drawn(tmp_path):
    # a deck that instantiates the array alone reaches it alone; a netlist it includes that is
    # no block's is a fixture of the bench
    cfg = mini_project(tmp_path, ["mirror_array"], ARRAY_DECK)
    assert label(cfg, tmp_path) == "extracted"
    assert ds.reached_blocks(cfg, "b", str(tmp_path)) == (["mirror_array"],
                                                          ["netlist/fixture.spice"])
    # including a block's schematic reaches that block
    cfg = mini_project(tmp_path, ["mirror_array"], ARRAY_DECK.replace("fixture", "range_sel"))
    assert label(cfg, tmp_path) == "schematic with the extracted array"
    cfg = mini_project(tmp_path, ["ptat_core", "startup", "range_sel", "mirror_array"], TOP_DECK)
    assert label(cfg, tmp_path) == "extracted"


def test_label_command_bench_reaches_its_cells(tmp_path):
    cfg = mini_project(tmp_path, ["mirror_array"], "",
                       'command = "python3 x.py"\ncell = ["mirror_array"]')
    assert label(cfg, tmp_path) == "extracted"
    cfg = mini_project(tmp_path, ["mirror_array"], "",
                       'command = "python3 x.py"\ncell = ["ptat_core", "mirror_array"]')
    assert label(cfg, tmp_path) == "schematic with the extracted array"
    cfg = mini_project(tmp_path, ["mirror_array"], "", 'command = "python3 x.py"')
    with pytest.raises(ds.DatasheetError, match="lists no cell"):
        label(cfg, tmp_path)


def test_label_model_rows(tmp_path):
    cfg = mini_project(tmp_path, ["mirror_array"], TOP_DECK)
    assert label(cfg, tmp_path, "m") == "model against schematic with the extracted array"


def test_labels_of_the_project_configurations():
    big = ds.load_config("signoff/biasgen.toml")
    arr = ds.load_config("signoff/mirror_array.toml")
    drawn = "schematic with the extracted start-up, range selector and array"
    for row in ("function_tt", "iout_hi", "stability", "startup_settle", "rout_hi_mismatch",
                "dropout_settle"):
        assert ds.row_source(big, big.spec(row)) == drawn, row
    for row in ("model_lo", "model_hi"):
        assert ds.row_source(big, big.spec(row)) == "model against " + drawn
    assert ds.row_source(arr, arr.spec("array_compliance")) == "extracted"


def test_deck_reaching_no_block_fails(tmp_path):
    cfg = mini_project(tmp_path, [], "R1 a 0 1k\n")
    with pytest.raises(ds.DatasheetError, match="reaches no block"):
        label(cfg, tmp_path)


# ---------------------------------------------------------------- worst, margin, status

MAX_ROW = {"name": "a", "max": 35, "unit": "%"}
MIN_ROW = {"name": "b", "min": 20, "unit": "MOhm"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_either_order(order):
    pts = [("tt", 7.2), ("slow_cold", 27.1), ("fast_hot", 22.0)][::order]
    v, wh, m = ds.worst(MAX_ROW, pts)
    assert (v, wh) == (27.1, ["slow_cold"])
    assert m == pytest.approx(7.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_either_order(order):
    pts = [("tt", 87.3), ("slow_hot", 41.1), ("fast_hot", 53.5)][::order]
    v, wh, m = ds.worst(MIN_ROW, pts)
    assert (v, wh) == (41.1, ["slow_hot"])
    assert m == pytest.approx(21.1)


def test_worst_ties_and_all_equal():
    v, wh, _ = ds.worst(MAX_ROW, [("tt", 1.0), ("slow_cold", 3.0), ("fast_hot", 3.0)])
    assert v == 3.0 and wh == ["slow_cold", "fast_hot"]
    assert ds.where_list(wh, 3) == "slow_cold and 1 more"
    assert ds.where_list(["tt", "slow_cold"], 2) == "all 2 runs"


def test_margins_of_a_max_and_a_min_row():
    assert ds.margin_text(MAX_ROW, 27.1) == "7.9 points"
    assert ds.margin_text(MAX_ROW, 40.0) == "-5 points"
    assert ds.margin_text(MIN_ROW, 41.08) == "21.1 MOhm (x 2.05)"
    assert ds.margin_text(MIN_ROW, 10.0) == "-10 MOhm (x 0.5)"
    assert ds.limit_text(MAX_ROW) == "<= 35 %"
    assert ds.limit_text(MIN_ROW) == ">= 20 MOhm"


def test_where_in_words():
    assert ds.where_text("slow_cold hi_range=1 tramp=1e-05") == "slow_cold, high range, 10 us ramp"
    assert ds.where_text("tt temp=0 vdd=0.7") == "tt, 0 C, 0.7 V"
    assert ds.where_text("tt, sigma of 40 samples") == "tt, sigma of 40 samples"


def _values(tmp_path, lines):
    return write(str(tmp_path / "values.csv"), "row,where,value,unit,netlist\n"
                 + "".join(l + "\n" for l in lines))


def test_row_missing_from_values_is_not_run_never_met(tmp_path):
    cfg = ds.load_config("signoff/biasgen.toml")
    vals = ds.read_values(_values(tmp_path, ["function_tt,tt,7.2,%,schematic"]), cfg)
    e = ds.row_entry(cfg, cfg.spec("iout_lo"), vals, [])
    assert e["status"] == "not run" and e["met"] is None and e["worst"] == "-"
    e = ds.row_entry(cfg, cfg.spec("function_tt"), vals, [])
    assert e["status"] == "met" and e["worst"] == "7.2 %"
    e = ds.row_entry(cfg, cfg.spec("rout_lo"), vals, [])
    assert e["status"] == "stretch, not run"


def test_unmet_and_pending_row(tmp_path):
    cfg = ds.load_config("signoff/biasgen.toml")
    vals = ds.read_values(_values(tmp_path, [
        "startup_settle,tt hi_range=0 tramp=1e-05,8.6,%,schematic",
        "startup_settle,slow_cold hi_range=1 tramp=1e-05,20.0,%,schematic",
        "startup_settle,tt hi_range=0 tramp=0.001,0.12,%,schematic"]), cfg)
    pend = [("biasgen:spec:startup_*", "unmet, the reason")]
    e = ds.row_entry(cfg, cfg.spec("startup_settle"), vals, pend)
    assert e["status"] == "unmet" and e["pending"] == "unmet, the reason"
    assert e["where"] == "slow_cold, high range, 10 us ramp"
    assert e["margin"] == "-18 points"


# ---------------------------------------------------------------- garbled and missing inputs

def test_missing_values_csv(tmp_path):
    cfg = ds.load_config("signoff/biasgen.toml")
    with pytest.raises(ds.DatasheetError, match="values.csv is missing"):
        ds.read_values(str(tmp_path / "values.csv"), cfg)


@pytest.mark.parametrize("line,msg", [
    ("function_tt,tt,7.2,%", "4 fields"),
    ("function_tt,tt,seven,%,schematic", "not a number"),
    ("function_tt,tt,nan,%,schematic", "not finite"),
    ("function_tt,tt,7.2,MOhm,schematic", "unit"),
    ("function_tt,nowhere,7.2,%,schematic", "corner"),
    ("no_such_row,tt,7.2,%,schematic", "no row"),
    ("function_tt,tt,7.2,%,", "no netlist"),
])
def test_garbled_line_in_values_csv(tmp_path, line, msg):
    cfg = ds.load_config("signoff/biasgen.toml")
    path = _values(tmp_path, ["function_all,tt,7.2,%,schematic", line])
    with pytest.raises(ds.DatasheetError, match=msg) as e:
        ds.read_values(path, cfg)
    assert "line 3" in str(e.value)


def test_bad_header_and_duplicate(tmp_path):
    cfg = ds.load_config("signoff/biasgen.toml")
    p = write(str(tmp_path / "values.csv"), "row,where,value\n")
    with pytest.raises(ds.DatasheetError, match="first line"):
        ds.read_values(p, cfg)
    p = _values(tmp_path, ["function_tt,tt,7.2,%,schematic", "function_tt,tt,7.3,%,schematic"])
    with pytest.raises(ds.DatasheetError, match="second time"):
        ds.read_values(p, cfg)


def test_png_over_the_bar_is_refused(tmp_path):
    import numpy as np
    fig, axes = plot_png.figure(nrows=1, ncols=1, width=8, height=8)
    axes[0][0].imshow(np.random.default_rng(1).random((400, 400, 3)))
    path = str(tmp_path / "noise.png")
    with pytest.raises(plot_png.PlotError, match="over the datasheet's bar of 60000"):
        plot_png.save(fig, path)
    assert not os.path.exists(path)
    big = write(str(tmp_path / "big.png"), "")
    with open(big, "wb") as f:
        f.write(plot_png.PNG_MAGIC + b"\0" * 61000)
    with pytest.raises(plot_png.PlotError, match="over"):
        plot_png.check(big)
    with pytest.raises(plot_png.PlotError, match="missing"):
        plot_png.check(str(tmp_path / "none.png"))


def test_small_png_is_written(tmp_path):
    fig, axes = plot_png.figure()
    axes[0][0].plot([0, 1], [0, 1])
    size = plot_png.save(fig, str(tmp_path / "ok.png"))
    assert 0 < size < plot_png.LIMIT_BYTES
    assert plot_png.check(str(tmp_path / "ok.png")) == size


# ---------------------------------------------------------------- the whole generator

def _sign_off_run(folder, cfg, points):
    """A sign-off run folder: values.csv with the given points and a report.json whose inputs
    are this tree's sources of the configuration's benches."""
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(ds.VALUES_HEADER)
        for row, where, value in points:
            w.writerow([row, where, value, cfg.spec(row).get("unit", ""), "schematic"])
    inputs = {}
    for b in cfg.benches.values():
        if "deck" in b:
            with open(os.path.join(ROOT, b["deck"]), "rb") as f:
                inputs[b["deck"]] = hashlib.sha256(f.read()).hexdigest()
    inputs["build/gds/mirror_array.gds"] = "0" * 64
    with open(os.path.join(folder, "report.json"), "w") as f:
        json.dump({"name": cfg.name, "version": "test", "verdict": "OPEN", "inputs": inputs,
                   "checks": {"drc": {"status": "pass", "items": [{"text": "no violation"}]}}}, f)


@pytest.fixture
def project_inputs(tmp_path, monkeypatch):
    """Options for a whole run of the generator in tmp_path, with chip_yield stubbed."""
    big = ds.load_config("signoff/biasgen.toml")
    arr = ds.load_config("signoff/mirror_array.toml")
    pts = [("function_tt", "tt", 7.2), ("function_all", "tt", 7.2),
           ("function_all", "slow_cold", 27.1), ("rout_hi", "tt", 87.3),
           ("rout_hi", "slow_hot", 41.1),
           ("startup_settle", "tt hi_range=0 tramp=1e-05", 8.6),
           ("startup_settle", "tt hi_range=0 tramp=0.001", 0.12),
           ("startup_dead", "tt hi_range=0 tramp=1e-05", 0)]
    _sign_off_run(str(tmp_path / "signoff" / "biasgen"), big, pts)
    _sign_off_run(str(tmp_path / "signoff" / "mirror_array"), arr,
                  [("array_compliance", "tt", 0.19), ("array_compliance", "slow_hot", 0.68)])
    _sign_off_run(str(tmp_path / "signoff" / "startup"), ds.load_config("signoff/startup.toml"),
                  [("trip_x", "tt", 0.65), ("trip_x", "fast_hot", 0.60)])
    _sign_off_run(str(tmp_path / "signoff" / "range_sel"), ds.load_config("signoff/range_sel.toml"),
                  [("range_settle", "tt", 9.0), ("range_settle", "slow_cold", 10.9)])
    runs = tmp_path / "runs"
    runs.mkdir()
    for name in ("mismatch_200.txt", "startup_curve.txt"):
        shutil.copy(os.path.join(ROOT, "doc", "runs", name), str(runs / name))
    shutil.copy(os.path.join(CASES, "runs", "noise.txt"), str(runs / "noise.txt"))
    stub = types.ModuleType("model.spread")
    stub.chip_yield = lambda rec, rng: 0.99 if rng == "lo" else 0.98
    monkeypatch.setitem(sys.modules, "model.spread", stub)
    # the open items come from a case of the test's own, not from the project's live list
    read_pending = ds.read_pending
    monkeypatch.setattr(ds, "read_pending", lambda path: read_pending(os.path.join(CASES, "pending")))
    out = tmp_path / "out"
    return tmp_path, ["--signoff-dir", str(tmp_path / "signoff"), "--param-dir", PARAMS,
                      "--runs", str(runs), "--out", str(out / "datasheet.md"),
                      "--plots", str(out / "plots")]


def test_generator_writes_the_datasheet(project_inputs, capsys):
    tmp, args = project_inputs
    assert ds.main(args) == 0
    md = (tmp / "out" / "datasheet.md").read_text()
    assert md.startswith("<!-- generated by make datasheet (python3 doc/make_datasheet.py")
    rows = {l.split("|")[1].strip().strip("*"): l for l in md.splitlines()
            if l.startswith("| **")}
    assert "| not run |" in rows["iout_lo"] and "met" not in rows["iout_lo"].split("|")[7]
    assert "| met |" in rows["function_all"] and "slow_cold" in rows["function_all"]
    assert "41.1 MOhm" in rows["rout_hi"] and "21.1 MOhm (x 2.06)" in rows["rout_hi"]
    assert rows["model_lo"].rstrip().endswith(
        "| model against schematic with the extracted start-up, range selector and array |")
    assert rows["array_compliance"].rstrip().endswith("| extracted |")
    assert "unmet (pending [1])" in rows["startup_settle"]
    assert "stretch" in rows["vdd_0v6"] and "not run" in rows["vdd_0v6"]
    assert "estimate from ngspice .noise (ngspice has no noise in transient)" in md
    assert "10 Hz to 100 kHz" in md
    assert "no clocked logic" in md and "Tie an unused output to VDD" in md
    assert "Yield (model)" in md and "99 %" in md
    for name in ("iout_vout.png", "iout_temp.png", "iout_vdd.png", "mismatch_200.png"):
        size = os.path.getsize(str(tmp / "out" / "plots" / name))
        assert 0 < size < plot_png.LIMIT_BYTES, name


def test_generator_fails_without_noise_record(project_inputs, capsys):
    tmp, args = project_inputs
    os.remove(str(tmp / "runs" / "noise.txt"))
    assert ds.main(args) == 1
    err = capsys.readouterr().err
    assert "inputs missing: " in err and "noise.txt (the .noise estimate)" in err
    assert not (tmp / "out" / "datasheet.md").exists()
    assert not (tmp / "out" / "plots").exists()


def test_generator_fails_without_values_csv(project_inputs, capsys):
    tmp, args = project_inputs
    os.remove(str(tmp / "signoff" / "biasgen" / "spec" / "values.csv"))
    assert ds.main(args) == 1
    err = capsys.readouterr().err
    assert "inputs missing: " in err and "biasgen/spec/values.csv (signoff run" in err
    assert not (tmp / "out" / "datasheet.md").exists()


def test_generator_fails_on_a_run_of_other_sources(project_inputs, capsys):
    tmp, args = project_inputs
    rep = tmp / "signoff" / "biasgen" / "report.json"
    r = json.loads(rep.read_text())
    r["inputs"]["benches/function.sp"] = "1" * 64
    rep.write_text(json.dumps(r))
    assert ds.main(args) == 1
    assert "benches/function.sp differ" in capsys.readouterr().err


def test_generator_fails_without_model_spread(project_inputs, monkeypatch, capsys):
    tmp, args = project_inputs
    monkeypatch.setitem(sys.modules, "model.spread", None)
    assert ds.main(args) == 1
    assert "model.spread" in capsys.readouterr().err


def test_generator_fails_without_parameters(project_inputs, tmp_path, capsys):
    tmp, args = project_inputs
    empty = tmp_path / "noparams"
    empty.mkdir()
    args[args.index("--param-dir") + 1] = str(empty)
    assert ds.main(args) == 1
    err = capsys.readouterr().err
    assert "noparams/tt.json (make model-params)" in err and "sf_hot.json" in err


def test_parameters_of_another_corner_fail(project_inputs, tmp_path, capsys):
    tmp, args = project_inputs
    wrong = tmp_path / "wrong"
    shutil.copytree(PARAMS, str(wrong))
    shutil.copy(str(wrong / "tt.json"), str(wrong / "fast_hot.json"))
    args[args.index("--param-dir") + 1] = str(wrong)
    assert ds.main(args) == 1
    assert "fast_hot.json: corner name is 'tt'" in capsys.readouterr().err


@pytest.mark.parametrize("name,edit,msg", [
    ("mismatch_200.txt", lambda t: t.replace("\n200 200 ", "\n200 200 x"), "line"),
    ("mismatch_200.txt", lambda t: re.sub(r"pair_dev_pct_sigma = \S+",
                                          "pair_dev_pct_sigma = 9.5", t), "sigma"),
    ("startup_curve.txt", lambda t: t.replace("ramp_1ms_last_within_2pct_us", "x"),
     "ramp_1ms_last_within_2pct_us"),
    ("startup_curve.txt", lambda t: t.replace("# exit 0,", "# exit 1,"), "exited 1"),
    ("noise.txt", lambda t: t.replace("in_hi_rms_pa = 170", ""), "in_hi_rms_pa"),
    ("noise.txt", lambda t: t.replace("band_f2_hz = 100000", ""), "states no band"),
])
def test_garbled_records_fail(project_inputs, capsys, name, edit, msg):
    tmp, args = project_inputs
    p = tmp / "runs" / name
    p.write_text(edit(p.read_text()))
    assert ds.main(args) == 1
    assert msg in capsys.readouterr().err


def test_noise_band_as_a_line(project_inputs):
    tmp, args = project_inputs
    p = tmp / "runs" / "noise.txt"
    p.write_text(p.read_text().replace("band_f1_hz = 10\nband_f2_hz = 100000\n",
                                       "# band = 10 Hz to 100 kHz\n"))
    assert ds.main(args) == 0
    assert "The rms figures are over 10 Hz to 100 kHz." in (tmp / "out" / "datasheet.md").read_text()


def test_yield_outside_zero_to_one_fails(project_inputs, monkeypatch, capsys):
    tmp, args = project_inputs
    sys.modules["model.spread"].chip_yield = lambda rec, rng: 99.0
    assert ds.main(args) == 1
    assert "not a share in [0, 1]" in capsys.readouterr().err
