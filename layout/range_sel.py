#!/usr/bin/env python3
"""range_sel layout: writes build/gds/range_sel.gds (gdstk, no router, no kit PCells).

Two rows, as a standard cell is drawn: the NMOS in the substrate (VSS p-tap strip below them),
the PMOS in one n-well at VDD (n-tap strip above them), and between the rows a channel that
holds every gate contact and two metal-1 tracks, RB (T1, by the NMOS) and RANGE (T2, by the
PMOS). The pass gate XTN over XTP at the left, their REF and REF9 bands joined by two metal-2
verticals on the left edge, where the REF and REF9 pins face the array's REF and REF9 side; the
REF9 pull-down XPD beside XTN, its drain on XTN's REF9 band; the PGB driver XBN/XBP and the
inverter XIN/XIP as CMOS pairs whose gates cross the channel; RANGE and PGB leave on the right.
Every source on a rail reaches its tap strip in li. No matching: no dummies.

Rule names in the comments are the kit's (KLayout deck sky130A_mr.drc, Magic sky130A.tech).
All coordinates are in um, on the 5 nm grid.

    python3 layout/range_sel.py [out.gds]
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (COL, box, g, gate_bar, label, mcon, mos, mos_columns,  # noqa: E402
                        poly_contact, tap_strip, via1, write_gds)

# ---------------------------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------------------------
Y_N = 11.0              # top of every NMOS diffusion (the channel's lower edge)
Y_P = 12.4              # bottom of every PMOS diffusion: 1.4 of channel holds two gate-contact
                        # levels, poly 0.44 apart (poly.2, 0.21), and the n-well edge 0.7 from
                        # both rows
T1_Y = Y_N + 0.295      # RB track: gate licons 0.21 over the NMOS diffusion (licon.14, 0.19)
T2_Y = Y_P - 0.335      # RANGE track: gate licons 0.25 under the PMOS diffusion (Magic:
                        # licon.9 + psdm.5a, 0.235)
NW_Y = Y_N + 0.7        # n-well's lower edge: 0.7 from n+ diffusion (difftap.9, 0.34) and
                        # from p+ diffusion inside it (difftap.8, 0.18)
X_L = 1.6               # left edge of the pass gate's diffusions
X_R = 20.3              # right edge of the n-well, and the RANGE and PGB pins
REF_V, REF9_V = 0.45, 1.05     # metal-2 verticals on the left edge (0.3 wide, 0.3 apart)
VSS_TAP = (1.5, 0.3, 20.1, 0.59)     # p-tap strip: 0.41 under XTN (difftap.3, 0.27), 0.28
                                     # under its poly ends
VDD_TAP = (1.5, 22.8, 20.1, 23.09)   # n-tap strip: 0.4 over the PMOS, 0.18 inside the n-well
                                     # (difftap.10); the n-well 0.21 past it

# ---------------------------------------------------------------------------------------------
# Placement table
# ---------------------------------------------------------------------------------------------
# name, model, W, L, fingers, schematic terminals (d, g, s, b), the terminal on the even columns
# (the outer ones), gate contact ("bar": a poly bar along the channel; "fingers": one contact a
# finger in the channel), (x, y) of the diffusion's lower-left corner.
# Column pitch is L + 0.29: XTN and XTP are 13.09 wide; the rows' diffusions stand 0.4 apart
# (difftap.3, 0.27). Fingers of 10 um keep the pass gate's 200 um in 20 gates, REF9 on the 11
# outer columns and REF, the loop's node in the high range, on the 10 inner ones.
DEVICES = [
    # the REF-REF9 pass gate, on in the low range
    ("XTN", "nfet_01v8_lvt", 200, 0.35, 20, ("REF", "RB", "REF9", "VSS"), "s", "bar", (X_L, Y_N - 10)),
    ("XTP", "pfet_01v8_lvt", 200, 0.35, 20, ("REF", "RANGE", "REF9", "VDD"), "s", "bar", (X_L, Y_P)),
    # REF9 pull-down, standard Vt, outside every lvtn; its drain on the left, by XTN's REF9
    ("XPD", "nfet_01v8", 1, 0.5, 1, ("REF9", "RANGE", "VSS", "VSS"), "d", "fingers", (15.09, Y_N - 1)),
    # PGB driver, W/L 40 as two fingers of 10 over two of 2 (drain PGB shared in the middle)
    ("XBN", "nfet_01v8_lvt", 4, 0.5, 2, ("PGB", "RB", "VSS", "VSS"), "s", "fingers", (16.57, Y_N - 2)),
    ("XBP", "pfet_01v8_lvt", 20, 0.5, 2, ("PGB", "RB", "VDD", "VDD"), "s", "fingers", (16.57, Y_P)),
    # inverter RB = not RANGE, drain RB on the left, toward the driver
    ("XIN", "nfet_01v8_lvt", 1, 0.5, 1, ("RB", "RANGE", "VSS", "VSS"), "d", "fingers", (18.84, Y_N - 1)),
    ("XIP", "pfet_01v8_lvt", 4, 0.5, 1, ("RB", "RANGE", "VDD", "VDD"), "d", "fingers", (18.84, Y_P)),
]

# metal-1 bands across a device's columns: (device, net, y). The pass gate's bands reach the
# metal-2 verticals; XTN's REF9 band runs on to XPD's drain.
BANDS = [
    ("XTN", "REF", Y_N - 5.0),
    ("XTN", "REF9", Y_N - 0.5),
    ("XTP", "REF9", Y_P + 0.6),
    ("XTP", "REF", Y_P + 5.0),
    ("XPD", "REF9", Y_N - 0.5),
]
PGB_Y = Y_P + 7.6       # PGB's metal-1 line from XBP's drain to the right edge, over XIP

# ports and the inner net that benches read, labelled on metal: (net, layer, x, y)
LABELS = [
    ("VDD", "m1", 10.0, sum(VDD_TAP[1::2]) / 2),
    ("VSS", "m1", 10.0, sum(VSS_TAP[1::2]) / 2),
    ("REF", "m2", REF_V, Y_N - 3.0),
    ("REF9", "m2", REF9_V, (Y_N + Y_P) / 2),
    ("RANGE", "m1", X_R - 0.2, T2_Y),
    ("PGB", "m1", X_R - 0.2, PGB_Y),
    ("RB", "m1", 16.0, T1_Y),
]


def devices():
    """The table as dicts: name, model, w, l, nf, wf (finger width), d, g, s, b, outer, contact, xy,
    and the drawn geometry: cols and gates ((x0, x1) each), y0, y1 of the diffusion, and the net
    of each column."""
    out = []
    for name, model, w, l, nf, (d, gn, s, b), outer, contact, (x, y) in DEVICES:
        wf = g(w / nf)
        cols, gates = mos_columns(x, nf, l)
        even, odd = (d, s) if outer == "d" else (s, d)
        nets = [even if k % 2 == 0 else odd for k in range(nf + 1)]
        out.append({"name": name, "model": model, "w": w, "l": l, "nf": nf, "wf": wf, "d": d, "g": gn,
                    "s": s, "b": b, "outer": outer, "contact": contact, "xy": (x, y), "cols": cols,
                    "gates": gates, "y0": y, "y1": g(y + wf), "col_nets": nets,
                    "pmos": model.startswith("pfet")})
    return out


def junctions(dev):
    """Drawn diffusion of each terminal: {"d": (area um2, perimeter um), "s": ...}; the perimeter
    of each column whole, its gate edges included, as the project's schematics count ps and pd."""
    out = {}
    for term in ("d", "s"):
        n = sum(1 for net in dev["col_nets"] if net == dev[term])
        out[term] = (round(n * COL * dev["wf"], 4), round(n * 2 * (COL + dev["wf"]), 4))
    return out


def bbox():
    """The cell's outline (x0, y0, x1, y1): the metal-2 verticals on the left, the n-well on the
    right and at the top, the p-tap strip's implant at the bottom."""
    return (REF_V - 0.16, VSS_TAP[1] - 0.125, X_R, VDD_TAP[3] + 0.21)


# ---------------------------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------------------------
def draw_device(top, dev):
    x, y = dev["xy"]
    cols, gates = mos(top, x, y, dev["nf"], dev["wf"], dev["l"])
    assert cols == dev["cols"] and gates == dev["gates"]
    level = T1_Y if dev["g"] == "RB" else T2_Y
    if dev["contact"] == "bar":
        # the bar on the channel side, centred on its track: 0.13 over an NMOS, 0.17 under a PMOS
        y0 = level - 0.165
        assert gate_bar(top, gates, y0) == g(level)
        for gx0, gx1 in gates:          # each finger down (or up) to the bar
            box(top, "poly", gx0, y0 + 0.33 if dev["pmos"] else dev["y1"], gx1, dev["y0"] if dev["pmos"] else y0)
        box(top, "m1", gates[0][0], level - 0.15, gates[-1][1], level + 0.15)
    else:
        for gx0, gx1 in gates:
            # poly from the diffusion into the channel, to 0.08 past its contact (licon.8a)
            if dev["pmos"]:
                box(top, "poly", gx0, level - 0.165, gx1, dev["y0"])
            else:
                box(top, "poly", gx0, dev["y1"], gx1, level + 0.165)
            if not (dev["pmos"] and dev["name"] in PAIRED):     # a pair's gate is contacted once
                poly_contact(top, (gx0 + gx1) / 2, level)
    # implants, 0.125 around the diffusion (nsdm.3, psdm.3) are drawn a row at a time (draw_rows)
    # lvtn over every lvt gate, 0.18 around it (Magic grows LVTN 0.18 from an lvt gate)
    if "lvt" in dev["model"]:
        box(top, "lvtn", gates[0][0] - 0.18, dev["y0"] - 0.18, gates[-1][1] + 0.18, dev["y1"] + 0.18)


# CMOS pairs whose gates are one poly across the channel: PMOS: NMOS
PAIRED = {"XBP": "XBN", "XIP": "XIN"}


def draw_rows(top, devs):
    """Implants a row at a time, the tap strips, the n-well."""
    nmos = [d for d in devs if not d["pmos"]]
    pmos = [d for d in devs if d["pmos"]]
    xs = lambda ds: (min(d["cols"][0][0] for d in ds), max(d["cols"][-1][1] for d in ds))
    nx0, nx1 = xs(nmos)
    px0, px1 = xs(pmos)
    n_bottom = min(d["y0"] for d in nmos)
    p_top = max(d["y1"] for d in pmos)
    # nsdm over the NMOS row, psdm over the PMOS row; each meets its tap strip's implant
    box(top, "nsdm", nx0 - 0.125, n_bottom - 0.125, nx1 + 0.125, Y_N + 0.125)
    box(top, "psdm", px0 - 0.125, Y_P - 0.125, px1 + 0.125, p_top + 0.125)
    x0, y0, x1, y1 = VSS_TAP
    tap_strip(top, x0, y0, x1, y1, "psdm")
    box(top, "psdm", x0 - 0.125, y1, x1 + 0.125, n_bottom - 0.125)
    x0, y0, x1, y1 = VDD_TAP
    tap_strip(top, x0, y0, x1, y1, "nsdm")
    box(top, "nsdm", x0 - 0.125, p_top + 0.125, x1 + 0.125, y0)
    # n-well: 0.3 around the PMOS diffusions, 0.21 past the n-tap (difftap.10, 0.18)
    box(top, "nwell", px0 - 0.3, NW_Y, X_R, y1 + 0.21)


def col_x(dev, k):
    return (dev["cols"][k][0] + dev["cols"][k][1]) / 2


def draw_wiring(top, devs):
    by = {d["name"]: d for d in devs}
    li_w = 0.085        # half of an li column (0.17)
    # sources on a rail: their column's li down to the VSS strip or up to the VDD strip
    for dev in devs:
        if dev["s"] not in ("VSS", "VDD"):
            continue
        for k, net in enumerate(dev["col_nets"]):
            if net != dev["s"]:
                continue
            cx = col_x(dev, k)
            if dev["s"] == "VSS":
                box(top, "li", cx - li_w, VSS_TAP[1] + 0.1, cx + li_w, dev["y0"] + 0.5)
            else:
                box(top, "li", cx - li_w, dev["y1"] - 0.5, cx + li_w, VDD_TAP[3] - 0.1)
    # drains of the CMOS pairs (PGB, RB): one li column across the channel
    for p, n in PAIRED.items():
        for k, net in enumerate(by[p]["col_nets"]):
            if net == by[p]["d"]:
                cx = col_x(by[p], k)
                box(top, "li", cx - li_w, by[n]["y1"] - 0.5, cx + li_w, by[p]["y0"] + 0.5)
    # metal-1 bands with an mcon on each column of their net
    ends = {}
    for name, net, y in BANDS:
        dev = by[name]
        xs = [col_x(dev, k) for k, n in enumerate(dev["col_nets"]) if n == net]
        for x in xs:
            mcon(top, x, y)
        box(top, "m1", min(xs) - 0.145, y - 0.15, max(xs) + 0.145, y + 0.15)
        ends[(name, net)] = (min(xs), max(xs), y)
    # the pass gate's bands onto the left edge's metal-2 verticals
    for net, xv in (("REF", REF_V), ("REF9", REF9_V)):
        ys = []
        for name in ("XTN", "XTP"):
            x0, _, y = ends[(name, net)]
            box(top, "m1", xv - 0.16, y - 0.15, x0, y + 0.15)
            via1(top, xv, y)
            ys.append(y)
        box(top, "m2", xv - 0.15, min(ys) - 0.16, xv + 0.15, max(ys) + 0.16)
    # XPD's drain onto XTN's REF9 band
    _, x1, y = ends[("XTN", "REF9")]
    xd, _, yd = ends[("XPD", "REF9")]
    assert abs(y - yd) < 1e-9
    box(top, "m1", x1, y - 0.15, xd, y + 0.15)
    # RB (T1): from XTN's bar over the driver's gate contacts to the inverter's drain column
    xin = by["XIN"]
    xrb = col_x(xin, xin["col_nets"].index("RB"))
    mcon(top, xrb, T1_Y)
    box(top, "m1", by["XTN"]["gates"][0][0], T1_Y - 0.15, xrb + 0.145, T1_Y + 0.15)
    # RANGE (T2): from XTP's bar over XPD's and the inverter's gate contacts to the right edge
    box(top, "m1", by["XTP"]["gates"][0][0], T2_Y - 0.15, X_R, T2_Y + 0.15)
    # PGB: from XBP's drain column over XIP to the right edge
    xbp = by["XBP"]
    xp = col_x(xbp, xbp["col_nets"].index("PGB"))
    mcon(top, xp, PGB_Y)
    box(top, "m1", xp - 0.145, PGB_Y - 0.15, X_R, PGB_Y + 0.15)


def build():
    lib = gdstk.Library("range_sel", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("range_sel")
    devs = devices()
    for dev in devs:
        draw_device(top, dev)
    draw_rows(top, devs)
    draw_wiring(top, devs)
    for net, layer, x, y in LABELS:
        label(top, layer, net, x, y)
    lib.add(top)
    return lib


def main():
    write_gds(build, "range_sel")


if __name__ == "__main__":
    main()
