"""Figures of the compliance bench (benches/compliance.sp), from the raw file it writes."""


from . import MeasureError
from .bench import OUTPUTS, post_main
from .iv import NOMINAL, worst_compliance_pct
from .steps import SETTLE_WINDOW, settled

V_REF = 0.5          # V: source level of the reference plateau
V_LOW = 0.25         # V: source level of the compliance plateau
SETTLE = 1e-3        # most a current may move over the settling window, x nominal
BOTTOM = ["v(xdut.xarr.n%d_0)" % k for k in OUTPUTS]   # drain of each output's first bottom
SETTLE_VDS = 1e-4    # V: most a bottom VDS may move over the settling window


def measure(run, rng, fig):
    """One range's figures: the four settled sink currents with the sources at 0.5 V
    (i1_lo_na ...) and at 0.25 V (i1_lo_250mv_na ...), and err_<rng>_pct, the largest
    100 |I(0.25 V) - I(0.5 V)| / I(0.5 V) over the outputs, or 100 if any of those currents lies
    outside 0.5 to 1.5 x the range's nominal; such an output fails the figure at once, settled
    or not. The pins sit 1 kOhm x I below their sources (0.2 mV low, 2 mV high), so the low
    step is at or just under 250 mV."""
    nominal = NOMINAL[rng]
    p_ref = run.plateau(rng, V_REF, SETTLE_WINDOW, "%s range, outputs at %.3g V" % (rng, V_REF))
    p_low = run.plateau(rng, V_LOW, SETTLE_WINDOW, "%s range, outputs at %.3g V" % (rng, V_LOW))
    v_ref, i_ref = run.ends(p_ref)
    v_low, i_low = run.ends(p_low)
    err, worst = worst_compliance_pct(i_low, i_ref, nominal)
    if worst is not None:
        # in range: the figure stands only on settled plateaus, each current moving by less
        # than 0.1 % of nominal over the last 10 us
        tol = SETTLE * nominal
        v_ref, i_ref = run.settled_outputs(p_ref, tol, "%s range at %.3g V" % (rng, V_REF))
        v_low, i_low = run.settled_outputs(p_low, tol, "%s range at %.3g V" % (rng, V_LOW))
        err, worst = worst_compliance_pct(i_low, i_ref, nominal)
    for n, k in enumerate(OUTPUTS):
        fig.put("i%d_%s_na" % (k, rng), 1e9 * i_ref[n])
    for n, k in enumerate(OUTPUTS):
        fig.put("i%d_%s_250mv_na" % (k, rng), 1e9 * i_low[n])
    fig.put("err_%s_pct" % rng, err)
    if worst is None:
        fig.note("%s range: an output lies outside 0.5 to 1.5 x %.3g A, so the figure is the "
                 "failing 100" % (rng, nominal))
        return
    fig.note("%s range: worst out%d, pins %.4f V and %.4f V, plateaus ending %.4g s and "
             "%.4g s" % (rng, OUTPUTS[worst], v_ref[worst], v_low[worst], p_ref.end, p_low.end))
    try:
        bottom(run, rng, p_ref, p_low, fig)
    except MeasureError as e:
        # VDS is printed for the review, judged by no row: it never voids the run's figures
        fig.note("%s range: bottom-unit VDS not measured: %s" % (rng, e))


def bottom(run, rng, p_ref, p_low, fig):
    """Least bottom-unit VDS over the four outputs in mV at each plateau, at 0.5 V
    (vds_bot_lo_mv ...) and 0.25 V (vds_bot_lo_250mv_mv ...) (design review R4), from the drains
    of each output's first bottom unit, v(xdut.xarr.n1_0) ... (the mirror array's node names;
    the bottom's source is VSS). Called only when the range's outputs are in range. No row
    judges it: a run without those nodes prints a note instead, and so does the caller when
    VDS is unsettled."""
    have = [n for n in BOTTOM if n in run.plot]
    if not have:
        fig.note("%s range: no bottom-unit drain saved (%s ...): VDS not printed"
                 % (rng, BOTTOM[0]))
        return
    if len(have) != len(BOTTOM):
        raise MeasureError("the run saved %d of the %d bottom-unit drains" % (len(have),
                                                                            len(BOTTOM)))
    for plat, suffix in ((p_ref, ""), (p_low, "_250mv")):
        vds = [settled(run.t, run.plot.real(n), plat, SETTLE_VDS, "%s range %s" % (rng, n))
               for n in BOTTOM]
        fig.put("vds_bot_%s%s_mv" % (rng, suffix), 1e3 * min(vds))


def main(argv=None):
    """python3 -m measure.compliance [RAW]      (default: $SIGNOFF_DIR/compliance.raw)"""
    post_main("compliance.raw", measure, lambda rng: "err_%s_pct" % rng, argv)


if __name__ == "__main__":
    main()
