#!/usr/bin/env python3
"""startup layout: writes build/gds/startup.gds (gdstk, no router, no kit PCells).

Bottom to top: the replica's resistor XRD, a res_high_po serpentine of eleven runs with a dummy
strip above and below, between two VSS p-tap strips on plain substrate; the substrate NMOS in one
row hung from its top edge (y = Y_N), their sources on VSS reaching the tap strip below in li;
a channel that holds the gate contacts and three metal-1 tracks (T1, T_MID, T2); then one deep
n-well whose n-well is at VDD everywhere but two isolated p-well islands: the PMOS row along its
bottom edge, the NG island above it (the replica XDR and XLN, DT: body = gate = NG, tapped to NG)
with XIN above it, and at its right the small VDD island (XHC, a DT diode with body at VDD) beside
XLP. VDD n-tap strips run along the deep n-well's top and right edges. The two inverters are CMOS
pairs whose gates cross the channel. XDC's columns stand under XDR's, so W runs straight up
between them in metal 1. The MIM XCX (X on metal 4, VDD on metal 3) lies over the PMOS row and the
NG island; XCH (HOLD on metal 4, VSS on metal 3) over the serpentine, its top plate strapped in
metal 4 down the right edge. NG and PG leave on the left edge, which faces the core.

Rule names in the comments are the kit's (KLayout deck sky130A_mr.drc, Magic sky130A.tech).
All coordinates are in um, on the 5 nm grid.

    python3 layout/startup.py [out.gds]
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (COL, RES_S, band, box, g, gate_bar, hline, jump,  # noqa: E402
                        label, mcon, mim, mos, mos_columns, poly_contact,
                        serpentine_extracted_length, serpentine_run_length, stack12, tap_col,
                        tap_strip, via1, via3_stack, vline, write_gds)

# ---------------------------------------------------------------------------------------------
# Floor plan (y upward from the bottom VSS tap strip; x from the deep n-well's left n-well edge)
# ---------------------------------------------------------------------------------------------
TAP_BOT = (0.3, 0.125, 33.05, 0.415)    # VSS p-tap strips under and over the serpentine: 0.7
TAP_TOP = (0.3, 12.125, 33.05, 12.415)  # from its outer strips (poly.9, 0.48)
Y_N = g(TAP_TOP[3] + 0.41 + 8)  # top of every substrate NMOS: the tallest (XSN, 8 um) 0.41 over
                        # TAP_TOP (difftap.3, 0.27; its poly ends 0.28 from the tap)
CH = 2.8                # channel: three metal-1 levels, 0.3 wide, 0.7 or more apart
Y_P = g(Y_N + CH)       # bottom of every PMOS in the row
T1 = g(Y_N + 0.295)     # NMOS gate contacts: licon 0.21 over the n+ diffusion (licon.14, 0.19)
T_MID = g(Y_N + 1.4)    # K: the first inverter's drain to the second's gate and XI's gate
T2 = g(Y_P - 0.335)     # PMOS gate contacts and PG: licon 0.25 under the p+ diffusion (Magic:
                        # licon.9 + psdm.5a, 0.235)
Y_DR = g(Y_P + 8.84)    # bottom of the NG island's devices: 0.84 over XDC's top (p+ diffusion
                        # 0.18 inside the n-well, difftap.8; n+ 0.34 inside the island, difftap.9)
BAR = 0.13              # an island's gate bar over its devices' tops (poly.4, 0.075; its licons
                        # 0.21 over the n+ diffusion, licon.14, 0.19)
TAP_UP = 0.5            # the island's p-tap over the bar's bottom: 0.25 over the bar's licons
                        # (Magic: licon.9 + psdm.5a, 0.235)
NG_TOP = g(Y_DR + 9 + BAR + TAP_UP + 0.29 + 0.13)   # the NG island's top: the tap 0.13 inside it
                                                    # (difftap.11)
Y_L = g(Y_DR + 8.5)     # LOSS and HOLD line: XLN's, XLP's and XHC's centres
Y_IN = g(NG_TOP + 0.285)  # XIN's diffusion: p+ 0.18 inside the n-well (difftap.8), 0.41 over the
                          # NG tap (difftap.3, 0.27)
TAP_VDD_TOP = (1.6, Y_IN + 1.12, 30.89, Y_IN + 1.41)  # n-tap strips at VDD, 0.18 or more inside
                                                      # the n-well; the top one 0.7 over XIN, its
                                                      # gate contact between (poly.4)
NW = (0.0, Y_N + 0.8, 31.1, TAP_VDD_TOP[3] + 0.2)   # the n-well's outer edge: 0.8 over the NMOS
                                                    # (difftap.9, 0.34); the deep n-well 0.4
                                                    # inside it (nwell.5a)
DNW = (NW[0] + 0.4, NW[1] + 0.4, NW[2] - 0.4, NW[3] - 0.4)
TAP_VDD_RIGHT = (30.6, Y_P + 0.125, 30.89, TAP_VDD_TOP[1])  # (difftap.10), clear of PG's track
                                                            # below; the strips abut
TAP_VDD_LEFT = (0.75, Y_P + 0.125, 1.04, Y_DR - 0.465)  # every p+ diffusion within 15 um of an
                                                       # n-tap (LU.3)

# ---------------------------------------------------------------------------------------------
# Placement table
# ---------------------------------------------------------------------------------------------
# MOS: name, model, W, L, fingers, schematic terminals (d, g, s, b), the terminal on the even
# (outer) columns, (x, y) of the diffusion's lower-left corner, island (the well that is the
# body: NG and HV are isolated p-wells at NG and at VDD, NW the n-well at VDD, SUB the substrate).
# Fingers join in parallel: the same total W, merged by LVS, and the schematic's nf. A finger of a
# device 7 um wide or more is 7 um or more: the kit's models are binned at W = 7 um, and XDC as four
# fingers of 6 tripped at 0.47 of the core current at tt against 0.65 (one device of 24 um).
# Substrate NMOS hang from Y_N, PMOS stand on Y_P; each inverter's two devices share their x, so
# one poly crosses the channel.
DEVICES = [
    # substrate NMOS row, left to right; XSN in one finger (8 um: its W bin), the row's depth
    ("XSN", "nfet_01v8_lvt", 8, 1, 1, ("X", "NG", "VSS", "VSS"), "s", (3.0, Y_N - 8), "SUB"),
    ("XSW", "nfet_01v8_lvt", 2, 0.5, 1, ("RS", "X", "VSS", "VSS"), "s", (6.5, Y_N - 2), "SUB"),
    ("XRA", "nfet_01v8_lvt", 2, 0.5, 1, ("VDD", "LOSS", "X", "VSS"), "s", (22.25, Y_N - 2), "SUB"),
    ("XKN", "nfet_01v8_lvt", 0.42, 1, 1, ("K", "W", "VSS", "VSS"), "s", (23.9, Y_N - 0.42), "SUB"),
    ("XK2N", "nfet_01v8_lvt", 0.42, 1, 1, ("KB", "K", "VSS", "VSS"), "s", (26.0, Y_N - 0.42), "SUB"),
    ("XI", "nfet_01v8_lvt", 0.42, 4, 1, ("PG", "K", "VSS", "VSS"), "s", (28.1, Y_N - 0.42), "SUB"),
    # PMOS row in the n-well at VDD: XDC as three fingers of 8, its columns under XDR's (same
    # pitch, L = 2), W on 1 and 3
    ("XDC", "pfet_01v8_lvt", 24, 2, 3, ("W", "PG", "VDD", "VDD"), "s", (3.64, Y_P), "NW"),
    ("XSP", "pfet_01v8_lvt", 2, 8, 1, ("X", "PG", "VDD", "VDD"), "s", (13.49, Y_P), "NW"),
    ("XKP", "pfet_01v8_lvt", 0.42, 1, 1, ("K", "W", "VDD", "VDD"), "s", (23.9, Y_P), "NW"),
    ("XK2P", "pfet_01v8_lvt", 0.42, 1, 1, ("KB", "K", "VDD", "VDD"), "s", (26.0, Y_P), "NW"),
    # NG island: the replica as six fingers of 9 (RD outside, W on the three inner columns), XLN
    # at its left, tops level so that one poly bar joins every gate to the island's tap
    ("XLN", "nfet_01v8_lvt", 1, 1, 1, ("LOSS", "NG", "VSS", "NG"), "s", (1.79, Y_L - 0.5), "NG"),
    ("XDR", "nfet_01v8_lvt", 54, 2, 6, ("W", "NG", "RD", "NG"), "s", (3.64, Y_DR), "NG"),
    # over the NG island: XIN, drain on NG's tap, source on the top n-tap strip
    ("XIN", "pfet_01v8_lvt", 0.42, 16, 1, ("NG", "KB", "VDD", "VDD"), "d", (1.79, Y_IN), "NW"),
    # the re-arm: XLP in the n-well, XHC in its VDD island, their HOLD columns on one line (Y_L)
    ("XLP", "pfet_01v8_lvt", 1, 1, 1, ("LOSS", "VDD", "HOLD", "VDD"), "d", (24.0, Y_L - 0.5), "NW"),
    ("XHC", "nfet_01v8_lvt", 4, 0.5, 1, ("VDD", "VDD", "HOLD", "VDD"), "d", (26.64, Y_L - 3.1), "HV"),
]

# MIM capacitors: name, side (w = l), top plate (metal 4, the schematic's first terminal), bottom
# plate (metal 3), lower-left corner of capm
MIMS = [
    # over XDC, XSP and the NG island's foot, 1.34 and more from X's stack (capm.11; its bottom
    # plate 1.2, capm.2b)
    ("XCX", 10.0, "X", "VDD", (10.0, Y_P + 0.875)),
    # over the serpentine's right part
    ("XCH", 8.0, "HOLD", "VSS", (24.0, 2.0)),
]

# the replica's resistor: name, w, l, runs, terminals as the schematic's (RD: the last run's head,
# at the bottom right; RS: the first run's head, at the top left, under XSW; body on the substrate)
XRD = ("XRD", 0.35, 318.0, 11, ("RD", "RS", "VSS"))

# islands: p-well holes in the n-well (x0, y0, x1, y1), each 1.03 or more inside the deep
# n-well (nwell.6), n+ diffusion 0.34 inside (difftap.9), p+ tap 0.13 (difftap.11); the NG
# island as small as these allow around XLN, XDR, their bar and tap
ISLANDS = {
    "NG": (1.45, Y_DR - 0.34, 18.01, NG_TOP),
    "HV": (26.3, g(Y_L - 3.44), 28.06, g(Y_L + 0.9 + BAR + TAP_UP + 0.29 + 0.13)),
}
ISLAND_NET = {"NG": "NG", "HV": "VDD", "NW": "VDD", "SUB": "VSS"}

# ports and the inner nets that benches read, labelled on metal 1: (net, x, y)
LABELS = [
    ("VDD", 10.0, (TAP_VDD_TOP[1] + TAP_VDD_TOP[3]) / 2), ("VSS", 15.0, (TAP_TOP[1] + TAP_TOP[3]) / 2),
    ("NG", 0.55, T1), ("PG", 0.55, T2), ("X", 10.0, Y_N - 1.0), ("W", 20.0, Y_DR + 0.5),
    ("K", 28.0, T_MID), ("KB", 27.435, T1), ("HOLD", 27.0, Y_L), ("LOSS", 12.0, Y_L),
]


def devices():
    """The MOS table as dicts: name, model, w, l, nf, wf, d, g, s, b, outer, xy, island, and the
    drawn geometry: cols and gates ((x0, x1) each), y0 and y1 of the diffusion, each column's net."""
    out = []
    for name, model, w, l, nf, (d, gn, s, b), outer, (x, y), island in DEVICES:
        wf = g(w / nf)
        cols, gates = mos_columns(x, nf, l)
        even = d if outer == "d" else s
        odd = s if outer == "d" else d
        out.append({"name": name, "model": model, "w": w, "l": l, "nf": nf, "wf": wf, "d": d,
                    "g": gn, "s": s, "b": b, "outer": outer, "xy": (x, y), "island": island,
                    "cols": cols, "gates": gates, "y0": y, "y1": g(y + wf),
                    "col_nets": [even if k % 2 == 0 else odd for k in range(nf + 1)],
                    "pmos": model.startswith("pfet")})
    return out


def junctions(dev):
    """Drawn diffusion of each terminal: {"d": (area um2, perimeter um), "s": ...}; each column
    whole, its gate edges included, as the project's schematics count ps and pd."""
    out = {}
    for term in ("d", "s"):
        n = sum(1 for net in dev["col_nets"] if net == dev[term])
        out[term] = (round(n * COL * dev["wf"], 4), round(n * 2 * (COL + dev["wf"]), 4))
    return out


def col_x(dev, k):
    return g((dev["cols"][k][0] + dev["cols"][k][1]) / 2)


def cols_of(dev, net):
    return [col_x(dev, k) for k, n in enumerate(dev["col_nets"]) if n == net]


def island_tap(devs):
    """An island's gate bar and p-tap over its devices, whose tops are level: (the bar's bottom,
    the tap strip (x0, y0, x1, y1))."""
    assert len({d["y1"] for d in devs}) == 1
    y0 = g(devs[0]["y1"] + BAR)
    x0, x1 = min(d["cols"][0][0] for d in devs), max(d["cols"][-1][1] for d in devs)
    return y0, (x0, g(y0 + TAP_UP), x1, g(y0 + TAP_UP + 0.29))


def x_stack(by):
    """Where XCX's top plate comes down to X: on XSP's drain column."""
    (x,) = cols_of(by["XSP"], "X")
    return x, g(Y_P + 1.0)


# ---------------------------------------------------------------------------------------------
# Resistor: the serpentine's runs and heads (its length arithmetic is primitives')
# ---------------------------------------------------------------------------------------------
RZ_S = RES_S            # run to run, as the kit's serpentine PCell draws it (res_spacing)
RZ_X0 = 2.28            # left end of the runs' body: 2.08 of head and 0.2 of rpm left of it
RZ_YB = 1.945           # bottom of the lowest run: the dummy under it 0.7 over TAP_BOT
RZ_HEAD = 2.08          # contact head: licon 0.19 x 2.0 (the kit's precision resistor contact),
                        # poly 0.08 past it; 2.16 of xpc in Magic (licon.1c + li.5)


def rz_run_length(l, w, n):
    """The length between the end bends' outer edges that makes Magic extract l."""
    return serpentine_run_length(l, w, n, RZ_S)


def rz_extracted_length(h, w, n):
    """Magic's l for n runs of length h between the bends' outer edges."""
    return serpentine_extracted_length(h, w, n, RZ_S)


def rz_runs():
    """(y0, y1) of each run, run 0 at the top (its head on the left, RS), run n - 1 at the bottom
    (its head on the right, RD); the dummy strips above and below; the body's x0, x1."""
    _, w, l, n, _ = XRD
    h = rz_run_length(l, w, n)
    pitch = w + RZ_S
    runs = [(g(RZ_YB + (n - 1 - k) * pitch), g(RZ_YB + (n - 1 - k) * pitch + w)) for k in range(n)]
    dummies = [(g(runs[0][0] + pitch), g(runs[0][1] + pitch)), (g(RZ_YB - pitch), g(RZ_YB - pitch + w))]
    return runs, dummies, RZ_X0, g(RZ_X0 + h)


def rz_heads():
    """The centres of the contact heads: RS (the first run's, left), RD (the last run's, right)
    and the dummies' (both ends of each); each head's licon runs 2.0 from the body's end outward."""
    runs, dummies, x0, x1 = rz_runs()
    mid = lambda r: g((r[0] + r[1]) / 2)
    return {"RS": (g(x0 - 1.0), mid(runs[0])), "RD": (g(x1 + 1.0), mid(runs[-1])),
            "dummies": [(g(x + d), mid(r)) for r in dummies for x, d in ((x0, -1.0), (x1, 1.0))]}


def rz_head(top, xm, y0, y1):
    """A contact head of a 0.35-wide run centred at xm: licon 0.19 x 2.0, li 0.08 past it along
    the run (li.5), five mcons and a metal-1 pad."""
    box(top, "licon", xm - 1.0, y0 + 0.08, xm + 1.0, y1 - 0.08)
    box(top, "li", xm - 1.08, y0, xm + 1.08, y1)
    ym = g((y0 + y1) / 2)
    for dx in (-0.72, -0.36, 0.0, 0.36, 0.72):
        mcon(top, xm + dx, ym)
    box(top, "m1", xm - 0.865, ym - 0.16, xm + 0.865, ym + 0.16)


def draw_serpentine(top):
    """XRD and its two dummy strips: poly with poly.res (66/13) over the body, psdm, npc and rpm
    over all (0.11, 0.095, 0.2 around), a head at each free end. The dummies are straight runs of
    the same width and length, 0.48 outside the outer runs, contacted at both ends to VSS (a
    shorted resistor, which LVS drops) in metal 1 to the tap strip beside each."""
    runs, dummies, x0, x1 = rz_runs()
    w = XRD[1]
    n = len(runs)
    for k, (y0, y1) in enumerate(runs):
        xa = x0 - RZ_HEAD if k == 0 else x0
        xb = x1 + RZ_HEAD if k == n - 1 else x1
        box(top, "poly", xa, y0, xb, y1)
        box(top, "poly.res", x0, y0, x1, y1)
        if k < n - 1:           # bend down to the next run: at the right after an even run
            bx = (x1 - w, x1) if k % 2 == 0 else (x0, x0 + w)
            box(top, "poly", bx[0], runs[k + 1][0], bx[1], y1)
            box(top, "poly.res", bx[0], runs[k + 1][0], bx[1], y1)
    heads = rz_heads()
    rz_head(top, heads["RS"][0], *runs[0])
    rz_head(top, heads["RD"][0], *runs[-1])
    for y0, y1 in dummies:
        box(top, "poly", x0 - RZ_HEAD, y0, x1 + RZ_HEAD, y1)
        box(top, "poly.res", x0, y0, x1, y1)
        for xm in (heads["dummies"][0][0], heads["dummies"][1][0]):
            rz_head(top, xm, y0, y1)
    for xm, ym in heads["dummies"]:
        tap = TAP_TOP if ym > TAP_TOP[1] - 2 else TAP_BOT
        vline(top, "m1", xm, ym, (tap[1] + tap[3]) / 2, w=0.32)
    ya, yb = dummies[1][0], dummies[0][1]
    box(top, "npc", x0 - RZ_HEAD - 0.095, ya - 0.095, x1 + RZ_HEAD + 0.095, yb + 0.095)
    box(top, "psdm", x0 - RZ_HEAD - 0.11, ya - 0.11, x1 + RZ_HEAD + 0.11, yb + 0.11)
    box(top, "rpm", x0 - RZ_HEAD - 0.2, ya - 0.2, x1 + RZ_HEAD + 0.2, yb + 0.2)


# ---------------------------------------------------------------------------------------------
# Devices, wells and implants
# ---------------------------------------------------------------------------------------------
def draw_devices(top, by):
    for dev in by.values():
        cols, gates = mos(top, dev["xy"][0], dev["y0"], dev["nf"], dev["wf"], dev["l"])
        assert cols == dev["cols"] and gates == dev["gates"]
        # lvtn 0.18 around every gate (lvtn.4b); the neighbours' boxes 0.38 apart (lvtn.2)
        box(top, "lvtn", gates[0][0] - 0.18, dev["y0"] - 0.18, gates[-1][1] + 0.18, dev["y1"] + 0.18)
    # XSN, XSW, XRA: one contact each at T1, the poly up from the diffusion 0.08 past its licon
    # (licon.8a)
    for name in ("XSN", "XSW", "XRA"):
        (gx0, gx1), = by[name]["gates"]
        box(top, "poly", gx0, Y_N, gx1, T1 + 0.165)
        poly_contact(top, (gx0 + gx1) / 2, T1)
    # XI: its contact at T_MID, on the left of its 4 um gate
    (gx0, gx1), = by["XI"]["gates"]
    box(top, "poly", gx0, Y_N, gx1, T_MID + 0.165)
    poly_contact(top, XI_GATE_X, T_MID)
    # the inverters: one poly from the NMOS to the PMOS; the first's contact at T1 (W), the
    # second's at T_MID (K)
    for p, n, level in (("XKP", "XKN", T1), ("XK2P", "XK2N", T_MID)):
        (gx0, gx1), = by[p]["gates"]
        assert by[n]["gates"] == by[p]["gates"]
        box(top, "poly", gx0, Y_N, gx1, Y_P)
        poly_contact(top, (gx0 + gx1) / 2, level)
    # XDC and XSP: one gate bar at T2 (0.5 under the PMOS, licon 0.25 from it), each gate down to it
    bar = by["XDC"]["gates"] + by["XSP"]["gates"]
    y0 = T2 - 0.165
    assert gate_bar(top, bar, y0) == g(T2)
    for gx0, gx1 in bar:
        box(top, "poly", gx0, y0 + 0.33, gx1, Y_P)
    # NG island: one gate bar over XLN and XDR (0.13 over their tops), the tap 0.25 over its
    # licons (Magic: licon.9 + psdm.5a), li joining bar and tap: gate = body = NG
    xdr, xln = by["XDR"], by["XLN"]
    y0, tap = island_tap([xln, xdr])
    gate_bar(top, xln["gates"] + xdr["gates"], y0)
    tap_strip(top, *tap, "psdm")
    box(top, "li", tap[0], y0 + 0.08, tap[2], tap[1] + 0.2)
    box(top, "m1", NG_X - 0.15, y0 + 0.02, tap[2] + 0.05, tap[3] + 0.05)     # NG over bar and tap
    box(top, "nsdm", xln["cols"][0][0] - 0.125, xdr["y0"] - 0.125, tap[2] + 0.125, tap[1] - 0.125)
    # VDD island: XHC's bar and tap likewise; its outer column (drain, VDD) joins them in li
    xhc = by["XHC"]
    y0, tap = island_tap([xhc])
    gate_bar(top, xhc["gates"], y0)
    tap_strip(top, *tap, "psdm")
    box(top, "li", tap[0], y0 + 0.08, tap[2], tap[1] + 0.2)
    for x in cols_of(xhc, "VDD"):
        box(top, "li", x - 0.085, xhc["y1"] - 0.2, x + 0.085, y0 + 0.2)
    box(top, "m1", tap[0], y0 + 0.02, tap[2], tap[3] + 0.05)
    box(top, "nsdm", tap[0] - 0.125, xhc["y0"] - 0.125, tap[2] + 0.125, tap[1] - 0.125)
    # XIN: its contact (KB) above its diffusion near the right end; XLP's (VDD) above its own
    xin = by["XIN"]
    box(top, "poly", XIN_GATE_X - 0.25, xin["y1"], XIN_GATE_X + 0.25, xin["y1"] + 0.5)
    poly_contact(top, XIN_GATE_X, xin["y1"] + 0.335)
    xlp = by["XLP"]
    (gx0, gx1), = xlp["gates"]
    box(top, "poly", gx0, xlp["y1"], gx1, xlp["y1"] + 0.5)
    poly_contact(top, (gx0 + gx1) / 2, xlp["y1"] + 0.335)


NG_X = 0.6              # NG's metal-2 vertical on the left edge, from the island's top to T1
VSS_X = 1.935           # VSS's metal-2 vertical from XLN's source down to TAP_TOP
XI_GATE_X = 28.9        # XI's gate contact
XIN_GATE_X = 17.5       # XIN's gate contact (KB)
RD_X = 31.6             # RD's metal-2 vertical down the right edge to the serpentine's last head
HOLD_STACK_X = 26.3     # HOLD's via stack up to metal 4, between XLP and XHC


def draw_wells(top, by):
    """Deep n-well, its n-well (the islands are holes in it), the VDD n-tap strips, implants."""
    box(top, "dnwell", *DNW)
    outer = gdstk.rectangle(NW[:2], NW[2:])
    holes = [gdstk.rectangle((g(a), g(b)), (g(c), g(d))) for a, b, c, d in ISLANDS.values()]
    for p in gdstk.boolean(outer, holes, "not", layer=64, datatype=20):
        top.add(p)
    tap_strip(top, *TAP_VDD_TOP, "nsdm")
    tap_strip(top, *TAP_VDD_RIGHT, "nsdm")
    tap_strip(top, *TAP_VDD_LEFT, "nsdm")
    x0, _, x1, y1 = TAP_VDD_RIGHT       # li across the strips' abutment (li.3: one piece, not 0.09 apart)
    box(top, "li", x0 + 0.045, y1 - 0.1, x1 - 0.045, y1 + 0.1)
    tap_strip(top, *TAP_BOT, "psdm")
    tap_strip(top, *TAP_TOP, "psdm")
    # nsdm over the NMOS row (it meets nothing of psdm: TAP_TOP's ends 0.16 below), psdm over the
    # PMOS row, XLP, and XIN down to the NG tap's psdm (psdm.2: merged, not 0.17 apart)
    sub = [d for d in by.values() if d["island"] == "SUB"]
    box(top, "nsdm", min(d["cols"][0][0] for d in sub) - 0.125, min(d["y0"] for d in sub) - 0.125,
        max(d["cols"][-1][1] for d in sub) + 0.125, Y_N + 0.125)
    row = [by[n] for n in ("XDC", "XSP", "XKP", "XK2P")]
    box(top, "psdm", row[0]["cols"][0][0] - 0.125, Y_P - 0.125, row[-1]["cols"][-1][1] + 0.125,
        max(d["y1"] for d in row) + 0.125)
    for name in ("XLP",):
        d = by[name]
        box(top, "psdm", d["cols"][0][0] - 0.125, d["y0"] - 0.125, d["cols"][-1][1] + 0.125, d["y1"] + 0.125)
    xin = by["XIN"]
    _, tap = island_tap([by["XLN"], by["XDR"]])
    box(top, "psdm", xin["cols"][0][0] - 0.125, tap[3] + 0.125, xin["cols"][-1][1] + 0.125, xin["y1"] + 0.125)


# ---------------------------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------------------------
def draw_wiring(top, by):
    xsn, xsw, xra, xkn, xk2n, xi = (by[n] for n in ("XSN", "XSW", "XRA", "XKN", "XK2N", "XI"))
    xdc, xsp, xkp, xk2p = (by[n] for n in ("XDC", "XSP", "XKP", "XK2P"))
    xdr, xln, xin, xlp, xhc = (by[n] for n in ("XDR", "XLN", "XIN", "XLP", "XHC"))
    _, ng_tap = island_tap([xln, xdr])
    _, hv_tap = island_tap([xhc])
    heads = rz_heads()

    # VSS: every substrate NMOS source on its column's li down to TAP_TOP
    for dev in (xsn, xsw, xkn, xk2n, xi):
        for x in cols_of(dev, "VSS"):
            box(top, "li", x - 0.085, TAP_TOP[1] + 0.1, x + 0.085, dev["y0"] + 0.2)
    # ... XLN's source down the left edge in metal 2
    via1(top, VSS_X, Y_L)
    tap_col(top, VSS_X, Y_L)
    vline(top, "m2", VSS_X, Y_L + 0.16, TAP_TOP[1] + 0.145 - 0.16)
    via1(top, VSS_X, (TAP_TOP[1] + TAP_TOP[3]) / 2)

    # VDD: a metal-1 band over the PMOS row's sources, on to the right n-tap strip
    yv = Y_P + 0.21
    for dev in (xdc, xsp, xkp, xk2p):
        for x in cols_of(dev, "VDD"):
            mcon(top, x, yv)
    hline(top, "m1", TAP_VDD_LEFT[0], TAP_VDD_RIGHT[2], yv)
    # ... XIN's source up to the top n-tap strip in li; XLP's gate and XHC's tap up to it in metal 1
    (x,) = cols_of(xin, "VDD")
    box(top, "li", x - 0.085, xin["y1"] - 0.2, x + 0.085, TAP_VDD_TOP[1] + 0.1)
    xg = g(sum(xlp["gates"][0]) / 2)
    vline(top, "m1", xg, xlp["y1"] + 0.335 - 0.15, TAP_VDD_TOP[3])
    vline(top, "m1", g((hv_tap[0] + hv_tap[2]) / 2), hv_tap[1], TAP_VDD_TOP[3])
    # ... XRA's drain: metal 1 right, metal 2 up to the band
    (x,) = cols_of(xra, "VDD")
    tap_col(top, x, Y_N - 1.7)
    hline(top, "m1", x - 0.115, 23.65, Y_N - 1.7)
    jump(top, 23.65, Y_N - 1.7, yv)

    # NG: the island's bar and tap (draw_devices) to the left edge, metal 2 down to T1, T1 to XSN
    ng_y = g((ng_tap[1] + ng_tap[3]) / 2)
    jump(top, NG_X, ng_y, T1)
    hline(top, "m1", NG_X - 0.15, xsn["gates"][-1][1] + 0.16, T1)
    # ... XIN's drain: its column's li down to the tap's li
    (x,) = cols_of(xin, "NG")
    box(top, "li", x - 0.085, ng_tap[1] + 0.1, x + 0.085, xin["y0"] + 0.2)

    # PG: T2 from the left edge over the XDC/XSP bar to XI's drain, which climbs in metal 2
    (x,) = cols_of(xi, "PG")
    hline(top, "m1", NG_X - 0.15, x + 0.16, T2)
    tap_col(top, x, xi["y0"] + 0.21)
    jump(top, x, xi["y0"] + 0.21, T2)

    # X: a metal-1 band at Y_N - 1 from XSN's drain to XRA's source; XSW's gate (T1) and XSP's
    # drain reach it in metal 2; XCX's top plate lands on XSP's drain
    yx = Y_N - 1.0
    xa = cols_of(xsn, "X")[0]
    (xb,) = cols_of(xra, "X")
    band(top, (xa, xb), yx)
    xg = g(sum(xsw["gates"][0]) / 2)
    jump(top, xg, T1, yx)
    x, ys = x_stack(by)
    mcon(top, x, ys)
    via3_stack(top, x, ys)
    vline(top, "m2", x, ys, yx)
    via1(top, x, yx)

    # RS: XSW's drain down in metal 2 to the serpentine's first head
    (x,) = cols_of(xsw, "RS")
    tap_col(top, x, Y_N - 1.7)
    via1(top, x, Y_N - 1.7)
    hx, hy = heads["RS"]
    vline(top, "m2", x, Y_N - 1.7, hy)
    hline(top, "m2", hx, x + 0.15, hy)
    via1(top, hx, hy)

    # W: the island's band (Y_DR + 0.5) over XDR's inner columns, metal-1 straps down XDC's
    # inner columns (under them), on to the first inverter's gate (T1) in metal 2
    yw = Y_DR + 0.5
    for x in cols_of(xdr, "W"):
        mcon(top, x, yw)
    xw = g(sum(xkp["gates"][0]) / 2)
    hline(top, "m1", cols_of(xdr, "W")[0] - 0.145, xw + 0.16, yw)
    for x in cols_of(xdc, "W"):
        ys = [g(Y_P + 0.85 + k) for k in range(int(xdc["wf"] - 0.85))]
        for y in ys:
            mcon(top, x, y)
        box(top, "m1", x - 0.115, ys[0] - 0.145, x + 0.115, yw)
    jump(top, xw, yw, T1)

    # RD: the island's band (Y_DR + 1.5) over XDR's outer columns to the right edge, metal 2 down
    # to the serpentine's last head
    yr = Y_DR + 1.5
    for x in cols_of(xdr, "RD"):
        mcon(top, x, yr)
    hline(top, "m1", cols_of(xdr, "RD")[0] - 0.145, 29.9 + 0.16, yr)
    via1(top, 29.9, yr)
    hline(top, "m2", 29.9, RD_X + 0.15, yr)
    hx, hy = heads["RD"]
    vline(top, "m2", RD_X, yr, hy)
    via1(top, RD_X, hy)

    # K: the first inverter's drain (one li column across the channel) at T_MID to the second's
    # gate and XI's; KB: the second's drain at T1, up in metal 2 to XIN's gate
    for p, n in ((xkp, xkn), (xk2p, xk2n)):
        (x,) = cols_of(p, p["d"])
        box(top, "li", x - 0.085, n["y0"] + 0.1, x + 0.085, p["y1"] - 0.1)
    (xk,) = cols_of(xkp, "K")
    mcon(top, xk, T_MID)
    hline(top, "m1", xk - 0.145, XI_GATE_X + 0.16, T_MID)
    (xkb,) = cols_of(xk2p, "KB")
    tap_col(top, xkb, T1)
    via1(top, xkb, T1)
    yk = xin["y1"] + 0.335
    vline(top, "m2", xkb, T1, yk)
    hline(top, "m2", XIN_GATE_X, xkb + 0.15, yk)
    via1(top, XIN_GATE_X, yk)

    # LOSS: XLN's drain along Y_L over the island to XLP's drain, metal 2 down to XRA's gate (T1)
    (xa,) = cols_of(xln, "LOSS")
    (xb,) = cols_of(xlp, "LOSS")
    band(top, (xa, xb), Y_L)
    xg = g(sum(xra["gates"][0]) / 2)
    jump(top, xg, Y_L, T1)

    # HOLD: XLP's source to XHC's, a stack up to metal 4 between them, a metal-4 strap down the
    # right edge to XCH's top plate
    (xa,) = cols_of(xlp, "HOLD")
    (xb,) = cols_of(xhc, "HOLD")
    band(top, (xa, xb), Y_L)
    via3_stack(top, HOLD_STACK_X, Y_L)


def draw_caps(top, devs):
    """XCX and XCH with their plates' connections."""
    by = {m[0]: m for m in MIMS}
    # XCX: top plate (X) to the stack on XSP's drain in metal 4; bottom plate (VDD) down a
    # metal-3 tab to a stack on the PMOS row's VDD band
    _, side, _, _, (x, y) = by["XCX"]
    mim(top, x, y, side)
    xs, ys = x_stack(devs)
    box(top, "m4", x + side - 0.2, ys - 0.4, xs + 0.4, ys + 0.4)
    xv, yv = 15.0, Y_P + 0.21
    box(top, "m3", xv - 0.4, yv - 0.4, xv + 0.4, y)
    stack12(top, xv, yv)
    # XCH: bottom plate (VSS) down a metal-3 tab to a stack on TAP_BOT; top plate (HOLD) up the
    # right edge in metal 4 to HOLD's stack
    _, side, _, _, (x, y) = by["XCH"]
    mim(top, x, y, side)
    xv, yv = 28.0, (TAP_BOT[1] + TAP_BOT[3]) / 2
    box(top, "m3", xv - 0.4, yv - 0.4, xv + 0.4, y)
    stack12(top, xv, yv)
    xr = 32.9
    box(top, "m4", x + side - 0.5, y + side - 1.0, xr + 0.4, y + side - 0.2)
    box(top, "m4", xr - 0.4, y + side - 1.0, xr + 0.4, Y_L + 0.4)
    box(top, "m4", HOLD_STACK_X - 0.4, Y_L - 0.4, xr + 0.4, Y_L + 0.4)


def build():
    lib = gdstk.Library("startup", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("startup")
    by = {d["name"]: d for d in devices()}
    draw_serpentine(top)
    draw_devices(top, by)
    draw_wells(top, by)
    draw_wiring(top, by)
    draw_caps(top, by)
    for net, x, y in LABELS:
        label(top, "m1", net, x, y)
    lib.add(top)
    return lib


def main():
    write_gds(build, "startup")


if __name__ == "__main__":
    main()
