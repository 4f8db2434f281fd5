#!/usr/bin/env python3
"""noise: output current noise of the whole generator, low and high range, as an estimate from
ngspice's `.noise` (model/noise.py: settle from a supply ramp, op from its node voltages, .noise).

Prints, per range r (lo, hi), in pA/rtHz: in_r_10hz_pa, in_r_1khz_pa, in_r_100khz_pa (the worst
of the four outputs at each spot), in_r_rms_pa (pA rms over 1 Hz to 100 kHz, the worst output),
in_r_hand_pa (the hand estimate of the white part), iout_r_na (output 1 at the operating point)
and op_vs_tran_r_pct (the operating point's output currents against the settled transient's).
Any failed simulation or measurement exits non-zero.
"""

import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure import MeasureError  # noqa: E402
from measure.bench import command_env, command_fail, command_workdir  # noqa: E402
from model.equations import ModelError  # noqa: E402
from model.noise import BAND, SPOTS, estimate  # noqa: E402

BLOCKS = ("ptat_core", "startup", "range_sel", "mirror_array")


def fail(msg):
    command_fail("noise", msg)


def env(name):
    return command_env("noise", name)


def hz(f):
    """1 Hz, 100 kHz, 1 MHz."""
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if f >= scale:
            return "%g %s" % (f / scale, unit)
    return "%g Hz" % f


def netlist_kinds(path):
    """{block: 'extracted' or 'schematic'} from the cells netlist's heading of each block
    ("* NAME" or "* NAME, extracted by Magic"); a block without a heading fails."""
    with open(path) as f:
        text = f.read()
    kinds = {}
    for b in BLOCKS:
        m = re.search(r"(?m)^\*\s*%s(,\s*extracted\b.*)?\s*$" % b, text)
        if not m or not re.search(r"(?mi)^\.subckt\s+%s\s" % b, text):
            fail("no block %s (heading and .subckt) in %s" % (b, path))
        kinds[b] = "extracted" if m.group(1) else "schematic"
    return kinds


def main():
    header = env("SIGNOFF_HEADER")
    cells = env("SIGNOFF_NETLIST")
    wdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    kinds = netlist_kinds(cells)
    command_workdir(wdir, ROOT)

    results = {}
    for hi in (0, 1):
        try:
            results[hi] = estimate(header, cells, vdd, hi, wdir)
        except (ModelError, MeasureError) as e:
            fail(str(e))

    sch = [b for b in BLOCKS if kinds[b] == "schematic"]
    ext = [b for b in BLOCKS if kinds[b] == "extracted"]
    print("Output current noise: an estimate from ngspice .noise (small-signal, at the operating "
          "point; ngspice has no noise in transient) of the generator with %s as schematic%s; "
          "rms over the band %s to %s."
          % (", ".join(sch) or "no block", (" and %s extracted" % ", ".join(ext)) if ext else "",
             hz(BAND[0]), hz(BAND[1])))
    print("band_f1_hz = %g" % BAND[0])
    print("band_f2_hz = %g" % BAND[1])
    for hi in (0, 1):
        r, res = ("hi" if hi else "lo"), results[hi]
        for _, label in SPOTS:
            print("in_%s_%s_pa = %.4g" % (r, label, res["spot"][label] * 1e12))
        print("in_%s_rms_pa = %.4g" % (r, res["rms"] * 1e12))
        print("in_%s_hand_pa = %.4g" % (r, res["hand"] * 1e12))
        print("iout_%s_na = %.6g" % (r, res["i_op"][0] * 1e9))
        print("op_vs_tran_%s_pct = %.4g" % (r, 100 * res["op_dev"]))


if __name__ == "__main__":
    main()
