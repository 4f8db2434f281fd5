"""Figures of the array bench (benches/array.sp): each range's compliance figures, as the
compliance bench's, and compliance_pct, the worse of the two."""

from . import MeasureError
from .bench import post_main
from .compliance import measure

RANGE_ERR = ("err_lo_pct", "err_hi_pct")


def worst(fig):
    """compliance_pct: the worse range's error; none if either range gave no figure."""
    if all(name in fig.values for name in RANGE_ERR):
        fig.put("compliance_pct", max(fig.values[name] for name in RANGE_ERR))
    else:
        fig.fail("compliance_pct", MeasureError("a range gave no compliance figure"))


def main(argv=None):
    """python3 -m measure.array [RAW]      (default: $SIGNOFF_DIR/array.raw)"""
    post_main("array.raw", measure, lambda rng: "err_%s_pct compliance_pct" % rng, argv, worst)


if __name__ == "__main__":
    main()
