"""Command line of the model.

    python3 -m model current --corner tt --vdd 0.8 --temp 27 --vout 0.5 --range lo
        one output's current (nA) at that point, from model/params/CORNER.json
    python3 -m model params --from build/signoff/biasgen/spec/model
        make model-params: each corner's params.json of a model bench run, kept in model/params/
    python3 -m model show --corner tt
        the corner's parameters with their units and runs
    python3 -m model records --out doc/runs/model_grid.txt
        make model-records: the accuracy grid with mismatch, and the yield against temperature
"""

import argparse
import sys

from .equations import PARAMS, ModelError, output_current
from . import params as params_mod


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what", required=True)
    c = sub.add_parser("current", help="one output's current at a point")
    c.add_argument("--corner", required=True)
    c.add_argument("--vdd", type=float, required=True, help="supply, V")
    c.add_argument("--temp", type=float, required=True, help="temperature, C")
    c.add_argument("--vout", type=float, required=True, help="output voltage, V")
    c.add_argument("--range", choices=("lo", "hi"), required=True)
    c.add_argument("--params", default=params_mod.PARAM_DIR, help="parameter folder")
    p = sub.add_parser("params", help="keep a model bench run's parameters")
    p.add_argument("--from", dest="src", required=True, help="the run's spec/model folder")
    p.add_argument("--to", default=params_mod.PARAM_DIR)
    s = sub.add_parser("show", help="a corner's parameters")
    s.add_argument("--corner", required=True)
    s.add_argument("--params", default=params_mod.PARAM_DIR)
    r = sub.add_parser("records", help="the long records of the model")
    r.add_argument("--out", required=True)
    r.add_argument("--params", default=params_mod.PARAM_DIR)
    a = ap.parse_args(argv)
    try:
        if a.what == "current":
            if not 0.6 <= a.vdd <= 1.0 or not -10 <= a.temp <= 80 or not 0 <= a.vout <= a.vdd:
                raise ModelError("the model covers 0.6 to 1.0 V, -10 to 80 C and 0 V to VDD at "
                                 "the output")
            rec = params_mod.load(a.corner, a.params)
            i = output_current(rec["params"], a.vdd, a.temp, a.vout, a.range)
            print("%.6g nA  (model, corner %s, %g V, %g C, output at %g V, %s range)"
                  % (i * 1e9, a.corner, a.vdd, a.temp, a.vout, a.range))
        elif a.what == "params":
            for name in params_mod.collect(a.src, a.to):
                print("model/params/%s.json" % name)
        elif a.what == "show":
            rec = params_mod.load(a.corner, a.params)
            print("# %s" % rec.get("generated_by", "?"))
            for q in PARAMS:
                print("%-9s = %-13.6g %-6s from %s (%s)" % (q.name, rec["params"][q.name],
                                                             q.unit, q.run, q.how))
        else:
            from .records import write_records
            write_records(a.out, a.params)
    except ModelError as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
