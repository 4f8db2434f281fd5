"""Figures of the array bench (benches/array.sp): each range's compliance figures, as the
compliance bench's, and compliance_pct, the worse of the two."""

import sys

from . import MeasureError
from .bench import Figures, Run, raw_path
from .compliance import measure


class _Worst(Figures):
    """Figures that also remember the two ranges' compliance errors."""

    def __init__(self):
        super().__init__()
        self.err = {}

    def put(self, name, value):
        super().put(name, value)
        if name in ("err_lo_pct", "err_hi_pct"):
            self.err[name] = float(value)


def main(argv=None):
    """python3 -m measure.array [RAW]      (default: $SIGNOFF_DIR/array.raw)"""
    argv = sys.argv if argv is None else argv
    fig = _Worst()
    try:
        run = Run(raw_path("array.raw", argv))
    except MeasureError as e:
        fig.fail("compliance_pct", e)
        fig.exit()
    for rng in ("lo", "hi"):
        try:
            measure(run, rng, fig)
        except MeasureError as e:
            fig.fail("err_%s_pct" % rng, e)
    if len(fig.err) == 2:
        fig.put("compliance_pct", max(fig.err.values()))
    else:
        fig.fail("compliance_pct", MeasureError("a range gave no compliance figure"))
    fig.exit()


if __name__ == "__main__":
    main()
