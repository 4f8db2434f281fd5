"""Figures of the output-resistance bench (benches/rout.sp), from the raw file it writes."""


import numpy as np

from . import MeasureError
from .bench import OUTPUTS, post_main
from .iv import FAIL_ROUT, NOMINAL, in_range, least_rout
from .steps import SETTLE_WINDOW

V0 = 0.4                                  # V: where rout is taken
STEPS = ((0.05, ""), (0.025, "_25mv"))    # half step (V), figure-name suffix
RELTOL, ABSTOL = 1e-6, 1e-15              # the deck's .options
RESOLUTION = 10                           # x the solver's error on a current change
SETTLE_BASE = 1e-3                        # x nominal: the 0.4 V plateau
SETTLE_STEP = 1e-2                        # x |dI|: each step plateau
SETTLE_PIN = 1e-5                         # V: pin voltage on a step plateau


def measure(run, rng, fig):
    """One range's figures: the four settled sink currents at 0.4 V (i1_lo_na ...), and the
    least output resistance at 0.4 V in MOhm, dV/dI from pin voltages and sink currents between
    the settled steps at 0.4 V -+ 50 mV (rout_<rng>_mohm) and -+ 25 mV (rout_<rng>_25mv_mohm);
    0 if any of those currents lies outside 0.5 to 1.5 x the range's nominal, settled or not
    (design review R8, R9). Both step sizes are printed, since they should agree within 10 %
    (R9)."""
    nominal = NOMINAL[rng]
    what = "%s range at %.3g V" % (rng, V0)
    p0 = run.plateau(rng, V0, SETTLE_WINDOW, what)
    v0, i0 = run.ends(p0)
    if in_range(i0, nominal):
        v0, i0 = run.settled_outputs(p0, SETTLE_BASE * nominal, what)
    for n, k in enumerate(OUTPUTS):
        fig.put("i%d_%s_na" % (k, rng), 1e9 * i0[n])
    for half, suffix in STEPS:
        name = "rout_%s%s_mohm" % (rng, suffix)
        if not in_range(i0, nominal):
            fig.put(name, FAIL_ROUT)
            fig.note("%s: an output at 0.4 V lies outside 0.5 to 1.5 x %.3g A: failing 0"
                     % (name, nominal))
            continue
        try:
            pm = run.plateau(rng, V0 - half, SETTLE_WINDOW, "%s range at %.4g V" % (rng, V0 - half))
            pp = run.plateau(rng, V0 + half, SETTLE_WINDOW, "%s range at %.4g V" % (rng, V0 + half))
            vm, im = run.ends(pm)
            vp, ip = run.ends(pp)
            # refused: a current change not above ten times the solver's error on the two
            # currents, 10 (1e-6 (|I-| + |I+|) + 2e-15) A
            res = RESOLUTION * (RELTOL * (np.abs(im) + np.abs(ip)).max() + 2 * ABSTOL)
            rout, least = least_rout(vm, im, vp, ip, nominal, resolution=res)
            if least is None:
                fig.put(name, FAIL_ROUT)
                fig.note("%s: a stepped output lies outside 0.5 to 1.5 x %.3g A: failing 0"
                         % (name, nominal))
                continue
            # in range: the figure stands only on settled steps, each current moving by less
            # than 1 % of its output's current change over the last 10 us
            tol = SETTLE_STEP * np.abs(ip - im)
            run.settled_outputs(pm, tol, "%s, step to %.4g V" % (name, V0 - half), SETTLE_PIN)
            run.settled_outputs(pp, tol, "%s, step to %.4g V" % (name, V0 + half), SETTLE_PIN)
        except MeasureError as e:
            fig.fail(name, e)
            continue
        fig.put(name, rout / 1e6)
        fig.note("%s: least out%d, pins %.5f V and %.5f V, currents %.6g A and %.6g A"
                 % (name, OUTPUTS[least], vm[least], vp[least], im[least], ip[least]))


def main(argv=None):
    """python3 -m measure.rout [RAW]      (default: $SIGNOFF_DIR/rout.raw)"""
    post_main("rout.raw", measure, lambda rng: "rout_%s_mohm rout_%s_25mv_mohm" % (rng, rng), argv)


if __name__ == "__main__":
    main()
