#!/usr/bin/env python3
"""Records of two make targets that CI does not run, from what `signoff sim` printed and from
each run's own log.

    summarise_runs.py crossings --config benches/crossings.toml --limits signoff/biasgen.limits.toml
                                --runs build/crossings --corners "C1 C2 ..." --hot "C1 ..."
    summarise_runs.py mismatch  --runs build/mismatch_200 --out build/mismatch_200.out
                                --samples 200 --corner tt
    summarise_runs.py spread    --runs build/mismatch_ranges --out build/mismatch_ranges.out
                                --samples 100 --corner tt --point temp=27.0_vdd=0.8

crossings: build/crossings/CORNER.RUN.out holds the output of one `signoff sim` (RUN is function,
startup_lo, startup_hi, compliance, stability, dropout_lo, dropout_hi or open_output) with the
command, its exit and its wall time appended by make; CORNER.RUN/spec/BENCH/POINT/ holds each run's
logs (run.log of the deck, post.log of a post script, command.log of a command bench). Every
"name = number" line of those logs is written out, a block a corner, bench and point, with the
bench's own messages and signoff's row lines; then a table sets each figure beside the locked
limit of the row it stands for (or beside the project's own bar where no locked row holds it).
A run that signoff reports as failed, a missing output, an unexpected exit or a run with no
figure at all is a failure to run: it is recorded, and the exit status is 1. A run whose row
figure is missing (a phase that did not settle) is recorded as "no figure" and counted as missed.
Where signoff's own verdict on a row disagrees with the table, the record says so and the exit
status is 1.

mismatch: pair_dev_pct of each of the N samples (sample k runs with seed k), its sigma over the
samples (the specification's reading of mismatch_lo: How the rows are measured), mean, the worst
|pair_dev_pct| and its sample. A sample without the figure, or a count other than N, exits 1.

spread: the eight output currents (four a range) of each of the N samples of the accuracy bench at
one point, and the model's sigma_abs and sigma_oo per range from them (model/spread.py). A sample
without all eight currents, or a count other than N, exits 1.
"""

import argparse
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*) = ({NUMBER}|nan|-?inf)\s*$", re.I)
VALUES = re.compile(r"\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?")
NO_LINE = "no line 'name = number' was printed"
EXIT = re.compile(r"^make: exit (\d+) seconds (\d+)$")

# run -> (bench, points that one signoff sim of it makes)
RUNS = {
    "function": ("function", 1),
    "startup_lo": ("startup", 1),
    "startup_hi": ("startup", 1),
    "compliance": ("compliance", 1),
    "stability": ("stability", 2),
    "open_output": ("open_output", 1),
    "dropout_lo": ("dropout", 1),
    "dropout_hi": ("dropout", 1),
}

# the table: (run, point holding this, figure, label, locked row, or (bar, unit, source) where no
# row holds the figure)
# architecture, Other budgets, "range change": within 50 us of a RANGE edge (printed, unlocked)
RANGE_BUDGET = ("max", 50, "us", "range budget")
# the project's own rows of signoff/biasgen.toml (not locked): a dropout's return is a supply ramp
DROPOUT_SETTLE = ("max", 2, "%", "row dropout_settle (the project's)")
DROPOUT_DEAD = ("max", 0, "", "row dropout_dead (the project's)")
TABLE = [
    ("function", "", "err_pct", "function err_pct", "function_all"),
    ("function", "", "range_up_settle_us", "function range_up_settle_us", RANGE_BUDGET),
    ("function", "", "range_dn_settle_us", "function range_dn_settle_us", RANGE_BUDGET),
    ("startup_lo", "", "settle_pct", "startup settle_pct, low, 10 us", "startup_settle"),
    ("startup_lo", "", "dead_outputs", "startup dead_outputs, low, 10 us", "startup_dead"),
    ("startup_hi", "", "settle_pct", "startup settle_pct, high, 10 us", "startup_settle"),
    ("startup_hi", "", "dead_outputs", "startup dead_outputs, high, 10 us", "startup_dead"),
    ("dropout_lo", "", "settle_pct", "dropout settle_pct, low, 10 us returns", DROPOUT_SETTLE),
    ("dropout_lo", "", "dead_outputs", "dropout dead_outputs, low, 10 us returns", DROPOUT_DEAD),
    ("dropout_hi", "", "settle_pct", "dropout settle_pct, high, 10 us returns", DROPOUT_SETTLE),
    ("dropout_hi", "", "dead_outputs", "dropout dead_outputs, high, 10 us returns", DROPOUT_DEAD),
    ("compliance", "", "err_lo_pct", "compliance err_lo_pct", "compliance_lo"),
    ("compliance", "", "err_hi_pct", "compliance err_hi_pct", "compliance_hi"),
    ("stability", "hi_range=0", "pm_deg", "stability pm_deg, low range", "stability"),
    ("stability", "hi_range=1", "pm_deg", "stability pm_deg, high range", "stability"),
    # an output's change against another output's condition: no row of its own, held to the bar
    # of the compliance rows (an output's change against its own pin's condition)
    ("open_output", "", "shift_lo_pct", "open_output shift_lo_pct (OUT4 at 0 V)", "compliance_lo"),
    ("open_output", "", "shift_hi_pct", "open_output shift_hi_pct (OUT4 at 0 V)", "compliance_hi"),
]


class Failed(Exception):
    pass



def at_a_time(command):
    """How many runs the recorded command ran at once, from its -j option (one without it)."""
    m = re.search(r"(?:^|\s)-j\s*(\d+)", command)
    n = int(m.group(1)) if m else 1
    return "%d run%s at a time" % (n, "" if n == 1 else "s")

def git_head():
    """The commit of the sources, with "-dirty" where a file other than a record in doc/runs/
    differs from it (a record being rewritten is not a change of the sources)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!doc/runs"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (git failed)"
    return head + ("-dirty" if dirty else "")


def folder_of(point):
    """signoff's run folder name of a point, as it names it."""
    return re.sub(r"[^\w.+-]", "_", point)


def read_logs(folder, bench):
    """(figures as a list of (name, value), the bench's own messages) from a run folder."""
    figures, messages, seen = [], [], False
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if not path.is_file():
            continue
        seen = True
        for line in path.read_text(errors="replace").splitlines():
            m = FIGURE.match(line.strip())
            if m:
                figures.append((m[1].lower(), float(m[2])))
            elif line.startswith((bench + ":", "note:", "Error", "error")):
                messages.append(line.strip())
    if not seen:
        messages.append("no log in %s" % folder)
    return figures, messages


def read_out(path):
    """What make and signoff sim wrote for one run: (lines, exit, seconds)."""
    if not path.is_file():
        return None, None, None
    lines = path.read_text(errors="replace").splitlines()
    code = seconds = None
    for line in lines:
        m = EXIT.match(line)
        if m:
            code, seconds = int(m[1]), int(m[2])
    return lines, code, seconds


def sim_output(path):
    """(lines, exit, seconds, command) of one signoff sim as make recorded it; Failed if absent."""
    lines, code, seconds = read_out(Path(path))
    if lines is None:
        raise Failed("no output of signoff sim in %s" % path)
    command = next((l[len("make: command "):] for l in lines if l.startswith("make: command ")),
                   "?")
    return lines, code, seconds, command


def seed_of(run):
    """The mismatch seed of a sample's run folder, from its deck; None if it has none."""
    if not (run / "run.sp").is_file():
        return None
    m = re.search(r"(?m)^\.option seed=(\d+)", (run / "run.sp").read_text())
    return int(m[1]) if m else None


def finish(head, body, problems, got, wanted, what):
    """Print a sample record, with its problems (a count short of the samples asked for too)
    under FAILED; the exit status."""
    if got != wanted:
        problems.append("%d of %d samples %s" % (got, wanted, what))
    if problems:
        body += ["", "FAILED:"] + ["  " + p for p in problems]
    print("\n".join(head + body))
    return 1 if problems else 0


def limits_of(path):
    data = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in data.get("spec", [])}
    corners = {c["name"]: c for c in data.get("corner", [])}
    return rows, corners


def netlists_of(path):
    """Words for the netlists that a configuration simulates: a cell with a layout key is
    simulated as Magic's extraction of its layout, the others as their schematics. Follows the
    configuration's includes."""
    cells, todo, seen = {}, [Path(path)], set()
    while todo:
        p = todo.pop()
        if p in seen:
            continue
        seen.add(p)
        data = tomllib.loads(p.read_text())
        inc = data.get("include", [])
        todo += [Path(i) for i in ([inc] if isinstance(inc, str) else inc)]
        for c in data.get("cell", []):
            cells.setdefault(c["name"], c.get("layout", ""))
    if not cells:
        raise Failed("%s lists no cell" % path)
    drawn = sorted(n for n, lay in cells.items() if lay)
    plain = sorted(n for n, lay in cells.items() if not lay)
    words = []
    if drawn:
        words.append("%s extracted from %s" % (", ".join(drawn),
                                                "its layout" if len(drawn) == 1 else "their layouts"))
    if plain:
        words.append("%s schematic" % ", ".join(plain))
    return "; ".join(words)


def bar_of(rows, holder):
    """(kind, bar, unit, text) of a row name or of a budget tuple."""
    if isinstance(holder, tuple):
        kind, bar, unit, source = holder
        return kind, bar, unit, source
    row = rows.get(holder)
    if row is None:
        raise Failed("the locked limits have no row %s" % holder)
    if ("max" in row) == ("min" in row):
        raise Failed("row %s has no single bound" % holder)
    kind = "max" if "max" in row else "min"
    return kind, row[kind], row.get("unit", ""), "row " + holder


def within(kind, bar, value):
    if not math.isfinite(value):
        return False
    return value <= bar if kind == "max" else value >= bar


def corner_words(c):
    rc = "res/cap %s" % c["res"] if "res" in c else "res/cap nominal"
    return "%s, %s, %g V, %g C" % (c["process"], rc, c["vdd"], c["temp"])


# ---------------------------------------------------------------- crossings
def crossings(args):
    rows, locked = limits_of(args.limits)
    _, added = limits_of(args.config)
    corners = {**locked, **added}
    xcorners, hot = args.corners.split(), args.hot.split()
    plan = [(c, r) for c in xcorners for r in RUNS if r != "open_output"]
    plan += [(c, "open_output") for c in hot]
    runs_dir = Path(args.runs)
    out = []
    table = []          # (corner, label, value or None, kind, bar, unit, source, verdict)
    failed, disagree = [], []
    n_points = n_ran = n_nofig = 0
    seconds_total = 0

    for corner, run in plan:
        if corner not in corners:
            raise Failed("corner %s is in neither configuration" % corner)
    for corner, run in plan:
        bench, n_expected = RUNS[run]
        lines, code, seconds = read_out(runs_dir / ("%s.%s.out" % (corner, run)))
        head = "## %s %s" % (corner, run)
        if lines is None:
            out += [head + ": FAILED TO RUN (no output of signoff sim)", ""]
            failed.append("%s %s: no output of signoff sim" % (corner, run))
            n_points += n_expected
            points = {}
        else:
            seconds_total += seconds or 0
            command = next((l[len("make: command "):] for l in lines
                            if l.startswith("make: command ")), "?")
            labels = [(l.split(": ", 1)) for l in lines
                      if l.startswith(bench + " " + corner) and ": " in l]
            row_lines = [l for l in lines if l.startswith("row ")]
            other = [l for l in lines if l.startswith(("SIGNOFF ERROR", "Traceback"))]
            points = {}
            for label, body in labels:
                point = label[len(bench) + 1:]
                points[point] = body
            note = "exit %s, %s s" % (code, seconds)
            problem = ""
            if code is None:
                problem = "make recorded no exit"
            elif code not in (0, 1):
                problem = "signoff sim exited %d" % code
            elif len(points) != n_expected:
                problem = "%d runs printed, %d expected" % (len(points), n_expected)
            if problem:
                out.append(head + ": FAILED TO RUN (%s; %s)" % (problem, note))
                out.append("command: " + command)
                out += ["signoff: " + l for l in other + [l for l in lines
                                                          if not l.startswith("make: ")][-5:]]
                out.append("")
                failed.append("%s %s: %s" % (corner, run, problem))
                n_points += max(n_expected - len(points), 0)
            else:
                out.append(head + ": %s" % note)
                out.append("command: " + command)
                out.append("")
        judged = {}     # figure -> list of values over this invocation's points
        for point, body in points.items():
            n_points += 1
            folder = runs_dir / ("%s.%s" % (corner, run)) / "spec" / bench / folder_of(point)
            figures, messages = read_logs(folder, bench)
            if VALUES.fullmatch(body):
                state = "ran"
            elif body.startswith(NO_LINE):
                state = "printed no figure"
            else:
                state = "FAILED TO RUN: " + body
            if state == "ran" and not figures:
                state = "FAILED TO RUN: signoff read figures, but none is in %s" % folder
            if state == "printed no figure":
                state = "FAILED TO RUN: printed no figure"
            if state.startswith("FAILED"):
                failed.append("%s %s (%s): %s" % (corner, run, point, state))
            else:
                n_ran += 1
            out.append("### %s %s: %s" % (bench, point, state))
            if state.startswith("FAILED") and figures:
                out.append("(the log's figures, void: signoff voids a failed run)")
            out += ["%s = %.6g" % (name, value) for name, value in figures]
            out += [m for m in messages]
            out.append("")
            if not state.startswith("FAILED"):
                for name, value in figures:
                    judged.setdefault((point, name), []).append(value)
        if lines is not None and points:
            out += ["signoff: " + l for l in row_lines]
            out.append("")
        # the table's entries of this run
        for trun, holder_point, name, label, holder in TABLE:
            if trun != run:
                continue
            kind, bar, unit, source = bar_of(rows, holder)
            values = [v for (point, fig), vs in judged.items() if fig == name
                      and holder_point in point for v in vs]
            if not values:
                verdict = "no figure"
                n_nofig += 1
                table.append((corner, label, None, kind, bar, unit, source, verdict))
                continue
            worst = max(values) if kind == "max" else min(values)
            verdict = "met" if within(kind, bar, worst) else "MISSED"
            table.append((corner, label, worst, kind, bar, unit, source, verdict))
        # signoff's verdict on each row against this table's
        if lines is not None:
            for l in row_lines:
                m = re.match(r"row (\w+), (met|missed|not measured)", l)
                if not m or m[1] not in rows:
                    continue
                quantity = rows[m[1]]["figure"].split(".", 1)[1]
                kind, bar, _, _ = bar_of(rows, m[1])
                vals = [v for (point, fig), vs in judged.items() if fig == quantity for v in vs]
                mine = ("not measured" if not vals else
                        "met" if all(within(kind, bar, v) for v in vals) else "missed")
                if mine != m[2]:
                    disagree.append("%s %s: signoff says row %s %s, the table %s"
                                    % (corner, run, m[1], m[2], mine))

    wall = ""
    try:
        t0 = int((runs_dir / "start").read_text())
        t1 = int((runs_dir / "end").read_text())
        wall = "; wall time %d s" % (t1 - t0)
    except (OSError, ValueError):
        wall = "; wall time not recorded"

    head = [
        "# generated by make crossings (benches/summarise_runs.py): signoff sim %s (%s), sources "
        "at commit %s" % (args.config, netlists_of(args.config), git_head()),
        "# Each block's shortest bench once at each crossing (design review R10, R15): function at "
        "the crossing's supply; startup after the 10 us ramp, low and high range; compliance; "
        "stability, low and high range; open_output (OUT4's source at 0 V, design review R12) at "
        "the 70 C corners. One signoff sim a corner and run, one core each, six at a time; "
        "mismatch rows left out (--samples 0).",
        "# Corners:",
    ]
    for c in dict.fromkeys([c for c, _ in plan]):
        head.append("#   %-14s %s%s" % (c, corner_words(corners[c]),
                                        " (locked corner)" if c in locked else ""))
    head.append("# %d signoff sim commands, %d runs, %d s of run time%s" % (
        len(plan), n_points, seconds_total, wall))
    head.append("")

    summ = ["# Summary: each crossing's figures against the locked limit of the row that each "
            "stands for",
            "# (range settling has no locked row: against the range budget, architecture, Other "
            "budgets, \"range change\", unlocked; the open-output shift has no row of its own: "
            "against the compliance rows' bar)", ""]
    summ.append("%-14s %-42s %12s  %-14s %-22s %s" % ("corner", "figure", "value", "bar", "source",
                                                       "verdict"))
    for corner, label, value, kind, bar, unit, source, verdict in table:
        text = "%.4g" % value if value is not None else "-"
        bartext = ("<= " if kind == "max" else ">= ") + ("%g %s" % (bar, unit)).strip()
        summ.append("%-14s %-42s %12s  %-14s %-22s %s" % (corner, label, text, bartext,
                                                          source, verdict))
    met = sum(1 for t in table if t[7] == "met")
    missed = [t for t in table if t[7] != "met"]
    summ += ["",
             "runs: %d; ran %d; failed to run %d" % (n_points, n_ran, len(failed)),
             "figures judged: %d; met %d; missed %d; no figure %d" % (
                 len(table), met, sum(1 for t in table if t[7] == "MISSED"), n_nofig)]
    if missed:
        summ.append("missed or without figure:")
        summ += ["  %s %s: %s" % (t[0], t[1], "%.4g" % t[2] if t[2] is not None else "no figure")
                 for t in missed]
    if failed:
        summ.append("failed to run:")
        summ += ["  " + f for f in failed]
    if disagree:
        summ.append("signoff's row verdicts that differ from this table:")
        summ += ["  " + d for d in disagree]
    print("\n".join(head + out + summ))
    return 1 if failed or disagree else 0


# ---------------------------------------------------------------- mismatch
def mismatch(args):
    lines, code, seconds, command = sim_output(args.out)
    folder = Path(args.runs) / "spec" / "mismatch"
    samples, problems = [], []
    for k in range(1, args.samples + 1):
        run = folder / ("%s_sample_%d" % (args.corner, k))
        seed = seed_of(run)
        figures, messages = read_logs(run, "mismatch")
        dev = [v for n, v in figures if n == "pair_dev_pct"]
        cur = {n: v for n, v in figures if re.fullmatch(r"i\d_lo_na", n)}
        if len(dev) != 1 or not math.isfinite(dev[0]):
            problems.append("sample %d: %s" % (k, "; ".join(messages) or
                                               "no pair_dev_pct = number in its log"))
            continue
        samples.append((k, seed, dev[0], cur, messages))
    extra = sorted(p.name for p in folder.glob("*")
                   if p.name not in {"%s_sample_%d" % (args.corner, k)
                                     for k in range(1, args.samples + 1)}) if folder.is_dir() else []
    if extra:
        problems.append("runs beyond the %d samples: %s" % (args.samples, ", ".join(extra)))
    if code is None or code not in (0, 1):
        problems.append("signoff sim exited %s" % code)
    row_lines = [l for l in lines if l.startswith("row ")]
    label_lines = [l for l in lines if l.startswith("mismatch ")]

    head = ["# generated by make mismatch-200 (benches/summarise_runs.py): signoff sim, bench "
            "mismatch, %d fixed-seed mismatch samples at %s (%s), sources at commit %s"
            % (args.samples, args.corner, netlists_of(args.config), git_head()),
            "# command: " + command,
            "# exit %s, wall time %s s, %s" % (code, seconds, at_a_time(command)), ""]
    body = []
    devs = [d for _, _, d, _, _ in samples]
    if len(devs) >= 2:
        sigma = statistics.stdev(devs)
        mean = statistics.fmean(devs)
        k, seed, worst, _, _ = max(samples, key=lambda s: abs(s[2]))
        body += [
            "samples = %d" % len(devs),
            "pair_dev_pct_sigma = %.6g" % sigma,
            "pair_dev_pct_mean = %.6g" % mean,
            "pair_dev_pct_worst = %.6g" % worst,
            "worst_sample = %d" % k,
            "worst_seed = %s" % seed,
            "pair_dev_pct_min = %.6g" % min(devs),
            "pair_dev_pct_max = %.6g" % max(devs),
            "guard_samples = %d" % sum(1 for d in devs if d == 100),
            "",
            "sigma: the sample standard deviation (n - 1) of pair_dev_pct = 100 (I1 - I2) / "
            "((I1 + I2) / 2) over the samples, the reading of row mismatch_lo "
            "(at most 2 %%): %s" % ("met" if sigma <= 2 else "MISSED"),
        ]
        sig_line = next((l for l in row_lines if l.startswith("row mismatch_lo")), None)
        if sig_line:
            m = re.search(r": (%s) %%" % NUMBER, sig_line)
            if m and abs(float(m[1]) - sigma) > 1e-6 * max(1.0, abs(sigma)):
                problems.append("signoff's sigma %s differs from the samples' %.7g"
                                % (m[1], sigma))
        else:
            problems.append("signoff printed no line for row mismatch_lo")
    else:
        problems.append("fewer than 2 samples gave a figure")
    body += ["", "signoff printed:"] + ["  " + l for l in label_lines + row_lines] + [""]
    body.append("# sample seed pair_dev_pct i1_lo_na i2_lo_na i3_lo_na i4_lo_na")
    for k, seed, dev, cur, messages in samples:
        body.append("%d %s %.6g %s" % (k, seed, dev, " ".join(
            "%.6g" % cur.get("i%d_lo_na" % n, float("nan")) for n in range(1, 5))))
        body += ["#   " + m for m in messages]
    return finish(head, body, problems, len(samples), args.samples, "gave pair_dev_pct")


# ---------------------------------------------------------------- spread
def spread(args):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model.spread import sigmas  # noqa: E402
    lines, code, seconds, command = sim_output(args.out)
    folder = Path(args.runs) / "spec" / "accuracy"
    names = ["i%d_%s_na" % (k, r) for r in ("lo", "hi") for k in range(1, 5)]
    samples, problems = [], []
    for k in range(1, args.samples + 1):
        run = folder / folder_of("%s_%s_sample_%d" % (args.corner, args.point, k))
        seed = seed_of(run)
        figures, messages = read_logs(run, "accuracy")
        cur = {}
        for n, v in figures:
            if n in names:
                cur.setdefault(n, []).append(v)
        bad = [n for n in names if len(cur.get(n, [])) != 1 or not math.isfinite(cur[n][0])]
        if bad:
            problems.append("sample %d: %s" % (k, "; ".join(messages) or
                                               "no single figure " + ", ".join(bad)))
            continue
        samples.append((k, seed, [cur[n][0] for n in names]))
    if code is None or code not in (0, 1):
        problems.append("signoff sim exited %s" % code)
    head = ["# generated by make model-spread (benches/summarise_runs.py): signoff sim, bench "
            "accuracy at %s, %s, %d fixed-seed mismatch samples, every device mismatched (%s), "
            "sources at commit %s" % (args.corner, args.point.replace("_", ", "), args.samples,
                                      netlists_of(args.config), git_head()),
            "# command: " + command,
            "# exit %s, wall time %s s, %s" % (code, seconds, at_a_time(command)), ""]
    body = []
    if len(samples) >= 2:
        rows = [{"lo": c[:4], "hi": c[4:]} for _, _, c in samples]
        body.append("samples = %d" % len(samples))
        for r in ("lo", "hi"):
            a, o = sigmas(rows, r)
            body += ["sigma_abs_%s_pct = %.5g" % (r, 100 * a), "sigma_oo_%s_pct = %.5g" % (r, 100 * o)]
        body += ["",
                 "sigma_abs: the spread of a sample's mean output over the samples; sigma_oo: the "
                 "spread of each output about its sample's mean (3 degrees of freedom a sample); "
                 "both relative, model/spread.py"]
    else:
        problems.append("fewer than 2 samples gave all eight currents")
    body += ["", "# sample seed " + " ".join(names)]
    for k, seed, c in samples:
        body.append("%d %s %s" % (k, seed, " ".join("%.6g" % x for x in c)))
    return finish(head, body, problems, len(samples), args.samples, "gave all eight currents")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    x = sub.add_parser("crossings")
    x.add_argument("--config", required=True)
    x.add_argument("--limits", required=True)
    x.add_argument("--runs", required=True)
    x.add_argument("--corners", required=True)
    x.add_argument("--hot", required=True)
    for what in ("mismatch", "spread"):     # the samples of one signoff sim --samples N
        m = sub.add_parser(what)
        m.add_argument("--config", required=True)
        m.add_argument("--runs", required=True)
        m.add_argument("--out", required=True)
        m.add_argument("--samples", type=int, required=True)
        m.add_argument("--corner", required=True)
        if what == "spread":
            m.add_argument("--point", required=True)
    args = parser.parse_args(argv)
    try:
        return {"crossings": crossings, "mismatch": mismatch, "spread": spread}[args.what](args)
    except Failed as e:
        print("summarise_runs: %s" % e)
        return 1


if __name__ == "__main__":
    sys.exit(main())
