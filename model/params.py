"""Fitted parameters of one corner, as the model bench prints them and make model-params keeps
them in model/params/CORNER.json (generated; never typed in).

A file holds {"generated_by": str, "corner": {...}, "params": {name: number}, "spread": {...}}.
"""

import json
import os

from .equations import ModelError, check_params

HERE = os.path.dirname(os.path.abspath(__file__))
PARAM_DIR = os.path.join(HERE, "params")


def corners(param_dir=PARAM_DIR):
    """The corners that have a parameter file, sorted by name."""
    if not os.path.isdir(param_dir):
        raise ModelError("no parameter folder %s (make model-params)" % param_dir)
    return sorted(f[:-5] for f in os.listdir(param_dir) if f.endswith(".json"))


def load(corner, param_dir=PARAM_DIR):
    """The parameter record of a corner; ModelError if it is missing, garbled or incomplete."""
    path = os.path.join(param_dir, corner + ".json")
    if not os.path.isfile(path):
        raise ModelError("no parameters for corner %r: %s is missing (make model-params)"
                         % (corner, path))
    try:
        with open(path) as f:
            rec = json.load(f)
    except (OSError, ValueError) as e:
        raise ModelError("%s is not a readable parameter file: %s" % (path, e))
    if not isinstance(rec, dict) or not isinstance(rec.get("params"), dict):
        raise ModelError("%s has no 'params' table" % path)
    check_params(rec["params"])
    return rec


def collect(src, dst=PARAM_DIR):
    """Keep each corner's params.json of a model bench run (src/CORNER/params.json) as
    dst/CORNER.json, marked as generated; returns the corners. A corner folder without its file,
    or a file that does not load, fails the whole collection and writes nothing."""
    if not os.path.isdir(src):
        raise ModelError("%s: no model bench run (signoff run, then make model-params)" % src)
    recs = {}
    for name in sorted(os.listdir(src)):
        path = os.path.join(src, name, "params.json")
        if not os.path.isdir(os.path.join(src, name)):
            continue
        if not os.path.isfile(path):
            raise ModelError("%s is missing: the model bench failed at %s" % (path, name))
        try:
            with open(path) as f:
                rec = json.load(f)
        except (OSError, ValueError) as e:
            raise ModelError("%s: %s" % (path, e))
        if not isinstance(rec, dict) or not isinstance(rec.get("params"), dict):
            raise ModelError("%s has no 'params' table" % path)
        check_params(rec["params"])
        corner = rec.get("corner", {}).get("name")
        if corner != name:
            raise ModelError("%s names corner %r" % (path, corner))
        rec["generated_by"] = ("make model-params (python3 -m model params) from %s: the model "
                               "bench's fit at corner %s; do not edit" % (path, name))
        recs[name] = rec
    if not recs:
        raise ModelError("%s: no corner folder" % src)
    os.makedirs(dst, exist_ok=True)
    for name, rec in recs.items():
        with open(os.path.join(dst, name + ".json"), "w") as f:
            json.dump(rec, f, indent=1, sort_keys=True)
            f.write("\n")
    return list(recs)
