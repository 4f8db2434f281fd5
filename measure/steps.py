"""Plateaus of a stepped transient, and their settled values.

A bench holds its stimuli (supply, RANGE and output sources, all ideal PWL nodes) constant for a
while, then steps them.
"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError

SETTLE_WINDOW = 10e-6   # s: the stretch at the end of a plateau over which settling is checked


@dataclass(frozen=True)
class Plateau:
    start: float        # s: first sample at these levels
    end: float          # s: last sample at these levels
    first: int          # sample index of start
    last: int           # sample index of end
    levels: dict        # stimulus name -> level (V)

    def length(self):
        return self.end - self.start


def plateaus(t, stimuli, tol=1e-9):
    """The plateaus of the stimuli (dict name -> array over t), in time order: maximal
    intervals over which every stimulus stays at one level. Samples whose
    stimuli differ from the previous sample's by more than tol (V) start a new plateau; ramps
    and edges become runs of short plateaus, which callers skip by length."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("plateaus: a time vector of at least 2 samples is needed")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("plateaus: the time vector is not finite and non-decreasing")
    if not stimuli:
        raise MeasureError("plateaus: no stimulus given")
    names = list(stimuli)
    s = np.vstack([np.asarray(stimuli[n], dtype=float) for n in names])
    if s.shape[1] != t.size:
        raise MeasureError("plateaus: stimuli and time differ in length")
    if not np.all(np.isfinite(s)):
        raise MeasureError("plateaus: a stimulus is NaN or inf")
    change = np.any(np.abs(np.diff(s, axis=1)) > tol, axis=0)
    cuts = np.flatnonzero(change) + 1
    starts = np.concatenate(([0], cuts))
    ends = np.concatenate((cuts - 1, [t.size - 1]))
    out = []
    for a, b in zip(starts, ends):
        out.append(Plateau(float(t[a]), float(t[b]), int(a), int(b),
                           {n: float(s[k, b]) for k, n in enumerate(names)}))
    return out


def find(plist, min_length, what, **levels):
    """The one plateau at least min_length long whose stimuli are at the given levels
    (within 1 uV); none or several fail."""
    hits = [p for p in plist if p.length() >= min_length
            and all(abs(p.levels[k] - v) <= 1e-6 for k, v in levels.items())]
    if len(hits) != 1:
        raise MeasureError("%s: %d plateaus of at least %.3g s at %s (one needed)"
                           % (what, len(hits), min_length,
                              ", ".join("%s %.4g V" % kv for kv in levels.items())))
    return hits[0]


def settled(t, x, plateau, tol, what, window=SETTLE_WINDOW):
    """Value of x at the end of the plateau, if x moves by at most tol (its spread, max - min)
    over the last `window` seconds of the plateau; else fails as unsettled."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if plateau.length() < window:
        raise MeasureError("%s: the plateau %.4g to %.4g s is shorter than the %.3g s settling "
                           "window" % (what, plateau.start, plateau.end, window))
    seg = slice(plateau.first, plateau.last + 1)
    ts, xs = t[seg], x[seg]
    keep = ts >= plateau.end - window
    if np.count_nonzero(keep) < 3:
        raise MeasureError("%s: %d samples in the last %.3g s of the plateau, at least 3 needed"
                           % (what, np.count_nonzero(keep), window))
    xw = xs[keep]
    if not np.all(np.isfinite(xw)):
        raise MeasureError("%s: NaN or inf on the plateau ending at %.4g s" % (what, plateau.end))
    spread = float(xw.max() - xw.min())
    if not spread <= tol:
        raise MeasureError("%s: not settled: moves by %.3g over the last %.3g s before %.4g s "
                           "(at most %.3g allowed)" % (what, spread, window, plateau.end, tol))
    return float(xw[-1])
