"""Output current noise of the whole generator, as an estimate from ngspice's `.noise`.

ngspice makes no noise in a transient, so the model carries the output noise as a small-signal
estimate at the operating point, one range at a time:

1. settle: the generator powers up from a 10 us supply ramp (all nodes at 0, `uic`) and runs to
   150 us, as the stability bench does; every node voltage at the end is written out;
2. op: the same circuit with DC sources, every node .nodeset to its settled voltage; the four
   output currents of the operating point must lie within 1 % of the transient's, since a
   self-biased circuit has more than one operating point;
3. noise: `.noise` of each output's current from 0.1 Hz to 1 MHz. A current-controlled voltage
   source (H, noiseless, 1 V/A) reads the current of the output's 0.5 V compliance source, so the
   output noise voltage of the analysis is the output's short-circuit noise current in A/rtHz.
   The harness resistors (supply 1 Ohm, RANGE 1 kOhm, each output 1 kOhm) are made noiseless
   (noisy=0): the figure is the generator's alone.

The sparse solver: ngspice 45 is built here with KLU, and `.noise` refuses to run under KLU
("Noise simulation is not (yet) supported with 'option KLU'"). KLU is optional in ngspice and
selected by `option klu` (ngspice release notes, Ngspice-42: "New optional matrix solver KLU
(select by 'option klu')"); without it ngspice keeps Sparse 1.3 and its log says "Using SPARSE
1.3 as Direct Linear Solver". The decks here set `.options sparse` after every include, so that
no option met earlier selects KLU, and a log that names KLU at all, or that lacks the Sparse 1.3
line, fails the run.

A known answer behind the figure: the core's R is res_xhigh_po_tc in series with res_high_po.
The kit's own res_xhigh_po has a behavioural body, which ngspice leaves silent in `.noise`;
res_xhigh_po_tc (netlist/kit_fixes.spice) restores the body's 4kT/R, and res_high_po is a plain
resistor that makes its own. The res_tc bench holds both to 4kT/R within 0.0006 % at every corner
(xhigh_noise_ratio and highpo_noise_ratio 1.000, the kit's res_xhigh_po 0.002; make res-tc, the
record of the res_tc runs), so R's thermal noise is in this estimate. Runs of this module's tt
decks with R made silent lowered the output's noise power at 1 kHz by 20 % (low range) and 23 %
(high), against 27 % and 31 % from the hand estimate below (Design notes, Output noise).

Hand estimate (white part, each output; four alike outputs, no mismatch at typical). The core
runs in weak inversion, where a channel's noise is shot-like, 2 q I. In the beta multiplier
(I_c R = n UT ln K, K = 8) any one device's noise current i_n moves the core current by
i_n / ln K (the K side and the 1x diode through R, the PMOS mirror as a ratio error), and R's
noise 4kT/R = 2 q I_c x 2 / (n ln K) moves it fully. With the 1x diode, the K side and the two
PMOS sides (four devices of I_c each) and n near 1:
    S_core = 2 q I_c (2 / ln K + 4 / ln K^2) = 2 q I_c x 1.89
IREF = 2 I_c (four PMOS units on PG) adds its own 2 q IREF; the reference leg adds 2 q IREF and
the array copies it M times (M = 1 low, 10 high); the output's own bottoms add 2 q I_out:
    S_out = M^2 (4 S_core + 2 x 2 q IREF) + 2 q I_out = 2 q I_out (5.77 M + 1)
At typical, 186 nA and 1856 nA: 0.64 pA/rtHz (low) and 5.9 pA/rtHz (high). Cascodes, the REF
follower and the cascode bias line add little inside their loops and are left out. The estimate
checks that the simulated density at 1 kHz lies within a factor of 10 of it.
"""

import math
import os
import re
import subprocess

import numpy as np

from measure import MeasureError
from measure.iv import NOMINAL, in_range
from measure.raw import read_plot
from .equations import K_RATIO, ModelError

Q_E = 1.602176634e-19       # C

T_RAMP = 10e-6              # s: supply ramp of the settling transient, from all nodes at 0
T_SETTLE = 150e-6           # s: end of the settling transient
OP_TOL = 0.01               # the operating point's output currents against the transient's

# the sweep, the band and the spot frequencies (Hz)
SWEEP_F1, SWEEP_F2, SWEEP_PER_DECADE = 0.1, 1e6, 20
BAND = (1.0, 1e5)           # the band of the rms figure: 1 Hz to 100 kHz
SPOTS = ((10.0, "10hz"), (1e3, "1khz"), (1e5, "100khz"))
HAND_FACTOR = 10.0          # the 1 kHz density must lie within this factor of the hand estimate
HAND_SPOT = 1e3

MIRROR_RATIO = {0: 1, 1: 10}    # an output over IREF: 10 output stacks over 10 (low) or 1 (high)
N_OUTPUTS = 4
NOISE_PLOT = "Noise Spectral Density Curves"
SPECTRUM = "onoise_spectrum"


class NoiseError(ModelError):
    """The noise estimate cannot be made: a failed or unfinished simulation, KLU in use, or an
    operating point that is not the settled transient's."""


# ---------------------------------------------------------------------------------- decks

def _harness(header, cells, vdd, hi):
    """The whole generator in the harness of the benches (Design notes, Bench harness), with the
    sources left to the caller; the harness resistors are noiseless."""
    lines = [".include %s" % header,
             ".include %s" % cells,
             ".include netlist/biasgen.spice",
             "* after every include: keep Sparse 1.3, whatever an included file selected",
             ".options sparse",
             ".param vdd=%.6g hi=%d" % (vdd, hi),
             "Xdut vdd 0 rng out1 out2 out3 out4 biasgen",
             "Rsup vsrc vdd 1 noisy=0",
             "Rrng rsrc rng 1k noisy=0"]
    for k in range(1, N_OUTPUTS + 1):
        lines += ["Co%d out%d 0 1p" % (k, k),
                  "Ro%d out%d c%d 1k noisy=0" % (k, k, k),
                  "Vc%d c%d 0 0.5" % (k, k)]
    return "\n".join(lines) + "\n"


def _print_currents(at_end):
    idx = "[length(time)-1]" if at_end else ""
    return "\n".join("let ik%d = -i(vc%d)%s\nprint ik%d" % (k, k, idx, k)
                     for k in range(1, N_OUTPUTS + 1))


def settle_deck(header, cells, vdd, hi):
    """The settling transient: a 10 us supply ramp from all nodes at 0, to 150 us; prints the
    four output currents at the end and writes every node voltage to settled.raw."""
    _check_range(hi)
    return ("* noise: settling transient, %s range\n" % ("high" if hi else "low")
            + _harness(header, cells, vdd, hi)
            + "Vsup vsrc 0 PWL(0 0 %g {vdd})\n" % T_RAMP
            + "Vrng rsrc 0 PWL(0 0 %g {hi*vdd})\n" % T_RAMP
            + ".control\nset num_threads=1\nset filetype=binary\n"
            + "tran 0.2u %g uic\n" % T_SETTLE
            + _print_currents(True) + "\n"
            + "write settled.raw all\n.endc\n.end\n")


def noise_deck(header, cells, vdd, hi, nodeset):
    """The noise deck of one range (hi = 0 or 1) at supply vdd: the operating point from the
    node voltages in nodeset ({node: volts}, as .nodeset), its four output currents printed,
    then `.noise` of each output's sink current, read by H<k> (1 V/A) from the compliance
    source Vc<k>, written to noise_out<k>.raw."""
    _check_range(hi)
    if not nodeset:
        raise NoiseError("no node voltages to .nodeset: the operating point would be a guess")
    sense = "\n".join("H%d sense%d 0 Vc%d 1" % (k, k, k) for k in range(1, N_OUTPUTS + 1))
    nodes = "\n".join(".nodeset v(%s)=%.9g" % (n, v) for n, v in nodeset.items())
    runs = []
    for k in range(1, N_OUTPUTS + 1):
        # each .noise makes two plots, the spectrum first (noise1, noise3, ...), then the totals
        runs.append("noise v(sense%d) vsup dec %d %g %g\nsetplot noise%d\nwrite noise_out%d.raw %s"
                    % (k, SWEEP_PER_DECADE, SWEEP_F1, SWEEP_F2, 2 * k - 1, k, SPECTRUM))
    return ("* noise: output current noise, %s range\n" % ("high" if hi else "low")
            + _harness(header, cells, vdd, hi)
            + "* the input source needs an AC value for .noise; it moves no noise figure\n"
            + "Vsup vsrc 0 DC {vdd} AC 1\n"
            + "Vrng rsrc 0 DC {hi*vdd}\n"
            + sense + "\n" + nodes + "\n"
            + ".control\nset num_threads=1\nset filetype=binary\nop\n"
            + _print_currents(False) + "\n"
            + "\n".join(runs) + "\n.endc\n.end\n")


def _check_range(hi):
    if hi not in (0, 1):
        raise NoiseError("range must be 0 (low) or 1 (high), not %r" % (hi,))


# ---------------------------------------------------------------------------------- runs

_BAD = re.compile(r"(?im)^.*(error|fatal|aborted|timestep too small|not supported|"
                  r"no such plot|not available).*$")


def check_log(log, name):
    """Raise NoiseError if an ngspice log shows an error, an aborted analysis, or KLU."""
    bad = _BAD.search(log)
    if bad:
        raise NoiseError("ngspice %s: %s" % (name, bad.group(0).strip()))
    klu = re.search(r"(?m)^.*KLU.*$", log)
    if klu:
        raise NoiseError("ngspice %s used or named KLU, which breaks .noise: %s"
                         % (name, klu.group(0).strip()))
    if "Using SPARSE 1.3 as Direct Linear Solver" not in log:
        raise NoiseError("ngspice %s: the log does not say that Sparse 1.3 was used" % name)


def run_deck(text, name, workdir, timeout=600):
    """Write NAME.sp in workdir, run ngspice on it (batch), keep NAME.log; returns the log.
    A non-zero exit, an error line, a time-out or KLU raise NoiseError."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    try:
        r = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NoiseError("ngspice %s: no end after %d s" % (name, timeout)) from None
    except OSError as e:
        raise NoiseError("ngspice cannot be run: %s" % e) from None
    log = r.stdout + r.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise NoiseError("ngspice %s: exit %d" % (name, r.returncode))
    check_log(log, name)
    return log


def printed_currents(log, what):
    """The four output currents ik1 to ik4 (A) that a deck printed."""
    vals = []
    for k in range(1, N_OUTPUTS + 1):
        m = re.search(r"(?m)^\s*ik%d\s*=\s*(\S+)\s*$" % k, log)
        if not m:
            raise NoiseError("%s: no output current %d in the log" % (what, k))
        try:
            vals.append(float(m.group(1)))
        except ValueError:
            raise NoiseError("%s: output current %d is %r" % (what, k, m.group(1))) from None
    return np.array(vals)


def settled_nodes(path):
    """{node: volts} at the end of the settling transient's raw file (branch currents and
    device-internal vectors left out)."""
    plot = read_plot(path, "Transient")
    nodes = {}
    for name in plot.names[1:]:
        m = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
        node = m.group(1) if m else name
        if "#" in node or node.lower().startswith("i("):
            continue
        v = plot.real(name)[-1]
        if not math.isfinite(v) or abs(v) > 10:
            raise MeasureError("%s: node %s ends at %r V, not a settled voltage"
                               % (path, node, v))
        nodes[node] = v
    if not nodes:
        raise MeasureError("%s: no node voltages" % path)
    return nodes


# ---------------------------------------------------------------------------------- spectrum

def read_spectrum(path):
    """(frequency in Hz, output noise density) from a raw file that holds ngspice's noise
    spectrum plot with onoise_spectrum. A missing, truncated or garbled file, a sweep that is
    not rising and positive, and a non-finite or negative density raise MeasureError."""
    plot = read_plot(path, NOISE_PLOT)
    if plot.names[0].lower() != "frequency":
        raise MeasureError("%s: the noise plot's scale is %r, not frequency"
                           % (path, plot.names[0]))
    f = np.asarray(plot.real(plot.names[0]), dtype=float)
    d = np.asarray(plot.real(SPECTRUM), dtype=float)
    check_spectrum(f, d, path)
    return f, d


def check_spectrum(f, d, what="spectrum"):
    """Raise MeasureError unless f rises, is positive and finite, and d is finite and >= 0."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(d, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2:
        raise MeasureError("%s: %d frequencies and %d densities (two or more of each needed)"
                           % (what, f.size, d.size))
    if not np.all(np.isfinite(f)) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("%s: the frequencies are not positive and rising" % what)
    bad = ~np.isfinite(d) | (d < 0)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasureError("%s: density %r at %g Hz is not a finite, non-negative number"
                           % (what, d[k], f[k]))


def _inside(f, f0, what):
    # a relative slack of 1e-9 for the sweep's own end points as ngspice rounds them
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise MeasureError("%s: %g Hz lies outside the sweep, %g to %g Hz"
                           % (what, f0, f[0], f[-1]))
    return min(max(f0, f[0]), f[-1])


def spot_density(f, d, f0, what="spectrum"):
    """The density at f0, interpolated linearly in log f between the sweep's points."""
    check_spectrum(f, d, what)
    f0 = _inside(np.asarray(f, dtype=float), f0, what)
    return float(np.interp(math.log(f0), np.log(f), d))


def band_rms(f, d, f1, f2, what="spectrum"):
    """The rms over [f1, f2]: the square root of the trapezoid integral of the density squared
    over frequency, with the band's ends interpolated in log f. A band that is empty, reversed
    or reaches outside the sweep raises MeasureError."""
    check_spectrum(f, d, what)
    f = np.asarray(f, dtype=float)
    d = np.asarray(d, dtype=float)
    if not f1 < f2:
        raise MeasureError("%s: band %g to %g Hz is empty or reversed" % (what, f1, f2))
    a, b = _inside(f, f1, what), _inside(f, f2, what)
    inner = (f > a) & (f < b)
    ff = np.concatenate(([a], f[inner], [b]))
    dd = np.concatenate(([spot_density(f, d, a, what)], d[inner],
                         [spot_density(f, d, b, what)]))
    s = dd * dd
    return float(math.sqrt(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(ff))))


# ---------------------------------------------------------------------------------- hand

def hand_density(i_out, hi):
    """The hand estimate of an output's white noise density (A/rtHz) at output current i_out
    (A) in range hi: S = 2 q I_out (M (2 (2 / ln K + 4 / ln K^2) + 2) + 1) (module docstring)."""
    _check_range(hi)
    m = MIRROR_RATIO[hi]
    lnk = math.log(K_RATIO)
    s_core_per_2qic = 2 / lnk + 4 / lnk ** 2
    # I_c = I_out / (2 M): M^2 (4 S_core + 4 q IREF) = 2 q I_out M (2 s_core_per_2qic + 2)
    return math.sqrt(2 * Q_E * i_out * (m * (2 * s_core_per_2qic + 2) + 1))


# ---------------------------------------------------------------------------------- estimate

def estimate(header, cells, vdd, hi, workdir):
    """The noise estimate of one range: settle, op, .noise of the four outputs (see the module
    docstring). Returns a dict: i_tran and i_op (the four currents, A), op_dev (the worst
    |i_op / i_tran - 1|), spectra ([(f, density)] a output), spot ({label: A/rtHz, the worst
    output}), rms (A, the worst output over BAND), hand (A/rtHz). Raises NoiseError or
    MeasureError on any failed run or measurement."""
    _check_range(hi)
    tag = "hi" if hi else "lo"
    log = run_deck(settle_deck(header, cells, vdd, hi), "settle_" + tag, workdir)
    i_tran = printed_currents(log, "settling transient, %s range" % tag)
    if not in_range(i_tran, NOMINAL[tag]):
        # a dead or wrong-range generator has a noise of its own, but not the product's
        # (design review R8)
        raise NoiseError("%s range: the settled outputs %s nA lie outside 0.5 to 1.5 x %g nA"
                         % (tag, np.array2string(i_tran * 1e9, precision=4),
                            NOMINAL[tag] * 1e9))
    raw = os.path.join(workdir, "settled.raw")
    nodes = settled_nodes(raw)
    os.replace(raw, os.path.join(workdir, "settled_%s.raw" % tag))
    log = run_deck(noise_deck(header, cells, vdd, hi, nodes), "noise_" + tag, workdir)
    i_op = printed_currents(log, "operating point, %s range" % tag)
    op_dev = float(np.max(np.abs(i_op / i_tran - 1)))
    if op_dev > OP_TOL:
        raise NoiseError("%s range: the operating point's output currents differ from the "
                         "settled transient's by %.3g %% (more than %g %%)"
                         % (tag, 100 * op_dev, 100 * OP_TOL))
    spectra = []
    for k in range(1, N_OUTPUTS + 1):
        path = os.path.join(workdir, "noise_out%d.raw" % k)
        spectra.append(read_spectrum(path))
        os.replace(path, os.path.join(workdir, "noise_%s_out%d.raw" % (tag, k)))
    spot = {label: max(spot_density(f, d, f0) for f, d in spectra) for f0, label in SPOTS}
    rms = max(band_rms(f, d, BAND[0], BAND[1]) for f, d in spectra)
    hand = hand_density(float(np.mean(i_op)), hi)
    at_hand = max(spot_density(f, d, HAND_SPOT) for f, d in spectra)
    if not hand / HAND_FACTOR <= at_hand <= hand * HAND_FACTOR:
        raise NoiseError("%s range: %.3g A/rtHz at %g Hz lies more than a factor of %g from the "
                         "hand estimate %.3g A/rtHz" % (tag, at_hand, HAND_SPOT, HAND_FACTOR, hand))
    return {"i_tran": i_tran, "i_op": i_op, "op_dev": op_dev, "spectra": spectra,
            "spot": spot, "rms": rms, "hand": hand}
