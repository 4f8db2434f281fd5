"""What the bench scripts share: a run's raw file cut into plateaus, the outputs' settled pins
and sink currents, and the printing of figures."""

import os
import re
import subprocess
import sys

import numpy as np

from . import MeasureError
from .raw import read_plot
from .steps import find, plateaus, settled

OUTPUTS = (1, 2, 3, 4)


def raw_path(default_name, argv):
    """The raw file named on the command line, else default_name in $SIGNOFF_DIR."""
    if len(argv) > 1:
        return argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasureError("no raw file named and SIGNOFF_DIR is not set")
    return os.path.join(run_dir, default_name)


class Run:
    """The transient of one bench run, cut into plateaus of its stimuli.

    The whole-generator decks feed the supply through node vsrc, RANGE through node rsrc and
    output k through its source node ck (Vck, behind 1 kOhm to the pin outk), and save v(vsrc),
    v(rsrc), v(c1..c4), v(out1..out4) and i(vc1..vc4); the sink current of output k is -i(Vck)."""

    def __init__(self, path):
        self.plot = read_plot(path, "Transient")
        p = self.plot
        self.t = p.real("time")
        stim = {"vsrc": p.real("v(vsrc)"), "rsrc": p.real("v(rsrc)")}
        for k in OUTPUTS:
            stim["c%d" % k] = p.real("v(c%d)" % k)
        self.plateaus = plateaus(self.t, stim)
        self.vdd = float(stim["vsrc"][-1])
        if not self.vdd > 0:
            raise MeasureError("%s: the supply source ends at %.4g V" % (path, self.vdd))

    def plateau(self, rng, vout, min_length, what):
        """The one plateau with the supply at vdd, RANGE low ('lo') or high ('hi') and all four
        output sources at vout (V)."""
        levels = {"vsrc": self.vdd, "rsrc": 0.0 if rng == "lo" else self.vdd}
        levels.update({"c%d" % k: vout for k in OUTPUTS})
        return find(self.plateaus, min_length, what, **levels)

    def sink(self, k):
        return -self.plot.real("i(vc%d)" % k)

    def pin(self, k):
        return self.plot.real("v(out%d)" % k)

    def ends(self, plat):
        """Pin voltages and sink currents of the four outputs at the plateau's end, unchecked."""
        v = np.array([self.pin(k)[plat.last] for k in OUTPUTS])
        i = np.array([self.sink(k)[plat.last] for k in OUTPUTS])
        return v, i

    def settled_outputs(self, plat, tol_i, what, tol_v=1e-3):
        """Settled (pin voltages, sink currents) of the four outputs on a plateau: current k
        may move by at most tol_i[k] (A; or one tol_i for all) over the settling window, each
        pin voltage by at most tol_v (V)."""
        tol_i = np.broadcast_to(np.asarray(tol_i, dtype=float), (len(OUTPUTS),))
        vs, is_ = [], []
        for n, k in enumerate(OUTPUTS):
            is_.append(settled(self.t, self.sink(k), plat, tol_i[n],
                               "%s, out%d current" % (what, k)))
            vs.append(settled(self.t, self.pin(k), plat, tol_v, "%s, out%d pin" % (what, k)))
        return np.array(vs), np.array(is_)


class Figures:
    """Prints figures as they are made; remembers whether any could not be measured.

    A figure is printed as "name = number" and nothing else takes that form; a figure that
    cannot be measured is not printed, its reason goes to the log, and exit() ends with 1."""

    def __init__(self):
        self.failed = []
        self.values = {}    # name -> value of every figure printed

    def put(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            self.fail(name, MeasureError("value is %r" % value))
            return
        self.values[name] = value
        print("%s = %.6g" % (name, value), flush=True)

    def fail(self, name, err):
        self.failed.append(name)
        # never in the "name = number" form, whatever the message holds
        print(("error: %s not measured: %s" % (name, err)).replace("=", ":"), flush=True)

    def note(self, text):
        # information for the log only: never in the "name = number" form
        print("note: " + text.replace("=", ":"), flush=True)

    def exit(self):
        if self.failed:
            print("error: %d figure(s) not measured: %s"
                  % (len(self.failed), " ".join(self.failed)), flush=True)
            sys.exit(1)
        sys.exit(0)


def post_main(raw_name, measure, range_figures, argv=None, finish=None):
    """The body of a post script: read the run's raw file (raw_name in $SIGNOFF_DIR, or the file
    named on the command line), call measure(run, rng, fig) for the low and then the high range,
    then finish(fig) if given, and exit 1 if any figure could not be measured. range_figures(rng)
    names the figures that a failure of that range leaves unmeasured."""
    argv = sys.argv if argv is None else argv
    fig = Figures()
    try:
        run = Run(raw_path(raw_name, argv))
    except MeasureError as e:
        fig.fail(" ".join(range_figures(r) for r in ("lo", "hi")), e)
        fig.exit()
    for rng in ("lo", "hi"):
        try:
            measure(run, rng, fig)
        except MeasureError as e:
            fig.fail(range_figures(rng), e)
    if finish is not None:
        finish(fig)
    fig.exit()


# ---------------------------------------------------------------- command benches
def command_fail(bench, msg):
    """A command bench's failure: its message on stderr and a non-zero exit."""
    print("%s: %s" % (bench, msg), file=sys.stderr)
    sys.exit(1)


def command_env(bench, name):
    """A variable that signoff sets for a command bench; a missing one fails the bench."""
    v = os.environ.get(name)
    if v is None or v == "":
        command_fail(bench, "%s is not set (run through signoff)" % name)
    return v


def command_workdir(wdir, root):
    """Prepare a command bench's run folder: netlist/ linked to the project's, so that decks may
    include netlist/biasgen.spice, and a .spiceinit for one thread and the kit's models."""
    link = os.path.join(wdir, "netlist")
    if not os.path.exists(link):
        os.symlink(os.path.join(root, "netlist"), link)
    with open(os.path.join(wdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def command_deck(bench, deck, name, cwd, timeout=600):
    """Write deck to cwd/name.sp, run it in ngspice batch mode with its log in cwd/name.log, and
    return its standard output; a non-zero exit, a time-out or a log naming an error, a fatal
    error, an aborted analysis or a time step too small fails the bench."""
    path = os.path.join(cwd, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    try:
        r = subprocess.run(["ngspice", "-b", path], cwd=cwd, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        command_fail(bench, "ngspice %s: timed out after %d s" % (name, timeout))
    with open(os.path.join(cwd, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    bad = re.search(r"(?im)^.*(error|fatal|aborted|timestep too small).*$", r.stdout + r.stderr)
    if r.returncode != 0 or bad:
        command_fail(bench, "ngspice %s: %s" % (name, bad.group(0).strip() if bad
                                                else "exit %d" % r.returncode))
    return r.stdout


def logical_lines(text):
    """A SPICE netlist's lines with each '+' continuation joined to the line it continues."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out
