"""The drawn islands' areas and perimeters, and the capacitance that Magic extracts between the
array's port nets, for the well-capacitance record (design review R18).

    python3 layout/well_caps.py islands              REF and REF9 island area (um2) and perimeter (um)
    python3 layout/well_caps.py extracted NETLIST    extracted capacitance of each port-net pair (fF)
    python3 layout/well_caps.py record NETLIST KITLOG WELLS
        the record: the kit's junction (KITLOG, the well_cap bench's log) against what NETLIST (the
        extraction) carries, and the remainder that WELLS (netlist/well_parasitics.spice) must hold
        for REF and REF9 within 5 %; exits 1 where it does not
"""

import os
import re
import sys
from collections import defaultdict

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from mirror_array import HOLES  # noqa: E402

PAIRS = [("REF", "VDD"), ("REF9", "VDD"), ("VSS", "VDD"), ("IBIAS", "VDD"), ("IREF", "REF")]
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def island(name):
    """(area um2, perimeter um) of an island: the union of its rectangles in HOLES."""
    rects = [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in HOLES[name]]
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


def extracted(path):
    """Sum of the capacitors between each pair of nets of the mirror_array subcircuit (F)."""
    total, inside, seen = defaultdict(float), False, 0
    with open(path) as f:
        for line in f:
            tok = line.split()
            if tok[:2] == [".subckt", "mirror_array"]:
                inside = True
            elif inside and tok[:1] == [".ends"]:
                inside = False
            elif inside and tok and tok[0][0] in "Cc":
                total[frozenset((tok[1], tok[2]))] += value(tok[3])
                seen += 1
    if seen == 0:
        raise SystemExit("well_caps: no capacitor of mirror_array in %s" % path)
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


def record(netlist, kitlog, wells):
    total = extracted(netlist)
    kit = figures(kitlog)
    sch = schematic_caps(wells)
    bad = 0
    for net, fig, cap in (("REF", "c_ref_ff", "CDREF"), ("REF9", "c_ref9_ff", "CDR9")):
        if fig not in kit or cap not in sch:
            raise SystemExit("well_caps: %s missing (%s, %s)" % (fig if fig not in kit else cap,
                                                                 kitlog, wells))
        ext = 1e15 * total[frozenset((net, "VDD"))]
        rest = kit[fig] - ext
        have = 1e15 * sch[cap]
        ok = abs(have - rest) <= 0.05 * rest
        bad += not ok
        print("%s: kit junction %.1f fF, extracted %s-VDD %.1f fF (%.2f of it), remainder %.1f fF; "
              "%s in the top %.1f fF: %s" % (net, kit[fig], net, ext, ext / kit[fig], rest, cap,
                                              have, "agrees" if ok else "DIFFERS by over 5 %"))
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
    elif argv[1:2] == ["extracted"] and len(argv) == 3:
        total = extracted(argv[2])
        for a, b in PAIRS:
            print("c_%s_%s_ff = %.1f" % (a.lower(), b.lower(), 1e15 * total[frozenset((a, b))]))
    elif argv[1:2] == ["record"] and len(argv) == 5:
        sys.exit(record(*argv[2:5]))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
