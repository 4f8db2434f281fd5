#!/usr/bin/env python3
"""Generator of bodytied-biasgen's datasheet (make datasheet): doc/datasheet.md and its curves.

    python3 doc/make_datasheet.py [--param-dir model/params] [--signoff-dir build/signoff]
                                  [--runs doc/runs] [--out doc/datasheet.md] [--plots doc/plots]

Inputs, every one required:
- the last sign-off run of each configuration (signoff/biasgen.toml and each drawn block's,
  signoff/mirror_array.toml, signoff/startup.toml, signoff/range_sel.toml):
  SIGNOFF_DIR/NAME/spec/values.csv (row,where,value,unit,netlist) and SIGNOFF_DIR/NAME/report.json,
  whose inputs must be the sources of this tree (files under build/ excepted, which are rebuilt);
- the configurations themselves and their included locked limits (tomllib): the rows, limits,
  corners, benches and the cells' layout keys; the benches' decks; signoff/pending;
- the model: model.params.load(corner, PARAM_DIR) at every corner of signoff/biasgen.toml,
  model.equations.output_current for the curves and model.spread.chip_yield for the yield;
- the records RUNS/mismatch_200.txt (make mismatch-200), RUNS/startup_curve.txt (make
  startup-curve), RUNS/noise.txt (the .noise estimate), and the PNGs doc/plots/startup_tt.png and
  doc/plots/CELL_layout.png of each drawn block (make layout-png).

The source of each figure (design review R20): values.csv says "schematic" whenever any block that
a bench reaches has no layout, so each row is labelled here from the layout keys. A deck that
includes netlist/biasgen.spice reaches every [[cell]] of its configuration; otherwise the cells
whose schematic it includes or whose subcircuit it instantiates, and its `cell` key; a command
bench reaches its `cell` list. The label is "schematic" (no block reached is drawn), "schematic
with the extracted start-up, range selector and array" (some are: named), "extracted" (every block
reached is drawn), and
"model against ..." for the rows of the model bench; figures of the model are "model".

A missing or garbled input raises DatasheetError: the message says which and why, the exit status
is 1 and nothing is written. Each PNG stays under 60 kB (doc/plot_png.py), or it is refused.
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import importlib
import json
import math
import os
import re
import sys
import tomllib
import types

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

CONFIGS = ("signoff/biasgen.toml", "signoff/mirror_array.toml", "signoff/startup.toml",
           "signoff/range_sel.toml")
TOP_NETLIST = "netlist/biasgen.spice"
TOP_CELL = "biasgen"
PINS = ["VDD", "VSS", "RANGE", "OUT1", "OUT2", "OUT3", "OUT4"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCH = "model"
# how a drawn block is named in a label
BLOCK_WORDS = {"mirror_array": "array", "range_sel": "range selector", "startup": "start-up",
               "ptat_core": "core"}
COMPLIANCE_V = 0.25          # the specification's compliance voltage at the output pin
YIELD_WINDOW_PCT = 35        # chip_yield's window about nominal
SPREAD_KEYS = ("sigma_abs_lo_pct", "sigma_oo_lo_pct", "sigma_abs_hi_pct", "sigma_oo_hi_pct")
NOISE_KEYS = ("in_lo_1khz_pa", "in_lo_rms_pa", "in_hi_1khz_pa", "in_hi_rms_pa")
STARTUP_RAMPS = ("10us", "1ms")
PLOT_NAMES = {"vout": "iout_vout.png", "temp": "iout_temp.png", "vdd": "iout_vdd.png",
              "mismatch": "mismatch_200.png"}
CORNER_COLOURS = ("#1f4e9c", "#2a9d3a", "#d62728", "#ff9900", "#8e44ad", "#17becf")
STARTUP_PNG = "doc/plots/startup_tt.png"
LAYOUT_PNG = "doc/plots/%s_layout.png"    # a drawn block's picture (make layout-png)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*)\s*=\s*(%s)\s*$" % NUMBER)


class DatasheetError(Exception):
    """An input of the datasheet is missing, garbled or does not fit the others."""


# ---------------------------------------------------------------- configuration

class Config:
    """One sign-off configuration with its included locked limits."""

    def __init__(self, path, name, kind, cells, benches, specs, corners):
        self.path = path
        self.name = name
        self.kind = kind
        self.cells = cells          # name -> {"layout": path or None, "schematic": [paths]}
        self.benches = benches      # name -> the [[bench]] table
        self.specs = specs          # [[spec]] tables in file order, each with "_origin"
        self.corners = corners      # [[corner]] tables in file order

    def spec(self, name):
        for s in self.specs:
            if s["name"] == name:
                return s
        return None

    def drawn(self, cell):
        return bool(self.cells[cell]["layout"])


def _toml(path):
    if not os.path.isfile(path):
        raise DatasheetError("%s is missing" % path)
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError("%s cannot be read as TOML: %s" % (path, e))


def _as_list(x):
    if x is None:
        return []
    return list(x) if isinstance(x, (list, tuple)) else [x]


def load_config(rel, root=ROOT):
    """The configuration at rel (relative to root) and the files it includes."""
    path = os.path.join(root, rel)
    data = _toml(path)
    parts = [(data, "own", rel)]
    for inc in _as_list(data.get("include")):
        parts.append((_toml(os.path.join(root, inc)), "locked", inc))
    kind = None
    cells, benches, specs, corners = {}, {}, [], []
    for part, origin, src in sorted(parts, key=lambda p: p[1] != "locked"):
        kind = part.get("kind", kind)
        for c in part.get("cell", []):
            if "name" not in c:
                raise DatasheetError("%s: a [[cell]] without a name" % src)
            cells[c["name"]] = {"layout": c.get("layout"),
                                "schematic": _as_list(c.get("schematic"))}
        for b in part.get("bench", []):
            if "name" not in b:
                raise DatasheetError("%s: a [[bench]] without a name" % src)
            benches[b["name"]] = b
        for s in part.get("spec", []):
            if "name" not in s or "figure" not in s or not ("max" in s or "min" in s):
                raise DatasheetError("%s: a [[spec]] without a name, figure or limit: %r"
                                     % (src, s))
            if "." not in s["figure"]:
                raise DatasheetError("%s: row %s: figure %r is not BENCH.NAME"
                                     % (src, s["name"], s["figure"]))
            specs.append(dict(s, _origin=origin))
        for c in part.get("corner", []):
            corners.append(dict(c))
    if not cells:
        raise DatasheetError("%s lists no [[cell]]" % rel)
    name = data.get("name") or os.path.splitext(os.path.basename(rel))[0]
    return Config(rel, name, kind, cells, benches, specs, corners)


def _deck_lines(path):
    """The deck's lines with continuations joined, comments dropped."""
    if not os.path.isfile(path):
        raise DatasheetError("deck %s is missing" % path)
    with open(path) as f:
        raw = f.read().splitlines()[1:]          # the first line is the title
    lines = []
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    return lines


def reached_blocks(cfg, bench_name, root=ROOT):
    """(blocks of cfg that the bench reaches, in cfg's order; netlists the deck includes that are
    no block of cfg)."""
    bench = cfg.benches.get(bench_name)
    if bench is None:
        raise DatasheetError("%s has no [[bench]] named %s" % (cfg.path, bench_name))
    named = _as_list(bench.get("cell"))
    unknown = [c for c in named if c not in cfg.cells]
    if unknown:
        raise DatasheetError("%s: bench %s names cells that are no [[cell]]: %s"
                             % (cfg.path, bench_name, ", ".join(unknown)))
    reached, extra = set(named), []
    if "command" in bench:
        if not named:
            raise DatasheetError("%s: command bench %s lists no cell, so the blocks it reaches "
                                 "are unknown" % (cfg.path, bench_name))
    elif "deck" in bench:
        schematic_of = {os.path.normpath(p): c for c, v in cfg.cells.items()
                        for p in v["schematic"]}
        for line in _deck_lines(os.path.join(root, bench["deck"])):
            tok = line.split()
            if tok[0].lower() in (".include", ".inc"):
                inc = os.path.normpath(" ".join(tok[1:]).strip("'\""))
                if inc == os.path.normpath(TOP_NETLIST):
                    reached.update(cfg.cells)
                elif inc in schematic_of:
                    reached.add(schematic_of[inc])
                else:
                    extra.append(inc)
            elif tok[0][0].lower() == "x":
                sub = [t for t in tok[1:] if "=" not in t]
                if sub and sub[-1] in cfg.cells:
                    reached.add(sub[-1])
                elif sub and sub[-1] == TOP_CELL:
                    reached.update(cfg.cells)
    else:
        raise DatasheetError("%s: bench %s has neither deck nor command" % (cfg.path, bench_name))
    if not reached:
        raise DatasheetError("%s: bench %s reaches no block of the configuration, so its "
                             "figures' source cannot be named" % (cfg.path, bench_name))
    return [c for c in cfg.cells if c in reached], extra


def netlist_label(cfg, blocks):
    """schematic / schematic with the extracted X / extracted, from the layout keys."""
    drawn = [c for c in blocks if cfg.drawn(c)]
    if not drawn:
        return "schematic"
    if len(drawn) == len(blocks):
        return "extracted"
    words = [BLOCK_WORDS.get(c, c) for c in drawn]
    listed = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return "schematic with the extracted " + listed


def row_source(cfg, spec, root=ROOT):
    """The label of a row's figures (design review R20)."""
    bench = spec["figure"].split(".", 1)[0]
    if bench == MODEL_BENCH:
        # the model bench is a command bench whose cell lists the four blocks (architecture,
        # Model); until it is in the configuration it is taken to reach every block
        if bench in cfg.benches:
            blocks, _ = reached_blocks(cfg, bench, root)
        else:
            blocks = list(cfg.cells)
        return "model against " + netlist_label(cfg, blocks)
    if bench not in cfg.benches:
        return "no bench"
    blocks, _ = reached_blocks(cfg, bench, root)
    return netlist_label(cfg, blocks)


# ---------------------------------------------------------------- sign-off run

def read_values(path, cfg):
    """values.csv of a sign-off run: row -> [(where, value)], checked against cfg's rows."""
    if not os.path.isfile(path):
        raise DatasheetError("%s is missing: run `signoff run %s` first" % (path, cfg.path))
    with open(path, newline="") as f:
        try:
            lines = list(csv.reader(f))
        except csv.Error as e:
            raise DatasheetError("%s: not CSV: %s" % (path, e))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError("%s: first line is %r, not %s" % (path, lines[0] if lines else "",
                                                             ",".join(VALUES_HEADER)))
    corners = {c["name"] for c in cfg.corners}
    out, seen = {}, set()
    for n, r in enumerate(lines[1:], 2):
        where_line = "%s line %d" % (path, n)
        if len(r) != len(VALUES_HEADER):
            raise DatasheetError("%s: %d fields, not %d: %r" % (where_line, len(r),
                                                              len(VALUES_HEADER), r))
        row, where, value, unit, netlist = r
        spec = cfg.spec(row)
        if spec is None:
            raise DatasheetError("%s: row %r is no row of %s" % (where_line, row, cfg.path))
        try:
            v = float(value)
        except ValueError:
            raise DatasheetError("%s: value %r is not a number" % (where_line, value))
        if not math.isfinite(v):
            raise DatasheetError("%s: value %r is not finite" % (where_line, value))
        if unit != spec.get("unit", ""):
            raise DatasheetError("%s: unit %r, but row %s is in %r" % (where_line, unit, row,
                                                                      spec.get("unit", "")))
        corner = where.split()[0].rstrip(",") if where.split() else ""
        if corner not in corners:
            raise DatasheetError("%s: %r does not start with a corner of %s"
                                 % (where_line, where, cfg.path))
        if not netlist:
            raise DatasheetError("%s: no netlist named" % where_line)
        if (row, where) in seen:
            raise DatasheetError("%s: row %s at %r a second time" % (where_line, row, where))
        seen.add((row, where))
        out.setdefault(row, []).append((where, v))
    return out


def _sha256(path):
    with open(path, "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()


def run_info(folder, cfg, root=ROOT):
    """What names a sign-off run: its folder, report.json's version and verdict, the time the
    report was written, a commit if it records one; its inputs must be this tree's sources."""
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError("%s is missing: run `signoff run %s` first" % (path, cfg.path))
    try:
        with open(path) as f:
            rep = json.load(f)
    except (OSError, ValueError) as e:
        raise DatasheetError("%s is not readable JSON: %s" % (path, e))
    if not isinstance(rep, dict) or rep.get("name") != cfg.name:
        raise DatasheetError("%s is not a report of configuration %s" % (path, cfg.name))
    inputs = rep.get("inputs")
    if not isinstance(inputs, dict):
        raise DatasheetError("%s lists no inputs" % path)
    differ, checked = [], 0
    for rel, digest in sorted(inputs.items()):
        if rel.startswith("build/"):
            continue                    # rebuilt from source: a GDS carries its build time
        p = os.path.join(root, rel)
        checked += 1
        if not os.path.isfile(p) or _sha256(p) != digest:
            differ.append(rel)
    if differ:
        raise DatasheetError("%s: the run is of other sources than this tree (%s differ); run "
                             "`signoff run %s` again" % (path, ", ".join(differ), cfg.path))
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    checks = {}
    for k, c in (rep.get("checks") or {}).items():
        if isinstance(c, dict):
            checks[k] = (c.get("status", "?"), [i.get("text", "") for i in c.get("items", [])
                                                if isinstance(i, dict)])
    return {"folder": os.path.relpath(folder, root), "version": rep.get("version", "?"),
            "verdict": rep.get("verdict", "?"), "time": when.strftime("%Y-%m-%d %H:%M UTC"),
            "commit": rep.get("commit"), "checked": checked, "checks": checks}


def read_pending(path):
    """signoff/pending: [(key, reason)] in file order."""
    if not os.path.isfile(path):
        raise DatasheetError("%s is missing" % path)
    out = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            parts = s.split(None, 1)
            if len(parts) != 2:
                raise DatasheetError("%s line %d: a key without a reason: %r" % (path, n, s))
            out.append((parts[0], parts[1].strip()))
    return out


def pending_reason(pending, cfg, row):
    for key, reason in pending:
        if fnmatch.fnmatchcase("%s:spec:%s" % (cfg.name, row), key):
            return reason
    return None


# ---------------------------------------------------------------- figures of a row

def margin(spec, value):
    """Distance of value from the row's limit, positive inside: max - v, v - min (the lesser)."""
    m = []
    if "max" in spec:
        m.append(spec["max"] - value)
    if "min" in spec:
        m.append(value - spec["min"])
    return min(m)


def worst(spec, points):
    """(value, [wheres], margin) of the least margin over points [(where, value)], whatever
    their order; every where holding that value is listed."""
    if not points:
        raise DatasheetError("row %s: no figure to take the worst of" % spec["name"])
    least = min(margin(spec, v) for _, v in points)
    at = [(w, v) for w, v in points if margin(spec, v) == least]
    return at[0][1], [w for w, _ in at], least


def fmt(x):
    """A figure to four significant digits, without an exponent from 1e-3 to 1e9."""
    if x == 0:
        return "0"
    if abs(x) >= 1e9 or abs(x) < 1e-3:
        return "%.3e" % x
    if abs(x) >= 1e4:
        return "%.0f" % x
    return "%.4g" % x


def hz_text(x):
    for scale, u in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(x) >= scale:
            return "%g %s" % (round(x / scale, 6), u)
    return "%g Hz" % x


def unit_text(unit):
    return (" " + unit) if unit else ""


def limit_text(spec):
    u = unit_text(spec.get("unit", ""))
    parts = []
    if "min" in spec:
        parts.append(">= %s%s" % (fmt(spec["min"]), u))
    if "max" in spec:
        parts.append("<= %s%s" % (fmt(spec["max"]), u))
    return ", ".join(parts)


def margin_text(spec, value):
    m = margin(spec, value)
    unit = spec.get("unit", "")
    mu = " points" if unit == "%" else unit_text(unit)
    s = "%s%s" % (fmt(float("%.3g" % m)), mu)
    if "min" in spec and "max" not in spec and spec["min"] > 0:
        s += " (x %.3g)" % (value / spec["min"])
    return s


def _seconds(x):
    for scale, u in ((1, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if x >= scale:
            return "%g %s" % (round(x / scale, 6), u)
    return "%g s" % x


def where_text(where):
    """values.csv's where in words: 'slow_cold hi_range=1 tramp=1e-05' ->
    'slow_cold, high range, 10 us ramp'."""
    toks = where.replace(",", " ").split()
    words = [toks[0]]
    rest = toks[1:]
    i = 0
    while i < len(rest):
        t = rest[i]
        k, eq, v = t.partition("=")
        if eq:
            try:
                x = float(v)
            except ValueError:
                words.append(t)
            else:
                if k == "temp":
                    words.append("%g C" % x)
                elif k == "vdd":
                    words.append("%g V" % x)
                elif k == "hi_range":
                    words.append("high range" if x else "low range")
                elif k == "tramp":
                    words.append("%s ramp" % _seconds(x))
                else:
                    words.append(t)
        else:
            words.append(" ".join(rest[i:]))
            break
        i += 1
    return ", ".join(words)


def where_list(wheres, total):
    if len(wheres) == total and total > 1:
        return "all %d runs" % total
    s = where_text(wheres[0])
    if len(wheres) > 1:
        s += " and %d more" % (len(wheres) - 1)
    return s


def row_entry(cfg, spec, values, pending, root=ROOT):
    """One row of the datasheet's table as a dict of its cells."""
    name = spec["name"]
    points = values.get(name, [])
    e = {"name": name, "about": spec.get("about", ""), "limit": limit_text(spec),
         "source": row_source(cfg, spec, root), "pending": pending_reason(pending, cfg, name),
         "stretch": bool(spec.get("stretch")), "origin": spec["_origin"], "n": len(points)}
    if not points:
        e.update(worst="-", where="-", margin="-", status="not run", met=None)
    else:
        v, wheres, m = worst(spec, points)
        e.update(worst=fmt(v) + unit_text(spec.get("unit", "")), value=v,
                 where=where_list(wheres, len(points)), margin=margin_text(spec, v),
                 met=m >= 0, status="met" if m >= 0 else "unmet")
    if e["stretch"]:
        e["status"] = "stretch, " + e["status"]
    return e


# ---------------------------------------------------------------- records in doc/runs

def _read(path, what):
    if not os.path.isfile(path):
        raise DatasheetError("%s is missing: %s" % (path, what))
    with open(path) as f:
        return f.read().splitlines()


def _figures(lines, path):
    figs = {}
    for line in lines:
        m = FIGURE.match(line.strip())
        if m:
            if m.group(1) in figs:
                raise DatasheetError("%s: %s twice" % (path, m.group(1)))
            figs[m.group(1)] = float(m.group(2))
    return figs


def _need(figs, keys, path):
    missing = [k for k in keys if k not in figs]
    if missing:
        raise DatasheetError("%s: no line for %s" % (path, ", ".join(missing)))
    bad = [k for k in keys if not math.isfinite(figs[k])]
    if bad:
        raise DatasheetError("%s: %s not finite" % (path, ", ".join(bad)))


def _record_head(lines, path, target):
    """(first line, command, exit, seconds) of a record that make TARGET wrote."""
    if not lines or not lines[0].startswith("# generated by make %s" % target):
        raise DatasheetError("%s: its first line does not say that make %s generated it"
                             % (path, target))
    cmd = [l[len("# command: "):] for l in lines if l.startswith("# command: ")]
    ex = [re.match(r"^# exit (\d+), wall time (\d+) s", l) for l in lines]
    ex = [m for m in ex if m]
    if len(cmd) != 1 or len(ex) != 1:
        raise DatasheetError("%s: no single '# command:' and '# exit N, wall time S s' line"
                             % path)
    if int(ex[0].group(1)) != 0:
        raise DatasheetError("%s: the recorded run exited %s" % (path, ex[0].group(1)))
    if any(l.startswith("FAILED") for l in lines):
        raise DatasheetError("%s: the record says the run failed" % path)
    return lines[0], cmd[0], int(ex[0].group(2))


def read_mismatch(path):
    """make mismatch-200's record: the per-sample table, checked against its summary."""
    lines = _read(path, "make mismatch-200 writes it")
    first, cmd, seconds = _record_head(lines, path, "mismatch-200")
    head = [i for i, l in enumerate(lines) if l.startswith("# sample seed pair_dev_pct")]
    if len(head) != 1:
        raise DatasheetError("%s: no single per-sample table header" % path)
    figs = _figures(lines[:head[0]], path)
    _need(figs, ("samples", "pair_dev_pct_sigma"), path)
    rows = []
    for n, line in enumerate(lines[head[0] + 1:], head[0] + 2):
        if not line.strip():
            continue
        f = line.split()
        try:
            if len(f) != 7:
                raise ValueError
            sample, seed = int(f[0]), int(f[1])
            vals = [float(x) for x in f[2:]]
        except ValueError:
            raise DatasheetError("%s line %d: not 'sample seed pair_dev_pct i1..i4': %r"
                                 % (path, n, line))
        if not all(math.isfinite(x) for x in vals):
            raise DatasheetError("%s line %d: a value is not finite" % (path, n))
        rows.append((sample, seed, vals[0]))
    n = int(figs["samples"])
    if len(rows) != n or sorted(r[0] for r in rows) != list(range(1, n + 1)):
        raise DatasheetError("%s: %d sample lines for samples = %d" % (path, len(rows), n))
    dev = [r[2] for r in rows]
    mean = sum(dev) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in dev) / (n - 1))
    if abs(sigma - figs["pair_dev_pct_sigma"]) > 1e-4 * max(abs(sigma), 1e-9):
        raise DatasheetError("%s: the table's sigma %.6g differs from pair_dev_pct_sigma = %.6g"
                             % (path, sigma, figs["pair_dev_pct_sigma"]))
    commit = re.search(r"sources at commit (\w+)", first)
    return {"path": path, "command": cmd, "seconds": seconds, "n": n, "sigma": sigma,
            "mean": mean, "dev": dev, "commit": commit.group(1) if commit else None,
            "worst": max(dev, key=abs)}


def read_startup(path):
    """make startup-curve's record."""
    lines = _read(path, "make startup-curve writes it")
    first, cmd, seconds = _record_head(lines, path, "startup-curve")
    figs = _figures(lines, path)
    keys = []
    for r in STARTUP_RAMPS:
        keys += ["ramp_%s_last_within_2pct_us" % r, "ramp_%s_last_after_ramp_us" % r,
                 "ramp_%s_worst_dev_t20_pct" % r, "ramp_%s_vdd_at_last_within_v" % r,
                 "ramp_%s_last_output" % r]
        keys += ["ramp_%s_i%d_final_na" % (r, k) for k in range(1, 5)]
    _need(figs, keys, path)
    commit = re.search(r"sources at commit (\w+)", first)
    return {"path": path, "command": cmd, "seconds": seconds, "figs": figs,
            "commit": commit.group(1) if commit else None}


BAND = re.compile(r"^#?\s*band\s*[:=]\s*(.+)$", re.I)


def read_noise(path):
    """The .noise estimate: in_lo_1khz_pa, in_lo_rms_pa, in_hi_1khz_pa, in_hi_rms_pa and its band,
    as the figures band_f1_hz and band_f2_hz (as make noise records them) or a line 'band = ...'."""
    lines = _read(path, "the output current noise estimate from ngspice .noise")
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("# ").strip():
        raise DatasheetError("%s: its first line is no comment saying what made it" % path)
    figs = _figures(lines, path)
    _need(figs, NOISE_KEYS, path)
    if "band_f1_hz" in figs and "band_f2_hz" in figs:
        band = "%s to %s" % (hz_text(figs["band_f1_hz"]), hz_text(figs["band_f2_hz"]))
    else:
        bands = [m.group(1).strip() for m in map(BAND.match, lines) if m]
        if len(bands) != 1:
            raise DatasheetError("%s states no band for its rms figures (band_f1_hz and "
                                 "band_f2_hz, or one line 'band = ...')" % path)
        band = bands[0]
    return {"path": path, "first": lines[0].lstrip("# ").strip(), "figs": figs, "band": band}


# ---------------------------------------------------------------- the model

def load_model(cfg, param_dir):
    """Each corner's parameter record, checked against the corner of the configuration."""
    from model import params as mparams
    from model.equations import ModelError
    recs = {}
    for c in cfg.corners:
        try:
            rec = mparams.load(c["name"], param_dir)
        except ModelError as e:
            raise DatasheetError("model parameters, corner %s: %s" % (c["name"], e))
        path = os.path.join(param_dir, c["name"] + ".json")
        rc = rec.get("corner")
        if not isinstance(rc, dict):
            raise DatasheetError("%s: no corner record" % path)
        for k in ("name", "process", "vdd", "temp"):
            a, b = rc.get(k), c.get(k)
            same = (a == b) if k in ("name", "process") else (
                isinstance(a, (int, float)) and abs(a - b) < 1e-9)
            if not same:
                raise DatasheetError("%s: corner %s is %r, but %s has %r"
                                     % (path, k, a, cfg.path, b))
        sp = rec.get("spread")
        if not isinstance(sp, dict):
            raise DatasheetError("%s: no spread record" % path)
        for k in SPREAD_KEYS:
            if not isinstance(sp.get(k), (int, float)) or not math.isfinite(sp[k]) or sp[k] < 0:
                raise DatasheetError("%s: spread %s is %r, not a sigma in %%"
                                     % (path, k, sp.get(k)))
        if not isinstance(sp.get("source"), str) or not sp["source"].strip():
            raise DatasheetError("%s: the spread names no source" % path)
        if not isinstance(rec.get("generated_by"), str) or not rec["generated_by"].strip():
            raise DatasheetError("%s: no generated_by naming the run it comes from" % path)
        recs[c["name"]] = rec
    return recs


def model_yield(recs):
    """chip_yield(rec, rng) of model.spread at every corner and range."""
    try:
        spread = importlib.import_module("model.spread")
    except ImportError as e:
        raise DatasheetError("model.spread cannot be imported (%s): the model's mismatch spread "
                             "and yield, which the datasheet quotes" % e)
    fn = getattr(spread, "chip_yield", None)
    if not callable(fn):
        raise DatasheetError("model.spread has no chip_yield(rec, rng)")
    from model.equations import ModelError
    out = {}
    for corner, rec in recs.items():
        for rng in ("lo", "hi"):
            try:
                y = fn(rec, rng)
            except ModelError as e:
                raise DatasheetError("chip_yield at %s, %s: %s" % (corner, rng, e))
            if isinstance(y, bool) or not isinstance(y, (int, float)) or not 0 <= y <= 1:
                raise DatasheetError("chip_yield at %s, %s gave %r, not a share in [0, 1]"
                                     % (corner, rng, y))
            out[(corner, rng)] = float(y)
    return out


def model_curves(cfg, recs, plots_dir, param_label):
    """The three model curves as {key: (path, PNG bytes)}."""
    import numpy as np
    from doc import plot_png
    from model.equations import NOMINAL, ModelError, output_current

    def current(p, vdd, temp, vout, rng):
        try:
            return output_current(p, vdd, temp, vout, rng)
        except ModelError as e:
            raise DatasheetError("model at %g V, %g C, %g V out, %s: %s"
                                 % (vdd, temp, vout, rng, e))

    vdd_lo = min(c["vdd"] for c in cfg.corners if c.get("vdd"))
    vdd_hi = max(c["vdd"] for c in cfg.corners if c.get("vdd"))
    t_lo = min(c["temp"] for c in cfg.corners)
    t_hi = max(c["temp"] for c in cfg.corners)
    sweeps = {
        "vout": ("output voltage (V)", lambda c: np.linspace(0, c["vdd"], 91),
                 lambda p, c, x, r: current(p, c["vdd"], c["temp"], x, r),
                 "at each corner's supply and temperature"),
        "temp": ("temperature (C)", lambda c: np.linspace(t_lo, t_hi, 36),
                 lambda p, c, x, r: current(p, c["vdd"], x, 0.5, r),
                 "at each corner's supply, output at 0.5 V"),
        "vdd": ("supply (V)", lambda c: np.linspace(vdd_lo, vdd_hi, 21),
                lambda p, c, x, r: current(p, x, c["temp"], 0.5, r),
                "at each corner's temperature, output at 0.5 V"),
    }
    out = {}
    for key, (xlabel, xs, fn, cond) in sweeps.items():
        fig, axes = plot_png.figure(nrows=1, ncols=2, width=7.2, height=2.7)
        for ax, rng in zip(axes[0], ("lo", "hi")):
            nom = NOMINAL[rng]
            scale, unit = (1e9, "nA") if rng == "lo" else (1e6, "uA")
            ax.axhspan(nom * 0.65 * scale, nom * 1.35 * scale, color="#e8f0e8")
            ax.axhline(nom * scale, color="grey", linewidth=0.6)
            for n, c in enumerate(cfg.corners):
                p = recs[c["name"]]["params"]
                x = xs(c)
                ax.plot(x, [fn(p, c, xi, rng) * scale for xi in x], label=c["name"],
                        color=CORNER_COLOURS[n % len(CORNER_COLOURS)],
                        linestyle=("-", "--")[n // len(CORNER_COLOURS) % 2])
            if key == "vout":
                ax.axvline(COMPLIANCE_V, color="grey", linestyle=":", linewidth=0.8)
            ax.set_xlabel(xlabel)
            ax.set_ylabel("output current (%s)" % unit)
            ax.set_title("%s range (%s nominal, band +-%d %%)"
                         % ("low" if rng == "lo" else "high", fmt(nom * scale) + " " + unit,
                            YIELD_WINDOW_PCT))
            ax.set_ylim(0, nom * 1.6 * scale)
        axes[0][1].legend(loc="lower right", ncol=2)
        fig.suptitle("model, parameters fitted by the model bench at each corner in the sign-off "
                     "run (%s);\n%s" % (param_label, cond), fontsize=7)
        fig.tight_layout()
        path = os.path.join(plots_dir, PLOT_NAMES[key])
        out[key] = (path, plot_png.encode_checked(fig, path))
    return out


def mismatch_plot(mm, label, plots_dir, limit_pct):
    from doc import plot_png
    fig, axes = plot_png.figure(nrows=1, ncols=1, width=5.4, height=2.8)
    ax = axes[0][0]
    ax.hist(mm["dev"], bins=24, color="#6080c0")
    for s in (-1, 1):
        ax.axvline(s * mm["sigma"], color="black", linewidth=0.7)
    ax.set_xlabel("100 (I1 - I2) / ((I1 + I2) / 2), low range (%)")
    ax.set_ylabel("samples")
    ax.set_title("make mismatch-200: %d fixed-seed samples at tt, %s\nsigma %.2f %% (black "
                 "lines); row mismatch_lo: sigma at most %g %%"
                 % (mm["n"], label, mm["sigma"], limit_pct))
    fig.tight_layout()
    path = os.path.join(plots_dir, PLOT_NAMES["mismatch"])
    return path, plot_png.encode_checked(fig, path)


# ---------------------------------------------------------------- the document

def _md_row(cells):
    return "| " + " | ".join(str(c).replace("|", "/").replace("\n", " ") for c in cells) + " |"


def _link(md_path, target):
    return os.path.relpath(target, os.path.dirname(os.path.abspath(md_path))).replace(os.sep, "/")


def pins_of_top(root):
    path = os.path.join(root, TOP_NETLIST)
    for line in _read(path, "the top netlist"):
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == TOP_CELL:
            return tok[2:]
    raise DatasheetError("%s: no .subckt %s" % (path, TOP_CELL))


def _shown(path, root):
    """path relative to root when it lies inside it, else absolute."""
    rel = os.path.relpath(path, root)
    return path if rel.startswith("..") else rel


def check_present(args, cfgs, root=ROOT):
    """Every input file at once: DatasheetError naming all that are missing."""
    need = []
    for cfg in cfgs:
        folder = os.path.join(args.signoff_dir, cfg.name)
        need += [(os.path.join(folder, "spec", "values.csv"), "signoff run %s" % cfg.path),
                 (os.path.join(folder, "report.json"), "signoff run %s" % cfg.path)]
    need += [(os.path.join(args.param_dir, c["name"] + ".json"), "make model-params")
             for c in cfgs[0].corners]
    need += [(os.path.join(args.runs, "mismatch_200.txt"), "make mismatch-200"),
             (os.path.join(args.runs, "startup_curve.txt"), "make startup-curve"),
             (os.path.join(args.runs, "noise.txt"), "the .noise estimate"),
             (os.path.join(root, STARTUP_PNG), "make startup-curve"),
             (os.path.join(root, "signoff", "pending"), "the open items")]
    need += [(os.path.join(root, LAYOUT_PNG % c), "make layout-png")
             for c in cfgs[0].cells if cfgs[0].drawn(c)]
    missing = ["%s (%s)" % (_shown(p, root), how) for p, how in need if not os.path.isfile(p)]
    try:
        importlib.import_module("model.spread")
    except ImportError as e:
        missing.append("model.spread (%s)" % e)
    if missing:
        raise DatasheetError("inputs missing: " + "; ".join(missing))


def read_inputs(args, root=ROOT):
    """Every input, read and checked, as one namespace; DatasheetError on the first that is
    missing, garbled or does not fit the others (all missing files are named at once)."""
    from doc import plot_png
    d = types.SimpleNamespace(args=args, root=root)
    cfgs = [load_config(rel, root) for rel in args.config]
    d.cfg = cfgs[0]
    check_present(args, cfgs, root)
    d.pending = read_pending(os.path.join(root, "signoff", "pending"))
    d.runs = {}
    for cfg in cfgs:
        folder = os.path.join(args.signoff_dir, cfg.name)
        info = run_info(folder, cfg, root)
        values = read_values(os.path.join(folder, "spec", "values.csv"), cfg)
        rows = [row_entry(cfg, s, values, d.pending, root) for s in cfg.specs]
        d.runs[cfg.name] = (cfg, info, values, rows)
    pins = pins_of_top(root)
    if pins != PINS:
        raise DatasheetError("%s: the top's ports are %s, the datasheet's pins %s"
                             % (TOP_NETLIST, " ".join(pins), " ".join(PINS)))
    for row in ("mismatch_lo", "startup_settle"):
        if d.cfg.spec(row) is None:
            raise DatasheetError("%s has no row %s" % (d.cfg.path, row))
    d.recs = load_model(d.cfg, args.param_dir)
    d.yields = model_yield(d.recs)
    # one text for the corners' files, each naming its own corner
    d.gens = sorted({r["generated_by"].replace(c, "CORNER") for c, r in d.recs.items()})
    d.mm = read_mismatch(os.path.join(args.runs, "mismatch_200.txt"))
    d.su = read_startup(os.path.join(args.runs, "startup_curve.txt"))
    d.noise = read_noise(os.path.join(args.runs, "noise.txt"))
    d.mm_label = netlist_label(d.cfg, reached_blocks(d.cfg, "mismatch", root)[0])
    d.su_label = netlist_label(d.cfg, reached_blocks(d.cfg, "startup_curve", root)[0])
    d.startup_png = os.path.join(root, STARTUP_PNG)
    d.layout_pngs = [(c, os.path.join(root, LAYOUT_PNG % c)) for c in d.cfg.cells if d.cfg.drawn(c)]
    d.sizes = {p: plot_png.check(p) for p in [d.startup_png] + [p for _c, p in d.layout_pngs]}
    vdds = [c["vdd"] for c in d.cfg.corners]
    temps = [c["temp"] for c in d.cfg.corners]
    d.supply = "%g to %g V" % (min(vdds), max(vdds))
    d.temps = "%g to %g C" % (min(temps), max(temps))
    d.param_label = _shown(args.param_dir, root)
    return d


def draw(d):
    """The model curves and the mismatch histogram: {path: PNG bytes}, each within the bar."""
    pngs = {path: data for path, data in
            model_curves(d.cfg, d.recs, d.args.plots, d.param_label).values()}
    path, data = mismatch_plot(d.mm, d.mm_label, d.args.plots, d.cfg.spec("mismatch_lo")["max"])
    pngs[path] = data
    return pngs


def section_head(d, w):
    cmd = "python3 doc/make_datasheet.py" + "".join(" " + a for a in d.args.argv)
    w("<!-- generated by make datasheet (%s); do not edit: run it again -->" % cmd)
    w("")
    w("# bodytied-biasgen datasheet")
    w("")
    w("Generated by `make datasheet` (`%s`) from:" % cmd)
    w("")
    for cfg, info, _values, _rows in d.runs.values():
        commit = ("commit %s" % info["commit"]) if info["commit"] else \
            "no commit recorded in the run"
        w("- the sign-off run `signoff run %s` in %s/ (signoff %s, verdict %s; report.json "
          "written %s, %s; its %d source inputs equal this tree's);"
          % (cfg.path, info["folder"], info["version"], info["verdict"], info["time"], commit,
             info["checked"]))
    w("- the model's parameters in %s/ (%s), one file a corner: %s;"
      % (d.param_label, ", ".join(d.recs), "; ".join(d.gens)))
    w("- the records %s, %s and %s, and the pictures %s and %s."
      % (_shown(d.mm["path"], d.root), _shown(d.su["path"], d.root),
         _shown(d.noise["path"], d.root), STARTUP_PNG,
         ", ".join(_shown(p, d.root) for _c, p in d.layout_pngs)))
    w("")
    w("Every figure names its source: **model** (the Python model), **schematic** (transistor "
      "netlists), **schematic with the extracted ...** (the whole generator with the blocks named "
      "extracted from their layouts by Magic and the other blocks as schematics), "
      "**extracted** (every block that the bench reaches is extracted from its layout).")
    w("")


def section_ip(d, w):
    cfg = d.cfg
    drawn = [c for c in cfg.cells if cfg.drawn(c)]
    schem = [c for c in cfg.cells if not cfg.drawn(c)]
    w("## What it is")
    w("")
    w("bodytied-biasgen is a near-threshold bias-current generator IP in SKY130 for "
      "battery-operated chips. It delivers four matched NMOS sink currents of 200 nA "
      "(RANGE = 0) or 2 uA (RANGE = 1) from a 0.7 to 0.9 V supply, from 0 to 70 C, and keeps "
      "them in compliance down to 250 mV at the output pin, untrimmed. Its mirrors use "
      "dynamic-threshold MOS: each gate is tied to its body, and each gate line has its own "
      "isolated p-well in deep n-well, so that the forward body bias lowers the threshold and "
      "the cascode bias and leaves headroom for the output stack at 0.7 V.")
    w("")
    w("Blocks: %s. Drawn and extracted: %s; simulated as schematics, with estimated wire loads "
      "and well junctions: %s."
      % (", ".join(cfg.cells), ", ".join(drawn) or "none", ", ".join(schem) or "none"))
    w("")
    w("The design has no clocked logic: RANGE is decoded by a transistor-level inverter in "
      "range_sel, so there is no RTL, no Icarus reset test and no OpenROAD flow.")
    w("")
    w("## Pins")
    w("")
    w(_md_row(["pin", "direction", "range", "meaning"]))
    w(_md_row(["---"] * 4))
    w(_md_row(["VDD", "supply", d.supply, "supply of every block; the deep n-well and its ring"]))
    w(_md_row(["VSS", "ground", "0 V", "ground and substrate"]))
    w(_md_row(["RANGE", "input", "VSS or VDD (a rail)", "0: 200 nA an output; 1: 2 uA an "
               "output. Static CMOS input; a floating or mid-level RANGE is undefined"]))
    for k in range(1, 5):
        w(_md_row(["OUT%d" % k, "output (sink)", "%g V to VDD" % COMPLIANCE_V,
                   "NMOS current sink, 200 nA or 2 uA; tie to VDD when unused"]))
    w("")
    w("## Operating range")
    w("")
    w("- Supply %s; temperature %s; each output pin from %g V to VDD; RANGE held at a rail."
      % (d.supply, d.temps, COMPLIANCE_V))
    w("- Corners of the sign-off (each row holds at each, unless the row names fewer):")
    w("")
    w(_md_row(["corner", "process", "resistors, capacitors", "supply", "temperature"]))
    w(_md_row(["---"] * 5))
    for c in cfg.corners:
        w(_md_row([c["name"], c.get("process", ""),
                   "%s, %s" % (c.get("res", "typical"), c.get("cap", "typical")),
                   "%g V" % c["vdd"], "%g C" % c["temp"]]))
    w("")


def section_rows(d, w):
    notes = []

    def table(rows, cfg):
        w(_md_row(["row", "what", "limit", "worst", "where", "margin", "status", "source"]))
        w(_md_row(["---"] * 8))
        for e in rows:
            status = e["status"]
            if e["pending"]:
                notes.append((cfg.name, e["name"], e["pending"]))
                status += " (pending [%d])" % len(notes)
            w(_md_row(["**%s**" % e["name"], e["about"], e["limit"], e["worst"], e["where"],
                       e["margin"], status, e["source"]]))
        w("")

    w("## Specification rows")
    w("")
    w("Each row's worst figure over every run of the row in the sign-off run named above, where "
      "it occurs, and its margin against the specification's limit (in points for a limit in %; "
      "x: the figure over a least limit). A row with no figure in the run is shown as not run.")
    w("")
    for cfg, info, _values, rows in d.runs.values():
        w("### %s (`signoff run %s`, %s)" % (cfg.name, cfg.path, info["folder"]))
        w("")
        w("Blocks: %s." % ", ".join("%s (%s)" % (c, "drawn, extracted" if cfg.drawn(c)
                                                  else "schematic") for c in cfg.cells))
        w("")
        groups = [("Binding rows (locked)",
                   [e for e in rows if e["origin"] == "locked" and not e["stretch"]]),
                  ("Stretch rows (locked; they gate nothing)",
                   [e for e in rows if e["origin"] == "locked" and e["stretch"]]),
                  ("The project's own rows", [e for e in rows if e["origin"] == "own"])]
        for title, grp in groups:
            if grp:
                w("%s:" % title)
                w("")
                table(grp, cfg)
        fixtures = []
        for b in sorted({s["figure"].split(".")[0] for s in cfg.specs}):
            if b in cfg.benches:
                extra = reached_blocks(cfg, b, d.root)[1]
                if extra:
                    fixtures.append("bench %s also includes %s as a schematic"
                                    % (b, ", ".join(extra)))
        if fixtures:
            w("In this configuration %s." % "; ".join(fixtures))
            w("")
    if notes:
        w("Pending rows (signoff/pending, as it stands):")
        w("")
        for i, (cname, row, reason) in enumerate(notes, 1):
            w("%d. %s:spec:%s: %s" % (i, cname, row, reason))
        w("")


def section_curves(d, w):
    a, mm, su = d.args, d.mm, d.su
    w("## Curves")
    w("")
    cap = ("model, parameters fitted by the model bench at each corner in the sign-off run "
           "(%s/; %s)" % (d.param_label, "; ".join(d.gens)))
    for key, title in (("vout", "Output current against output voltage"),
                       ("temp", "Output current against temperature"),
                       ("vdd", "Output current against supply")):
        w("**%s**, both ranges, each corner of the sign-off. Source: %s." % (title, cap))
        w("")
        w("![%s](%s)" % (title.lower(), _link(a.out, os.path.join(a.plots, PLOT_NAMES[key]))))
        w("")
    w("**Output-to-output mismatch**, low range: %d fixed-seed samples at tt, %s (make "
      "mismatch-200, %s: `%s`, %d s%s). Sigma %.3g %%, worst pair %.3g %%."
      % (mm["n"], d.mm_label, _shown(mm["path"], d.root), mm["command"], mm["seconds"],
         ", sources at commit %s" % mm["commit"] if mm["commit"] else "", mm["sigma"],
         mm["worst"]))
    w("")
    w("![mismatch histogram](%s)"
      % _link(a.out, os.path.join(a.plots, PLOT_NAMES["mismatch"])))
    w("")
    w("**Start-up** at tt, low range, from a 10 us and a 1 ms supply ramp: transistors, %s "
      "(make startup-curve, %s: `%s`, %d s%s)."
      % (d.su_label, _shown(su["path"], d.root), su["command"], su["seconds"],
         ", sources at commit %s" % su["commit"] if su["commit"] else ""))
    w("")
    w("![start-up](%s)" % _link(a.out, d.startup_png))
    w("")
    drawn_runs = []
    for cfg, info, _values, _rows in d.runs.values():
        cells = [c for c in cfg.cells if cfg.drawn(c)]
        if cfg is d.cfg or not cells:
            continue
        got = []
        for k, what in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
            st, items = info["checks"].get(k, ("not in the run", []))
            got.append("%s %s%s" % (what, st, (": " + "; ".join(items)) if items else ""))
        drawn_runs.append("%s in `signoff run %s` (%s): %s"
                          % (", ".join(cells), cfg.path, info["folder"], ", ".join(got)))
    w("**Layout** of the drawn blocks, each drawn by its script layout/CELL.py, pictures by "
      "layout/plot_layout.py (make layout-png). Checks of the drawn blocks: %s."
      % ("; ".join(drawn_runs) or "none in the runs read"))
    w("")
    for cell, png in d.layout_pngs:
        w("![%s layout](%s)" % (BLOCK_WORDS.get(cell, cell), _link(a.out, png)))
        w("")


def section_usage(d, w):
    cfg, _info, values, rows = d.runs[d.cfg.name]
    settle = cfg.spec("startup_settle")
    by_ramp = {}
    for where, v in values.get("startup_settle", []):
        m = re.search(r"tramp=(%s)" % NUMBER, where)
        if not m:
            raise DatasheetError("startup_settle at %r names no ramp" % where)
        by_ramp.setdefault(float(m.group(1)), []).append((where, v))
    f = d.su["figs"]
    w("## Usage")
    w("")
    w("- Drive RANGE to a rail: a floating or mid-level RANGE is undefined.")
    w("- Tie an unused output to VDD: left open it floats to 0 V and forward-biases its "
      "cascodes' drains into the cascode bias line (design review R12).")
    w("- Start-up. The row startup_settle asks every output within %s of its final value 20 us "
      "after the supply ramp ends (source: %s, the sign-off run):"
      % (limit_text(settle).replace("<= ", "").strip(), row_source(cfg, settle, d.root)))
    w("")
    if not by_ramp:
        w("  - not run in the sign-off run.")
    verdicts = []
    for tramp in sorted(by_ramp):
        p = by_ramp[tramp]
        v, wh, m = worst(settle, p)
        verdict = "met" if m >= 0 else "**unmet**"
        verdicts.append("%s at the %s ramp" % (verdict, _seconds(tramp)))
        w("  - %s ramp: %s to %s %% over %d runs, worst %s %% at %s: %s."
          % (_seconds(tramp), fmt(min(x for _, x in p)), fmt(v), len(p), fmt(v),
             where_list(wh, len(p)), verdict))
    w("")
    e = [r for r in rows if r["name"] == "startup_settle"][0]
    w("  Row startup_settle: %s%s" % (", ".join(verdicts) or e["status"],
                                      (". Pending: " + e["pending"]) if e["pending"] else "."))
    w("")
    after = f["ramp_1ms_last_after_ramp_us"]
    w("  In the recorded run at tt (make startup-curve, low range, %s), the last output enters "
      "and stays within 2 %% of its final value %s us after the start of a 10 us ramp (%s us "
      "after its end; %s %% from final 20 us after the end), and %s us after the start of a "
      "1 ms ramp (%s us %s its end, at VDD %s V; %s %% 20 us after the end). Final currents "
      "%s nA (10 us) and %s nA (1 ms)."
      % (d.su_label, fmt(f["ramp_10us_last_within_2pct_us"]),
         fmt(f["ramp_10us_last_after_ramp_us"]), fmt(f["ramp_10us_worst_dev_t20_pct"]),
         fmt(f["ramp_1ms_last_within_2pct_us"]), fmt(abs(after)),
         "before" if after < 0 else "after", fmt(f["ramp_1ms_vdd_at_last_within_v"]),
         fmt(f["ramp_1ms_worst_dev_t20_pct"]),
         " / ".join(fmt(f["ramp_10us_i%d_final_na" % k]) for k in range(1, 5)),
         " / ".join(fmt(f["ramp_1ms_i%d_final_na" % k]) for k in range(1, 5))))
    for e in rows:
        if e["name"] == "startup_dead":
            w("")
            w("  No zero-current state survives (row startup_dead): worst %s at %s, %s (%s)."
              % (e["worst"], e["where"], e["status"], e["source"]))
    w("")


def section_noise_yield(d, w):
    nf = d.noise["figs"]
    w("## Noise")
    w("")
    w("Output current noise, estimate from ngspice .noise (ngspice has no noise in transient); "
      "from %s (%s). The rms figures are over %s."
      % (_shown(d.noise["path"], d.root), d.noise["first"], d.noise["band"]))
    w("")
    w(_md_row(["range", "at 1 kHz (pA/sqrt(Hz))", "rms over the band (pA)"]))
    w(_md_row(["---"] * 3))
    w(_md_row(["low (200 nA)", fmt(nf["in_lo_1khz_pa"]), fmt(nf["in_lo_rms_pa"])]))
    w(_md_row(["high (2 uA)", fmt(nf["in_hi_1khz_pa"]), fmt(nf["in_hi_rms_pa"])]))
    w("")
    w("## Yield (model)")
    w("")
    w("Source: model. The share of chips whose four outputs stay within %d %% of nominal over "
      "%s and %s, at each corner's process (model.spread.chip_yield), with the mismatch spread "
      "that it uses (sigma of one output's absolute error and of output to output, in %%). "
      "Parameters: %s/." % (YIELD_WINDOW_PCT, d.supply, d.temps, d.param_label))
    w("")
    w(_md_row(["corner", "yield, low", "yield, high", "sigma abs / o-o, low (%)",
               "sigma abs / o-o, high (%)", "spread from"]))
    w(_md_row(["---"] * 6))
    for c in d.cfg.corners:
        sp = d.recs[c["name"]]["spread"]
        w(_md_row([c["name"], "%.6g %%" % (100 * d.yields[(c["name"], "lo")]),
                   "%.6g %%" % (100 * d.yields[(c["name"], "hi")]),
                   "%s / %s" % (fmt(sp["sigma_abs_lo_pct"]), fmt(sp["sigma_oo_lo_pct"])),
                   "%s / %s" % (fmt(sp["sigma_abs_hi_pct"]), fmt(sp["sigma_oo_hi_pct"])),
                   sp["source"]]))
    w("")


def section_model(d, w):
    w("## The model")
    w("")
    w("model/ predicts each output's current against supply, temperature, output voltage, "
      "corner and range from its equations (model/equations.py; Design notes, Model), with "
      "parameters that the model bench fits at each corner from block runs of the core, its "
      "line step and the array's compliance knee, and checks against the whole generator at "
      "points the fit did not use (rows model_lo and model_hi above). One output's current:")
    w("")
    w("    python3 -m model current --corner tt --vdd 0.8 --temp 27 --vout 0.5 --range lo")
    w("")
    w("It reads model/params/CORNER.json (make model-params, from the sign-off run named above); "
      "the corners are %s. It covers 0.6 to 1.0 V, -10 to 80 C and outputs from 0 V to VDD, "
      "and carries no mismatch in a single current: the spread is the yield table's."
      % ", ".join(d.recs))
    w("")


def section_open(d, w):
    w("## Open items")
    w("")
    w("signoff/pending as it stands:")
    w("")
    w(_md_row(["item", "reason"]))
    w(_md_row(["---"] * 2))
    for key, reason in d.pending:
        w(_md_row(["`%s`" % key, reason]))
    w("")
    w("PNG sizes: %s." % ", ".join("%s %d bytes" % (os.path.basename(p), s)
                                   for p, s in sorted(d.sizes.items())))


SECTIONS = (section_head, section_ip, section_rows, section_curves, section_usage,
            section_noise_yield, section_model, section_open)


def build(args, root=ROOT):
    """Read every input and return (markdown text, {png path: bytes})."""
    d = read_inputs(args, root)
    pngs = draw(d)
    d.sizes.update({p: len(b) for p, b in pngs.items()})
    md = []
    for section in SECTIONS:
        section(d, md.append)
    return "\n".join(md) + "\n", pngs


def parse_args(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--param-dir", default=os.path.join(ROOT, "model", "params"),
                    help="the model's parameter folder, one CORNER.json a corner")
    ap.add_argument("--signoff-dir", default=os.path.join(ROOT, "build", "signoff"),
                    help="where signoff run leaves each configuration's run folder")
    ap.add_argument("--runs", default=os.path.join(ROOT, "doc", "runs"),
                    help="the recorded runs (mismatch_200.txt, startup_curve.txt, noise.txt)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    ap.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"),
                    help="where the model curves and the mismatch histogram are written")
    ap.add_argument("--config", action="append",
                    help="a sign-off configuration, the whole generator's first (default: %s)"
                    % ", ".join(CONFIGS))
    a = ap.parse_args(argv)
    a.config = a.config or list(CONFIGS)
    a.argv = list(argv)
    for k in ("param_dir", "signoff_dir", "runs", "out", "plots"):
        setattr(a, k, os.path.abspath(getattr(a, k)))
    return a


def main(argv=None, root=ROOT):
    from doc import plot_png
    argv = sys.argv[1:] if argv is None else argv
    args = parse_args(argv)
    try:
        text, pngs = build(args, root)
    except (DatasheetError, plot_png.PlotError) as e:
        print("make_datasheet: %s; no datasheet written" % e, file=sys.stderr)
        return 1
    for path, data in pngs.items():
        plot_png.write(path, data)
        print("wrote %s (%d bytes)" % (os.path.relpath(path, root), len(data)))
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    with open(args.out + ".new", "w") as f:
        f.write(text)
    os.replace(args.out + ".new", args.out)
    print("wrote %s" % os.path.relpath(args.out, root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
