"""The block runs that the model's parameters come from, and the whole-generator runs that it is
checked against: ngspice decks written for one corner, and strict readers of what they print.

    core   ptat_core with its start-up and range_sel, loaded by the mirror array (its next stage)
           with every output at 0.5 V, from a 10 us supply ramp: IREF, IBIAS and the outputs in
           the low then the high range, and the body-junction currents of the core's DT pair. The
           two resistor sections of the core sit beside it alone (the res run), fed 200 nA.
           One run a temperature at 0.8 V (model: n_eff, e_j, M_r, R), and at 0.7 and 0.9 V at
           the corner's temperature (the line step: s_r).
    knee   the mirror array with range_sel alone, IREF and IBIAS fed from current sources through
           1 and 10 GOhm at the core run's currents, all outputs swept from VDD to 0 (.dc; the
           array alone has one operating point): the compliance knee and r_out.
    check  the whole generator (netlist/biasgen.spice) as the benches run it, from a 10 us ramp,
           low then high range, at points the fit does not use.

Decks print "name = value" lines (core, check) or write a raw file (knee). A reader raises
BlockRunError when a file is missing, a figure is missing, repeated or not a finite number, or a
phase did not settle.
"""

import math
import os
import re

from measure import MeasureError
from measure.bench import logical_lines
from measure.raw import read_plot

T_RAMP = 10e-6        # s: supply ramp, from all nodes at 0
T_UP = 110e-6         # s: RANGE rises (end of the low-range phase)
T_END = 170e-6        # s: end of the high-range phase
T_AVG = 2e-6          # s: averaging window at the end of each phase
T_CHK = 10e-6         # s: the same window this much earlier; settled within SETTLE_TOL
SETTLE_TOL = 1e-3     # relative
I_RES = 200e-9        # A: fed to the resistor sections, near the core's 186 nA at 27 C
R_IREF_SRC = 10e9     # ohm: the knee run's IREF source impedance (the self-cascode PMOS: GOhm)
R_IBIAS_SRC = 1e9     # ohm: the knee run's IBIAS source impedance (W/L 4/1 PMOS units)
V_STEP = 0.01         # V: the knee run's output step

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf"


class BlockRunError(Exception):
    """A block run gave no usable figure: its file is missing, truncated or garbled, or a phase
    did not settle."""


# ---------------------------------------------------------------- netlist reading

def subckt_lines(text, name):
    """The instance lines of .subckt name in a netlist's text (continuations joined)."""
    inside, body = False, []
    for line in logical_lines(text):
        tok = line.split()
        low = [t.lower() for t in tok]
        if low[:2] == [".subckt", name.lower()]:
            inside = True
            body = []
        elif inside and low[:1] == [".ends"]:
            return body
        elif inside and tok and not tok[0].startswith("*"):
            body.append(line.split("$")[0].strip())
    raise BlockRunError("no .subckt %s in the netlist" % name)


def core_devices(netlist_text):
    """From ptat_core: the DT pair's instance names (the 1x diode: gate, body and drain on NG;
    the K side: gate and body on NG, drain on PG) and the two resistor sections' lines (XRX from
    RK, XRH to VSS)."""
    ones, ks, rx, rh = [], [], None, None
    for line in subckt_lines(netlist_text, "ptat_core"):
        tok = line.split()
        low = [t.lower() for t in tok]
        if low[0].startswith("x") and len(tok) > 5 and "nfet" in low[5]:
            d, g, b = low[1], low[2], low[4]
            if g == "ng" and b == "ng":
                (ones if d == "ng" else ks if d == "pg" else []).append(low[0])
        elif low[0] == "xrx":
            rx = tok
        elif low[0] == "xrh":
            rh = tok
    if len(ones) != 1 or not ks:
        raise BlockRunError("ptat_core: expected one DT diode and a K side on NG, found %d and %d"
                            % (len(ones), len(ks)))
    if rx is None or rh is None:
        raise BlockRunError("ptat_core: resistor sections XRX and XRH not found")
    return ones[0], ks, rx, rh


def probe_top(top_text):
    """netlist/biasgen.spice with 0 V probes on IREF and IBIAS between the core and the array:
    the core's pins renamed IREF_P and IBIAS_P, VPI and VPB closing them again."""
    out, done = [], False
    for line in top_text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == "xcore" and tok[-1].lower() == "ptat_core":
            low = [t.lower() for t in tok]
            if "iref" not in low or "ibias" not in low:
                raise BlockRunError("the top's Xcore has no IREF or IBIAS pin")
            tok = [t + "_P" if t.lower() in ("iref", "ibias") else t for t in tok]
            line = " ".join(tok)
            out.append(line)
            out.append("VPI IREF_P IREF 0  $ probe: IREF into the array")
            out.append("VPB IBIAS_P IBIAS 0  $ probe: IBIAS into the cascode bias")
            done = True
            continue
        out.append(line)
    if not done:
        raise BlockRunError("no 'Xcore ... ptat_core' line in the top netlist")
    text = "\n".join(out) + "\n"
    return re.sub(r"(?im)^\.subckt\s+biasgen\b", ".subckt biasgen_probe", text).replace(
        ".ends biasgen", ".ends biasgen_probe")


def write_probe_top(wdir, root):
    """Write biasgen_probe.spice, the project's top with IREF and IBIAS probed (probe_top), into a
    run folder; an unreadable top or one without its probe points raises."""
    with open(os.path.join(root, "netlist", "biasgen.spice")) as f:
        probe = probe_top(f.read())
    with open(os.path.join(wdir, "biasgen_probe.spice"), "w") as f:
        f.write(probe)


# ---------------------------------------------------------------- decks

OUTPUTS = "".join(
    "Co{k} out{k} 0 1p\nRo{k} out{k} c{k} 1k\nVc{k} c{k} 0 {{vout}}\n".format(k=k)
    for k in range(1, 5))


# each output's sink current, a vector that meas can average
SINKS = ["let ik%d = -i(vc%d)" % (k, k) for k in range(1, 5)]


def _tran_start(what):
    """.control lines: run the transient, quit 1 if it stopped short, form the sink currents."""
    return ["set num_threads=1", "run",
            "let tlast = time[length(time) - 1]",
            "if tlast < %.6g" % (T_END * 0.999),
            "  echo \"model %s run: the transient stopped at $&tlast s\"" % what,
            "  quit 1",
            "end"] + SINKS


def _phase_meas(names):
    """.control lines: for each (label, vector) the average over each phase's last window, the
    same window T_CHK earlier, and a settled flag; echoed as 'label_ph = value'."""
    lines = []
    for ph, te in (("lo", T_UP), ("hi", T_END)):
        ta, tb, tc = te - T_AVG, te - T_CHK - T_AVG, te - T_CHK
        for label, vec in names:
            lines += [
                "meas tran f_{l}_{p} avg {v} from={ta:.6g} to={te:.6g}".format(
                    l=label, p=ph, v=vec, ta=ta, te=te),
                "meas tran c_{l}_{p} avg {v} from={tb:.6g} to={tc:.6g}".format(
                    l=label, p=ph, v=vec, tb=tb, tc=tc),
                "echo \"{l}_{p} = $&f_{l}_{p}\"".format(l=label, p=ph),
                "let s_{l}_{p} = abs(f_{l}_{p} - c_{l}_{p}) / max(abs(f_{l}_{p}), 1e-15)".format(
                    l=label, p=ph),
                "echo \"settle_{l}_{p} = $&s_{l}_{p}\"".format(l=label, p=ph),
            ]
    return lines


def _harness(temp, vdd, vout, top):
    """The benches' harness around the whole generator (Design notes, Bench harness): the supply
    ramped from 0 through 1 Ohm, RANGE low then high through 1 kOhm, each output on 1 pF and a
    compliance source at vout through 1 kOhm."""
    return """.temp {temp}
.param vout={vout}
Vsup vsrc 0 PWL(0 0 {tramp:.6g} {vdd})
Rsup vsrc vdd 1
Vrng rsrc 0 PWL(0 0 {tup:.6g} 0 {tup2:.6g} {vdd})
Rrng rsrc rng 1k
Xdut vdd 0 rng out1 out2 out3 out4 {top}
{outputs}""".format(temp=temp, vout=vout, vdd=vdd, tramp=T_RAMP, tup=T_UP, tup2=T_UP + 10e-9,
                    top=top, outputs=OUTPUTS.rstrip("\n"))


def core_deck(header, cells, temp, vdd, one, ks, rx, rh):
    """The core run at temp (C) and vdd (V); one, ks, rx, rh from core_devices."""
    dev = "@m.xdut.xcore.{}.msky130_fd_pr__nfet_01v8_lvt[ibs]"
    names = [("iref", "i(v.xdut.vpi)"), ("ibias", "i(v.xdut.vpb)")]
    names += [("io%d" % k, "ik%d" % k) for k in range(1, 5)]
    jn = [("j1", dev.format(one))] + [("j2_%d" % i, dev.format(k)) for i, k in enumerate(ks)]
    rxl = " ".join(["XRXP", "rkp", "rmp", "0"] + rx[4:])
    rhl = " ".join(["XRHP", "rmp", "0", "0"] + rh[4:])
    save = " ".join(v for _, v in names + jn if not v.startswith("ik")) + " v(rkp) v(rmp)"
    save += " i(vc1) i(vc2) i(vc3) i(vc4)"
    ctrl = _tran_start("core") + _phase_meas(names + jn)
    ctrl += ["meas tran vrk avg v(rkp) from=%.6g to=%.6g" % (T_UP - T_AVG, T_UP),
             "meas tran vrm avg v(rmp) from=%.6g to=%.6g" % (T_UP - T_AVG, T_UP),
             "echo \"v_rk = $&vrk\"", "echo \"v_rm = $&vrm\""]
    return """* model block run: core loaded by the array, {temp} C, {vdd} V
.include {header}
.include {cells}
.include biasgen_probe.spice
{harness}
* res run: the core's two resistor sections alone, in series as in ptat_core, fed {ires} A
Ires 0 rkp DC {ires:.6g}
{rxl}
{rhl}
.options method=gear reltol=1e-4
.save {save}
.tran 50n {tend:.6g} uic
.control
{ctrl}
.endc
.end
""".format(temp=temp, vdd=vdd, header=header, cells=cells,
           harness=_harness(temp, vdd, 0.5, "biasgen_probe"), ires=I_RES, rxl=rxl, rhl=rhl,
           save=save, tend=T_END, ctrl="\n".join(ctrl))


def knee_deck(header, cells, temp, vdd, hi, iref, ibias, raw):
    """The knee run: the array and range_sel alone, range hi (0 or 1), fed iref and ibias (A)."""
    return """* model block run: compliance knee of the array, {rng} range, {temp} C, {vdd} V
.include {header}
.include {cells}
.temp {temp}
Vsup vdd 0 DC {vdd}
Vrng rng 0 DC {vrng}
Iref vdd iref DC {iref:.6g}
Rref vdd iref {rref:.3g}
Ibias vdd ibias DC {ibias:.6g}
Rbias vdd ibias {rbias:.3g}
Xrs vdd 0 rng pgb ref ref9 range_sel
Xarr vdd 0 iref ibias ref ref9 out1 out2 out3 out4 mirror_array
Ro1 out1 c 1k
Ro2 out2 c 1k
Ro3 out3 c 1k
Ro4 out4 c 1k
Vc c 0 DC 0.5
.options reltol=1e-6 abstol=1e-15
.control
set num_threads=1
set filetype=binary
save i(vc) v(iref) v(ibias) v(ref)
dc Vc {vdd} 0 -{step}
write {raw} i(vc) v(iref) v(ibias) v(ref)
.endc
.end
""".format(rng="high" if hi else "low", temp=temp, vdd=vdd, header=header, cells=cells,
           vrng=vdd if hi else 0, iref=iref, rref=R_IREF_SRC, ibias=ibias, rbias=R_IBIAS_SRC,
           step=V_STEP, raw=raw)


def check_deck(header, cells, temp, vdd, vout):
    """A whole-generator run at temp, vdd and vout, as the benches run it."""
    names = [("io%d" % k, "ik%d" % k) for k in range(1, 5)]
    ctrl = _tran_start("check") + _phase_meas(names)
    return """* model check run: whole generator, {temp} C, {vdd} V, outputs at {vout} V
.include {header}
.include {cells}
.include netlist/biasgen.spice
{harness}
.options method=gear reltol=1e-4
.save i(vc1) i(vc2) i(vc3) i(vc4)
.tran 50n {tend:.6g} uic
.control
{ctrl}
.endc
.end
""".format(temp=temp, vdd=vdd, vout=vout, header=header, cells=cells,
           harness=_harness(temp, vdd, vout, "biasgen"), tend=T_END, ctrl="\n".join(ctrl))


# ---------------------------------------------------------------- readers

def read_figures(path, names):
    """The 'name = value' lines of a run's log for each of names: exactly one finite number
    each, or BlockRunError."""
    if not os.path.isfile(path):
        raise BlockRunError("%s: the run's log is missing" % path)
    with open(path, errors="replace") as f:
        text = f.read()
    out = {}
    for n in names:
        hits = re.findall(r"(?m)^\s*%s\s*=\s*(\S+)\s*$" % re.escape(n), text)
        if not hits:
            raise BlockRunError("%s: no figure %s (a truncated or failed run)" % (path, n))
        if len(hits) > 1:
            raise BlockRunError("%s: figure %s printed %d times" % (path, n, len(hits)))
        if not re.fullmatch(NUMBER, hits[0], re.I):
            raise BlockRunError("%s: figure %s is not a number: %r" % (path, n, hits[0]))
        v = float(hits[0])
        if not math.isfinite(v):
            raise BlockRunError("%s: figure %s is %s" % (path, n, hits[0]))
        out[n] = v
    return out


def read_phases(path, labels, settle=True):
    """Figures label_lo and label_hi of a core or check run, each settled within SETTLE_TOL."""
    names = ["%s_%s" % (l, p) for l in labels for p in ("lo", "hi")]
    figs = read_figures(path, names + ["settle_" + n for n in names] if settle else names)
    if settle:
        late = [n for n in names if figs["settle_" + n] > SETTLE_TOL]
        if late:
            raise BlockRunError("%s: not settled within %g: %s" % (path, SETTLE_TOL,
                                                                   ", ".join(late)))
    return {n: figs[n] for n in names}


def read_knee(path):
    """(v_out, i_total) of a knee run's raw file, v_out rising: the four outputs' sum."""
    try:
        plot = read_plot(path, "DC")
        v = plot.real(plot.names[0])
        i = -plot.real("i(vc)")     # the outputs sink: current out of Vc
    except (MeasureError, KeyError) as e:
        raise BlockRunError("%s: %s" % (path, e))
    if len(v) < 10:
        raise BlockRunError("%s: %d points, a truncated sweep" % (path, len(v)))
    order = sorted(range(len(v)), key=lambda k: v[k])
    return [float(v[k]) for k in order], [float(i[k]) for k in order]


def worst_error_pct(model_a, transistors_a):
    """The worst |model / transistors - 1| in %, over the outputs of one point: model_a the
    model's current (A), transistors_a the outputs' (A, each positive)."""
    if not transistors_a:
        raise BlockRunError("no transistor current to compare with")
    if model_a <= 0 or any(not (x > 0) for x in transistors_a):
        raise BlockRunError("a current to compare is not positive: model %g A, transistors %s"
                            % (model_a, ", ".join("%g" % x for x in transistors_a)))
    return 100 * max(abs(model_a / x - 1) for x in transistors_a)
