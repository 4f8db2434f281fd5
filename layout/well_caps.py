"""The drawn islands' areas and perimeters, and the capacitance that Magic extracts between the
blocks' port nets, for the well-capacitance record (design review R18, R35).

    python3 layout/well_caps.py islands     the p-well islands on port nets: the array's REF and
                                            REF9, the start-up's NG (drawn), the core's NG (not
                                            drawn: the estimate below); area (um2), perimeter (um)
    python3 layout/well_caps.py extracted NETLIST    the array's extracted capacitance of each
                                            port-net pair (fF)
    python3 layout/well_caps.py record ARRAY STARTUP KITLOG WELLS
        the record: the kit's junction (KITLOG, the well_cap bench's log) against what the
        extractions ARRAY and STARTUP carry, and the remainder that WELLS
        (netlist/well_parasitics.spice) must hold for REF, REF9, the start-up's NG island (CDNGS)
        and the core's NG estimate (CDNG) within 5 %; exits 1 where it does not
"""

import os
import re
import sys
from collections import defaultdict

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mirror_array import HOLES  # noqa: E402
from startup import ISLANDS  # noqa: E402

# the core's NG well, not drawn yet: the pair, 9 units of W/L 24/6 (the estimate of 2200 um2 and
# 320 um less the some 24 um2 that it held for the start-up's replica, drawn now)
CORE_NG = (2176.0, 320.0)

PAIRS = [("REF", "VDD"), ("REF9", "VDD"), ("VSS", "VDD"), ("IBIAS", "VDD"), ("IREF", "REF")]
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def island(name, holes=HOLES):
    """(area um2, perimeter um) of an island: the union of its rectangles in holes."""
    rects = [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in holes[name]]
    union = gdstk.boolean(rects[:1], rects[1:], "or") if len(rects) > 1 else rects
    if len(union) != 1:
        raise SystemExit("well_caps: island %s is %d pieces, not one" % (name, len(union)))
    pts = union[0].points
    perim = sum(((pts[k - 1][0] - x) ** 2 + (pts[k - 1][1] - y) ** 2) ** 0.5
                for k, (x, y) in enumerate(pts))
    return union[0].area(), perim


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise SystemExit("well_caps: cannot read the value %r" % text)
    unit = m[2].lower()
    if unit.startswith("meg"):
        return float(m[1]) * 1e6
    return float(m[1]) * UNITS.get(unit[:1], 1.0)


def extracted(path, cell="mirror_array"):
    """Sum of the capacitors between each pair of nets of the cell's subcircuit (F)."""
    total, inside, seen = defaultdict(float), False, 0
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok[:2] == [".subckt", cell]:
                inside = True
            elif inside and tok[:1] == [".ends"]:
                inside = False
            elif inside and tok and tok[0][0] in "Cc":
                total[frozenset((tok[1], tok[2]))] += value(tok[3])
                seen += 1
    if seen == 0:
        raise SystemExit("well_caps: no capacitor of %s in %s" % (cell, path))
    return total


def figures(path):
    """The "name = number" lines of a run log."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.fullmatch(r"([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*", line)
            if m:
                out[m[1]] = float(m[2])
    return out


def schematic_caps(path):
    """Capacitor values (F) of the well_parasitics subcircuit, by name."""
    out = {}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok and tok[0].upper().startswith("CD") and len(tok) >= 4:
                out[tok[0].upper()] = value(tok[3])
    return out


def record(netlist, startup, kitlog, wells):
    total = extracted(netlist)
    su = extracted(startup, "startup")
    kit = figures(kitlog)
    sch = schematic_caps(wells)
    bad = 0
    for net, fig, cap, ext_caps, where in (
            ("REF", "c_ref_ff", "CDREF", total, "the array's island"),
            ("REF9", "c_ref9_ff", "CDR9", total, "the array's island"),
            ("NG", "c_ngs_ff", "CDNGS", su, "the start-up's island"),
            ("NG", "c_ng_ff", "CDNG", None, "the core's well (not drawn: an estimate)")):
        if fig not in kit or cap not in sch:
            raise SystemExit("well_caps: %s missing (%s, %s)" % (fig if fig not in kit else cap,
                                                                 kitlog, wells))
        ext = 1e15 * ext_caps[frozenset((net, "VDD"))] if ext_caps is not None else 0.0
        rest = kit[fig] - ext
        have = 1e15 * sch[cap]
        ok = abs(have - rest) <= 0.05 * rest
        bad += not ok
        print("%s, %s: kit junction %.1f fF, extracted %s-VDD %.1f fF (%.2f of it), "
              "remainder %.1f fF; %s in the top %.1f fF: %s"
              % (net, where, kit[fig], net, ext, ext / kit[fig], rest, cap, have,
                 "agrees" if ok else "DIFFERS by over 5 %"))
    ext_ref = sum(v for k, v in total.items() if "REF" in k and "REF9" not in k)
    print("REF, every extracted capacitor on it: %.1f fF (%.1f fF of it to IREF, beside the MIM)"
          % (1e15 * ext_ref, 1e15 * total[frozenset(("IREF", "REF"))]))
    print("deep n-well to substrate (VDD-VSS), extracted: %.1f fF"
          % (1e15 * total[frozenset(("VSS", "VDD"))]))
    return 1 if bad else 0


def main(argv):
    if argv[1:2] == ["islands"]:
        for name, key in (("REF", "ref"), ("REF9", "r9")):
            a, p = island(name)
            print("a_%s = %.1f" % (key, a))
            print("p_%s = %.1f" % (key, p))
        a, p = island("NG", {"NG": [ISLANDS["NG"]]})
        print("a_ngs = %.1f" % a)
        print("p_ngs = %.1f" % p)
        print("a_ng = %.1f" % CORE_NG[0])
        print("p_ng = %.1f" % CORE_NG[1])
    elif argv[1:2] == ["extracted"] and len(argv) == 3:
        total = extracted(argv[2])
        for a, b in PAIRS:
            print("c_%s_%s_ff = %.1f" % (a.lower(), b.lower(), 1e15 * total[frozenset((a, b))]))
    elif argv[1:2] == ["record"] and len(argv) == 6:
        sys.exit(record(*argv[2:6]))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
