#!/usr/bin/env python3
"""Record and curve of the datasheet's start-up run (make startup-curve).

    startup_curve.py --runs RUN_FOLDER --out SIM_OUTPUT --record doc/runs/startup_curve.txt
                     --png doc/plots/startup_tt.png

RUN_FOLDER is the folder of one `signoff sim signoff/biasgen.toml startup_curve --corner tt`
run, where benches/startup_curve.sp wrote startup_curve_10us.raw and startup_curve_1ms.raw (VDD
and the four compliance sources' currents, low range). SIM_OUTPUT is what signoff sim printed,
with make's lines "make: command ..." and "make: exit N seconds S" appended.

For each ramp and output: the final current, the mean over the last T_AVG, which must move less
than SETTLED (relative) against the mean T_CHK earlier; the time from the start of the ramp at
which the output enters and stays within TOL of that final value (interpolated at its last
crossing of the band); the same from the ramp's end; and the distance from final T_JUDGE after
the ramp's end (the reading of the row startup_settle). An output outside 0.5 to 1.5 x nominal at
the end, a run that failed, a missing or truncated raw file or an unsettled output gives no
figure: the record says why and the exit status is 1 (the PNG is then not drawn).
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402
from measure.raw import read_plot  # noqa: E402
from benches.summarise_runs import netlists_of  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "biasgen.toml")   # the netlists that the bench simulates

# ramp name -> (raw file, ramp time in s)
RAMPS = {"10us": ("startup_curve_10us.raw", 10e-6), "1ms": ("startup_curve_1ms.raw", 1e-3)}
NOMINAL_LO = 200e-9      # A, the low range's nominal output (the run holds RANGE low)
TOL = 0.02               # the row's 2 % band
T_JUDGE = 20e-6          # s after the ramp's end: the row startup_settle's instant
T_AVG = 10e-6            # s, the final value's averaging window at the end
T_CHK = 20e-6            # s, settledness: the same window this much earlier
SETTLED = 1e-3           # relative change allowed between the two windows
OUTPUTS = (1, 2, 3, 4)
EXIT = re.compile(r"^make: exit (\d+) seconds (\d+)$")
COMMAND = re.compile(r"^make: command (.+)$")


def window_mean(t, x, t0, t1):
    """Time average of x over [t0, t1] (trapezoids on the simulator's own steps); the window
    must lie inside the run and hold at least three samples."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("window %.3g to %.3g s lies outside the run (%.3g to %.3g s)"
                           % (t0, t1, t[0], t[-1]))
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("window %.3g to %.3g s holds %d samples, fewer than 3"
                           % (t0, t1, np.count_nonzero(inside)))
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return float(np.sum((xw[1:] + xw[:-1]) * np.diff(tw)) / 2 / (t1 - t0))


def final_value(t, x, what):
    """The settled final value: the mean over the last T_AVG, checked against T_CHK earlier."""
    end = t[-1]
    fin = window_mean(t, x, end - T_AVG, end)
    chk = window_mean(t, x, end - T_CHK - T_AVG, end - T_CHK)
    if not np.isfinite(fin) or fin == 0 or abs(fin - chk) > SETTLED * abs(fin):
        raise MeasureError("%s has not settled: %.6g A at the end against %.6g A %.0f us earlier"
                           % (what, fin, chk, T_CHK * 1e6))
    return fin


def entry_time(t, x, final, tol=TOL):
    """The time from which x stays within tol x final of final, interpolated at its last crossing
    of the band's edge; the first sample's time if it never leaves. The last sample must be
    inside the band."""
    dev = np.abs(x - final) - tol * abs(final)
    outside = np.nonzero(dev > 0)[0]
    if len(outside) == 0:
        return float(t[0])
    k = outside[-1]
    if k == len(t) - 1:
        raise MeasureError("the last sample lies outside the %g %% band" % (100 * tol))
    # dev crosses zero between samples k (outside) and k + 1 (inside or on the edge)
    d0, d1 = dev[k], dev[k + 1]
    return float(t[k] + (t[k + 1] - t[k]) * d0 / (d0 - d1))


def ramp_figures(plot, tramp, nominal=NOMINAL_LO):
    """Figures of one ramp's plot: {k: {final, within, after, dev_t20}} and the supply's final."""
    t = plot.scale
    if t[-1] < tramp + T_JUDGE + T_CHK + T_AVG:
        raise MeasureError("%s ends at %.4g s, too early for a ramp of %.3g s"
                           % (plot.path, t[-1], tramp))
    vdd = plot.real("v(vdd)")
    v_end = float(vdd[-1])
    v_ramp = float(np.interp(tramp, t, vdd))
    if not v_end > 0 or abs(v_ramp - v_end) > 0.01 * v_end:
        raise MeasureError("%s: VDD reads %.4g V at the ramp's end (%.3g s) against %.4g V at "
                           "the end: not a ramp of %.3g s" % (plot.path, v_ramp, tramp, v_end,
                                                              tramp))
    out = {}
    for k in OUTPUTS:
        i = -plot.real("i(vc%d)" % k)
        what = "%s output %d" % (os.path.basename(plot.path), k)
        fin = final_value(t, i, what)
        if not 0.5 * nominal <= fin <= 1.5 * nominal:
            raise MeasureError("%s ends at %.4g nA, outside 0.5 to 1.5 x %.0f nA"
                               % (what, fin * 1e9, nominal * 1e9))
        within = entry_time(t, i, fin)
        out[k] = {"final": fin, "within": within, "after": within - tramp,
                  "dev_t20": 100 * abs(float(np.interp(tramp + T_JUDGE, t, i)) - fin) / fin}
    return out, v_end


def latest(figs):
    """The output that enters its band last, and its time (any order of outputs)."""
    k = max(figs, key=lambda j: (figs[j]["within"], -j))
    return k, figs[k]["within"]


def read_sim_output(path):
    """(command, exit, seconds, lines signoff printed) from the saved output of signoff sim."""
    if not os.path.isfile(path):
        raise MeasureError("%s: no output of signoff sim" % path)
    with open(path) as f:
        lines = f.read().splitlines()
    cmd = [m.group(1) for m in map(COMMAND.match, lines) if m]
    ex = [m for m in map(EXIT.match, lines) if m]
    if len(cmd) != 1 or len(ex) != 1:
        raise MeasureError("%s: no single 'make: command' and 'make: exit' line" % path)
    printed = [l for l in lines if not l.startswith("make: ")]
    return cmd[0], int(ex[0].group(1)), int(ex[0].group(2)), printed


def sources_commit():
    """The commit of the sources and the changed files among those a run reads, or None."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        st = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "benches",
                             "signoff"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return None
    changed = [l[3:] for l in st if l.strip()]
    if changed:
        return "%s with changes in %s" % (head, ", ".join(changed))
    return head


def plot(results, png, label):
    """Currents and VDD against time for each ramp (top), distance from final (bottom)."""
    from doc import plot_png
    fig, axes = plot_png.figure(nrows=2, ncols=len(results), width=7.2, height=4.6)
    for col, (name, (pl, tramp, figs)) in enumerate(results.items()):
        t = pl.scale
        scale, unit = (1e6, "us") if tramp < 1e-4 else (1e3, "ms")
        top, bot = axes[0][col], axes[1][col]
        for k in OUTPUTS:
            i = -pl.real("i(vc%d)" % k)
            top.plot(t * scale, np.maximum(i, 1e-12) * 1e9, label="OUT%d" % k)
            bot.plot(t * scale, 100 * (i / figs[k]["final"] - 1), label="OUT%d" % k)
        top.set_yscale("log")
        top.set_ylim(0.1, 5000)
        top.set_yticks([0.1, 1, 10, 100, 1000])
        top.set_yticklabels(["0.1", "1", "10", "100", "1000"])
        top.set_ylabel("sink current (nA)")
        v = top.twinx()
        v.plot(t * scale, pl.real("v(vdd)"), color="black", linestyle="--", label="VDD")
        v.set_ylabel("VDD (V)")
        v.set_ylim(0, 1.0)
        v.tick_params(labelsize=6)
        top.set_title("%s supply ramp, tt, low range" % name.replace("us", " us").replace(
            "ms", " ms"))
        top.legend(loc="lower right", ncol=2, title="the four outputs overlap",
                   title_fontsize=6)
        k, tw = latest(figs)
        for ax in (top, bot):
            ax.axvline((tramp + T_JUDGE) * scale, color="grey", linewidth=0.6)
        bot.axhspan(-100 * TOL, 100 * TOL, color="#cce5cc")
        bot.axvline(tw * scale, color="red", linewidth=0.6)
        bot.set_ylim(-10, 10)
        bot.set_ylabel("from final (%)")
        bot.set_xlabel("time (%s); grey: ramp end + 20 us; red: last output within 2 %%" % unit)
        rel = (tw - tramp) * 1e6
        bot.set_title("within 2 %% at %.3g %s (OUT%d last), %.3g us %s the ramp's end"
                      % (tw * scale, unit, k, abs(rel), "after" if rel >= 0 else "before"))
    fig.suptitle("start-up, transistors (%s): make startup-curve, bench startup_curve, "
                 "doc/runs/startup_curve.txt" % label, fontsize=7)
    fig.tight_layout()
    return plot_png.save(fig, png)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--runs", required=True, help="the run folder of signoff sim")
    ap.add_argument("--out", required=True, help="what signoff sim printed, with make's lines")
    ap.add_argument("--record", required=True)
    ap.add_argument("--png", required=True)
    a = ap.parse_args(argv)

    label = netlists_of(CONFIG)
    head = ["# generated by make startup-curve (benches/startup_curve.py): signoff sim, bench "
            "startup_curve (benches/startup_curve.sp), the whole generator at tt, RANGE low, from a "
            "10 us and a 1 ms supply ramp; sources at commit %s" % (sources_commit() or "unknown"),
            "# netlists: %s" % label]
    body, failure, results = [], None, {}
    try:
        cmd, status, seconds, printed = read_sim_output(a.out)
        head.append("# command: %s" % cmd)
        head.append("# exit %d, wall time %d s, one run" % (status, seconds))
        head.append("# signoff printed: " + " | ".join(l.strip() for l in printed if l.strip()))
        if status != 0:
            raise MeasureError("signoff sim exited %d" % status)
        for name, (raw, tramp) in RAMPS.items():
            path = os.path.join(a.runs, raw)
            pl = read_plot(path, "Transient")
            figs, v_end = ramp_figures(pl, tramp)
            results[name] = (pl, tramp, figs)
            body.append("# %s ramp (%s, not committed): VDD %.4g V at the end" % (name, path, v_end))
            for k in OUTPUTS:
                f = figs[k]
                body.append("ramp_%s_i%d_final_na = %.6g" % (name, k, f["final"] * 1e9))
                body.append("ramp_%s_i%d_within_2pct_us = %.4g" % (name, k, f["within"] * 1e6))
                body.append("ramp_%s_i%d_after_ramp_us = %.4g" % (name, k, f["after"] * 1e6))
                body.append("ramp_%s_i%d_dev_t20_pct = %.4g" % (name, k, f["dev_t20"]))
            k, tw = latest(figs)
            body.append("ramp_%s_last_output = %d" % (name, k))
            body.append("ramp_%s_last_within_2pct_us = %.4g" % (name, tw * 1e6))
            body.append("ramp_%s_last_after_ramp_us = %.4g" % (name, (tw - tramp) * 1e6))
            body.append("ramp_%s_vdd_at_last_within_v = %.4g"
                        % (name, float(np.interp(tw, pl.scale, pl.real("v(vdd)")))))
            body.append("ramp_%s_worst_dev_t20_pct = %.4g"
                        % (name, max(figs[j]["dev_t20"] for j in OUTPUTS)))
    except MeasureError as e:
        failure = str(e)
    legend = ["",
              "# final: mean over the last %.0f us (settled within %.1f %% of the mean %.0f us earlier);"
              % (T_AVG * 1e6, SETTLED * 100, T_CHK * 1e6),
              "# within_2pct_us: from the start of the ramp until the output enters and stays within"
              " 2 % of final; after_ramp_us: the same from the ramp's end (negative: before it ends);",
              "# last_*: the output that enters its band last; vdd_at_last_within_v: VDD at that time;",
              "# dev_t20_pct: |I - final| / final 20 us after the ramp's end (the reading of row"
              " startup_settle, at most 2 %)"]
    text = head + legend + [""] + body
    if failure:
        text += ["", "FAILED: " + failure]
    os.makedirs(os.path.dirname(a.record) or ".", exist_ok=True)
    with open(a.record + ".new", "w") as f:
        f.write("\n".join(text) + "\n")
    os.replace(a.record + ".new", a.record)
    print("\n".join(text))
    if failure:
        print("startup_curve: " + failure, file=sys.stderr)
        return 1
    size = plot(results, a.png, label)
    print("wrote %s (%d bytes)" % (a.png, size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
