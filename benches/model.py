#!/usr/bin/env python3
"""model: fits the Python model's parameters from block runs at this corner, then compares it
with whole-generator runs at points the fit did not use; rows model_lo and model_hi.

Block runs (model/blocks.py), every one in $SIGNOFF_DIR from $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  core  at each temperature of TEMPS, 0.8 V; and at the corner's temperature, 0.7 and 0.9 V
  knee  both ranges at the corner's temperature and supply
Checks (whole generator, low then high range): CHECKS below. Prints the parameters, each point's
currents (model and the four outputs), err_lo_pct and err_hi_pct (worst |model / transistors - 1|
over outputs and points, in %), and the model's yield against the 35 % window with the spread of
doc/runs/mismatch_ranges.txt. Writes params.json (this run's parameters) in $SIGNOFF_DIR. A failed
simulation, read or fit exits non-zero.
"""

import json
import os
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure.bench import command_env, command_fail, command_workdir  # noqa: E402
from model import blocks, fit, spread  # noqa: E402
from model.equations import (M_P, PARAMS, ModelError, check_params, output_current,  # noqa: E402
                             resistance, junction_loss)

TEMPS = (0, 14, 27, 42, 56, 70)     # C: the core runs at 0.8 V
LINE = (0.7, 0.8, 0.9)              # V: the line step at the corner's temperature
OPPOSITE = {0: 70, 70: 0, 27: 70}   # C: the far end of 0 to 70 C from the corner's temperature
V_CHECK = 0.75                      # V: the checks' supply, between the line step's points
VOUT_CHECK = 0.3                    # V: the checks' output voltage, below the fit's 0.5 V
T_MID, VOUT_MID = 35, 0.7           # C, V: a third check off the temperature grid, high output


def fail(msg):
    command_fail("model", msg)


def env(name):
    return command_env("model", name)


def run(deck, name, wdir):
    path = os.path.join(wdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    try:
        r = subprocess.run(["ngspice", "-b", path], cwd=wdir, capture_output=True, text=True,
                           timeout=600)
    except subprocess.TimeoutExpired:
        fail("ngspice %s: timed out after 600 s" % name)
    log = os.path.join(wdir, name + ".log")
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail("ngspice %s: exit %d (%s)" % (name, r.returncode, log))
    return log


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    wdir = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    vdd_c = float(env("SIGNOFF_VDD"))
    temp_c = float(env("SIGNOFF_TEMP"))
    t_opp = OPPOSITE.get(int(round(temp_c)))
    if t_opp is None:
        fail("no opposite temperature for a corner at %g C" % temp_c)

    command_workdir(wdir, ROOT)
    try:
        with open(netlist) as f:
            one, ks, rx, rh = blocks.core_devices(f.read())
        blocks.write_probe_top(wdir, ROOT)
    except (OSError, blocks.BlockRunError) as e:
        fail(str(e))

    labels = ["iref", "ibias"] + ["io%d" % k for k in range(1, 5)]
    jlabels = ["j1"] + ["j2_%d" % k for k in range(len(ks))]

    def core(t, v):
        name = "core_%gC_%gV" % (t, v)
        log = run(blocks.core_deck(header, netlist, t, v, one, ks, rx, rh), name, wdir)
        figs = blocks.read_phases(log, labels + jlabels)
        figs.update(blocks.read_figures(log, ["v_rk", "v_rm"]))
        return figs

    try:
        # ---- core runs: temperature at 0.8 V, then the line step at the corner's temperature
        runs = {(t, 0.8): core(t, 0.8) for t in TEMPS}
        for v in LINE:
            if (temp_c, v) not in runs:
                runs[(temp_c, v)] = core(temp_c, v)
        at08 = [runs[(t, 0.8)] for t in TEMPS]
        p = {}
        p.update(fit.fit_resistors(TEMPS, [(r["v_rk"] - r["v_rm"]) / blocks.I_RES for r in at08],
                                   [r["v_rm"] / blocks.I_RES for r in at08]))
        i_p = [r["iref_lo"] / M_P for r in at08]
        e_j = [fit.junction_share(i_p[k], at08[k]["j1_lo"],
                                  sum(at08[k]["j2_%d_lo" % n] for n in range(len(ks))))
               for k in range(len(TEMPS))]
        p.update(fit.fit_junction(TEMPS, e_j))
        p.update(fit.fit_slope_factor(TEMPS, i_p, lambda t: resistance(p, t),
                                      lambda t: junction_loss(p, t)))
        for r in ("lo", "hi"):
            ratio = [sum(x["io%d_%s" % (k, r)] for k in range(1, 5)) / 4 / x["iref_%s" % r]
                     for x in at08]
            p.update(fit.fit_mirror(TEMPS, ratio, r))
            out = [sum(runs[(temp_c, v)]["io%d_%s" % (k, r)] for k in range(1, 5)) / 4
                   for v in LINE]
            p["s_%s" % r] = fit.line_slope(*out, v_low=LINE[0], v_high=LINE[2])

        # ---- knee runs: the array alone, fed this corner's IREF and IBIAS
        feed = runs[(temp_c, vdd_c)] if (temp_c, vdd_c) in runs else None
        if feed is None:
            fail("no core run at the corner's %g C and %g V to feed the knee runs"
                 % (temp_c, vdd_c))
        for hi, r in ((0, "lo"), (1, "hi")):
            raw = "knee_%s.raw" % r
            run(blocks.knee_deck(header, netlist, temp_c, vdd_c, hi, feed["iref_%s" % r],
                                 feed["ibias_%s" % r], raw), "knee_%s" % r, wdir)
            v, i = blocks.read_knee(os.path.join(wdir, raw))
            p.update(fit.fit_knee(v, [x / 4 for x in i], vdd_c, r))
        check_params(p)
    except (blocks.BlockRunError, fit.FitError, ModelError) as e:
        fail(str(e))

    print("model: parameters of corner %s (block runs in this folder; model/equations.py)"
          % corner)
    for q in PARAMS:
        print("model:   %-9s = %-13.6g %-6s from %s (%s)" % (q.name, p[q.name], q.unit, q.run,
                                                             q.how))

    # ---- checks: the whole generator at points the fit did not use
    checks = [(temp_c, V_CHECK, VOUT_CHECK), (t_opp, V_CHECK, VOUT_CHECK),
              (T_MID, vdd_c, VOUT_MID)]
    err = {"lo": 0.0, "hi": 0.0}
    for n, (t, v, vo) in enumerate(checks, 1):
        name = "check%d_%gC_%gV_out%gV" % (n, t, v, vo)
        try:
            log = run(blocks.check_deck(header, netlist, t, v, vo), name, wdir)
            figs = blocks.read_phases(log, ["io%d" % k for k in range(1, 5)])
            for r in ("lo", "hi"):
                m = output_current(p, v, t, vo, r)
                tr = [figs["io%d_%s" % (k, r)] for k in range(1, 5)]
                e = blocks.worst_error_pct(m, tr)
                err[r] = max(err[r], e)
                print("model: check %d, %g C, %g V, outputs at %g V, %s range: model %.5g nA, "
                      "transistors %s nA, worst %.3f %%" % (
                          n, t, v, vo, r, m * 1e9, " ".join("%.5g" % (x * 1e9) for x in tr), e))
        except (blocks.BlockRunError, ModelError) as e:
            fail(str(e))
    print("err_lo_pct = %.4g" % err["lo"])
    print("err_hi_pct = %.4g" % err["hi"])

    # ---- yield against the 35 % window, with the recorded mismatch spread (a model figure)
    try:
        sp = spread.spread_record()
        rec = {"params": p, "spread": sp}
        for r in ("lo", "hi"):
            lo, hi = spread.current_span(p, r)
            print("model: %s range over 0.7 to 0.9 V, 0 to 70 C at 0.5 V: %.4f to %.4f x nominal"
                  % (r, lo, hi))
            print("yield_%s_pct = %.5g" % (r, 100 * spread.chip_yield(rec, r)))
        print("model: yield with sigma_abs %.3g %% / %.3g %% and sigma_oo %.3g %% / %.3g %% "
              "(low / high range) from %s" % (sp["sigma_abs_lo_pct"], sp["sigma_abs_hi_pct"],
                                              sp["sigma_oo_lo_pct"], sp["sigma_oo_hi_pct"],
                                              sp["source"]))
    except ModelError as e:
        fail(str(e))

    with open(os.path.join(wdir, "params.json"), "w") as f:
        json.dump({"corner": {"name": corner, "process": os.environ.get("SIGNOFF_PROCESS"),
                              "vdd": vdd_c, "temp": temp_c},
                   "params": p, "spread": sp,
                   "check_err_pct": err}, f, indent=1, sort_keys=True)


if __name__ == "__main__":
    main()
