"""Mismatch spread and yield of the model.

The spread comes from a mismatch run of the whole generator (make model-spread: bench accuracy at
tt, 0.8 V, 27 C, outputs at 0.5 V, N fixed-seed samples with every device mismatched, recorded
in doc/runs/mismatch_ranges.txt). Each chip's output k carries

    I_k = I_model (1 + a) (1 + b_k),   a ~ N(0, sigma_abs),  b_k ~ N(0, sigma_oo)

a the chip's common error (core, IREF mirror, reference leg) and b_k the output's own (its ten
stacks against the others). sigma_abs is the spread of a sample's mean output over the samples,
sigma_oo the spread of each output about its sample's mean, both relative, per range.

A chip meets the 35 % window when all four outputs stay within 0.65 to 1.35 x nominal at every
point of the operating range (0.7 to 0.9 V, 0 to 70 C, outputs at 0.5 V): since a and b_k are
fixed per chip, that holds when f_k = (1 + a)(1 + b_k) lies in [0.65 / m_min, 1.35 / m_max], m
being the model's current over nominal at the points. The yield integrates that over a.
"""

import math
import os

import numpy as np

from .equations import NOMINAL, ModelError, output_current

RECORD = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "doc", "runs", "mismatch_ranges.txt")
WINDOW = 0.35
GRID_VDD = (0.7, 0.75, 0.8, 0.85, 0.9)
GRID_TEMP = (0, 10, 20, 27, 35, 45, 55, 62, 70)
MIN_SAMPLES = 10


def read_samples(path=RECORD):
    """The per-sample table of a spread record: a list of {"lo": [4 currents], "hi": [...]},
    in nA. Lines '# sample seed i1_lo_na .. i4_lo_na i1_hi_na .. i4_hi_na' head the table."""
    if not os.path.isfile(path):
        raise ModelError("%s: no spread record (make model-spread)" % path)
    with open(path, errors="replace") as f:
        lines = f.read().splitlines()
    head = [k for k, l in enumerate(lines) if l.startswith("# sample seed i1_lo_na")]
    if len(head) != 1:
        raise ModelError("%s: no sample table (its header line is missing)" % path)
    rows = []
    for line in lines[head[0] + 1:]:
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("FAILED"):
            raise ModelError("%s: the record says its run failed" % path)
        tok = line.split()
        if len(tok) != 10:
            raise ModelError("%s: garbled sample line %r" % (path, line))
        try:
            vals = [float(t) for t in tok[2:]]
        except ValueError:
            raise ModelError("%s: garbled sample line %r" % (path, line))
        if not all(math.isfinite(v) and v > 0 for v in vals):
            raise ModelError("%s: a sample has no current: %r" % (path, line))
        rows.append({"lo": vals[:4], "hi": vals[4:]})
    if len(rows) < MIN_SAMPLES:
        raise ModelError("%s: %d samples, at least %d needed" % (path, len(rows), MIN_SAMPLES))
    return rows


def sigmas(samples, rng):
    """(sigma_abs, sigma_oo), relative, of one range over the samples."""
    x = np.array([s[rng] for s in samples], dtype=float)
    if x.ndim != 2 or x.shape[1] != 4 or x.shape[0] < 2:
        raise ModelError("spread: need at least two samples of four outputs")
    mean_k = x.mean(axis=1)
    sigma_abs = float(np.std(mean_k / mean_k.mean(), ddof=1))
    dev = x / mean_k[:, None] - 1
    # four outputs about their own mean keep 3 of 4 degrees of freedom
    sigma_oo = float(math.sqrt(np.sum(dev ** 2) / (x.shape[0] * 3)))
    return sigma_abs, sigma_oo


def spread_record(path=RECORD):
    """The 'spread' table a parameter file carries, in %."""
    samples = read_samples(path)
    out = {"samples": len(samples)}
    for r in ("lo", "hi"):
        a, o = sigmas(samples, r)
        out["sigma_abs_%s_pct" % r] = 100 * a
        out["sigma_oo_%s_pct" % r] = 100 * o
    rel = os.path.relpath(path, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    out["source"] = "%s: %d fixed-seed mismatch samples at tt (schematic core, extracted array)" % (
        rel, len(samples))
    return out


def _phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def window_yield(m_min, m_max, sigma_abs, sigma_oo, outputs=4, window=WINDOW, n=2001):
    """The share of chips whose outputs all stay within 1 +- window of nominal at every point,
    the model's currents over nominal spanning m_min to m_max."""
    if m_min <= 0 or m_max < m_min:
        raise ModelError("yield: model currents over nominal %g to %g" % (m_min, m_max))
    if sigma_abs < 0 or sigma_oo < 0:
        raise ModelError("yield: negative sigma")
    lo, hi = (1 - window) / m_min, (1 + window) / m_max
    if lo >= hi:
        return 0.0
    if sigma_abs == 0 and sigma_oo == 0:
        return 1.0 if lo <= 1 <= hi else 0.0
    sa = max(sigma_abs, 1e-12)
    a = np.linspace(-8 * sa, 8 * sa, n)
    w = np.exp(-0.5 * (a / sa) ** 2)
    w /= w.sum()
    p = np.empty_like(a)
    for k, ak in enumerate(a):
        if 1 + ak <= 0:
            p[k] = 0.0
            continue
        if sigma_oo == 0:
            p[k] = 1.0 if lo <= 1 + ak <= hi else 0.0
        else:
            b_lo, b_hi = lo / (1 + ak) - 1, hi / (1 + ak) - 1
            p[k] = (_phi(b_hi / sigma_oo) - _phi(b_lo / sigma_oo)) ** outputs
    return float(np.sum(w * p))


def current_span(params, rng, vdds=GRID_VDD, temps=GRID_TEMP, vout=0.5):
    """(m_min, m_max): the model's output over nominal across the operating range."""
    m = [output_current(params, v, t, vout, rng) / NOMINAL[rng] for v in vdds for t in temps]
    return min(m), max(m)


def chip_yield(rec, rng):
    """The yield of one corner's parameter record (model.params.load) in range rng, 0 to 1."""
    sp = rec.get("spread")
    if not isinstance(sp, dict):
        raise ModelError("the parameter record has no spread table")
    try:
        sa = sp["sigma_abs_%s_pct" % rng] / 100
        so = sp["sigma_oo_%s_pct" % rng] / 100
    except KeyError as e:
        raise ModelError("the spread table has no %s" % e)
    m_min, m_max = current_span(rec["params"], rng)
    return window_yield(m_min, m_max, sa, so)

