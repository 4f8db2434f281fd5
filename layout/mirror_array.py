#!/usr/bin/env python3
"""mirror_array layout: writes build/gds/mirror_array.gds (gdstk, no router, no kit PCells).

One unit cell for each device kind, placed from the placement table below and strapped in
metal 1 and 2; the MIM capacitor XCC (metal 3 / capm / metal 4) sits above the REF array.
Wells: one deep n-well under the whole array, an n-well ring over its edge tied to VDD, and
one isolated p-well island a gate line (REF, REF9, CB = IBIAS, IREF), divided by n-well
strips. Every unit carries its own p-tap strip, wired in metal to its island's gate line
(body = gate). A p-tap ring in the substrate outside the deep n-well is tied to VSS.
XCC's nulling resistor XRZ (res_high_po, 0.35 wide) is a serpentine in the substrate left of
that ring (body VSS), between XCC's bottom plate (CCX, metal 3) and the REF bus.

Rule names in the comments are the kit's (KLayout deck sky130A_mr.drc, Magic sky130A.tech).
All coordinates are in um, on the 5 nm grid.

    python3 layout/mirror_array.py [out.gds]
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (L, RES_S, box, g, label, licons, mcon, mim, ring,  # noqa: E402
                        serpentine_extracted_length, serpentine_run_length, stack12, via1,
                        write_gds)

# ---------------------------------------------------------------------------------------------
# Placement table
# ---------------------------------------------------------------------------------------------
# REF island, 9 x 9 units of W/L 12/3, top row first. d: dummy (S, D, G at REF); L: XBL0, the
# live reference bottom, at the centre; R: replica bottoms XBR0..7 (drain NR), the ring next to
# it; 1..4: the ten bottoms of OUT1..OUT4. Outputs fill the next two rings by walking each ring
# and giving opposite units the same output, cycling 1, 2, 3, 4: every output has its units in
# point-symmetric pairs about the centre (centroid on the centre in x and y), 4 in the 5 x 5
# ring and 6 in the 7 x 7 ring (the same mean distance from the centre).
REF_MAP = """
d d d d d d d d d
d 3 2 1 4 3 2 1 d
d 4 1 4 3 2 1 4 d
d 1 2 R R R 4 3 d
d 2 3 R L R 3 2 d
d 3 4 R R R 2 1 d
d 4 1 2 3 4 1 4 d
d 1 2 3 4 1 2 3 d
d d d d d d d d d
"""

# REF9 island: two columns beside the REF array, rows from the bottom. XBL1..9 are the switched
# reference bottoms, XMS1..4 the follower's sink units (drain REF); d is a dummy at REF9.
REF9_COLUMNS = [
    ["XBL1", "XBL2", "XBL3", "XBL4", "XBL5", "XBL6", "XBL7"],
    ["XBL8", "XBL9", "XMS1", "XMS2", "XMS3", "XMS4", "d"],
]

# CB island: its 9 x 9 array repeats REF_MAP (each output's cascode above its bottom, XCL0 at
# the centre, dummies at IBIAS on the ring and where REF has replicas, which have no cascode).
# Its two outer columns, over the REF9 columns, rows from the bottom: the cascodes of the REF9
# bottoms, one row above their bottom's row, so that every drain track runs straight up, and XCR,
# the replica diode (source NR). d is a dummy at IBIAS.
CB_EXT_COLUMNS = [
    ["d", "XCL1", "XCL2", "XCL3", "XCL4", "XCL5", "XCL6", "XCL7", "d"],
    ["d", "XCL8", "XCL9", "XCR", "d", "d", "d", "d", "d"],
]

# The follower's half-unit sink XMS0 (W/L 6/3) sits in the REF island beside its top dummy row;
# the follower XMF (IREF island) spans the top of the array.
REF_EXTRA = "XMS0"


def placement():
    """The placement table: one entry a unit, dummies included.

    Each entry: name, kind, island, (column, row) in its array, (x, y) of its cell's origin,
    and for drawn transistors the schematic's terminals (drain, gate, source, body).
    """
    rows = [line.split() for line in REF_MAP.strip().splitlines()][::-1]
    units, count = [], {k: 0 for k in "1234"}
    replica = 0
    for r, line in enumerate(rows):
        for c, code in enumerate(line):
            xy = (c * PX, r * PY)
            if code == "d":
                units.append(_unit(f"DREF_{c}_{r}", "bottom", "REF", (c, r), xy, "REF", "REF", "REF"))
                units.append(_unit(f"DCB_{c}_{r}", "cascode", "CB", (c, r), _cb_xy(c, r), "IBIAS", "IBIAS", "IBIAS"))
            elif code == "L":
                units.append(_unit("XBL0", "bottom", "REF", (c, r), xy, "NL0", "REF", "VSS"))
                units.append(_unit("XCL0", "cascode", "CB", (c, r), _cb_xy(c, r), "IREF", "IBIAS", "NL0"))
            elif code == "R":
                units.append(_unit(f"XBR{replica}", "bottom", "REF", (c, r), xy, "NR", "REF", "VSS"))
                units.append(_unit(f"DCB_{c}_{r}", "cascode", "CB", (c, r), _cb_xy(c, r), "IBIAS", "IBIAS", "IBIAS"))
                replica += 1
            else:
                u = count[code]
                count[code] += 1
                units.append(_unit(f"XB{code}_{u}", "bottom", "REF", (c, r), xy, f"N{code}_{u}", "REF", "VSS"))
                units.append(_unit(f"XC{code}_{u}", "cascode", "CB", (c, r), _cb_xy(c, r), f"OUT{code}", "IBIAS", f"N{code}_{u}"))
    units.append(_unit(REF_EXTRA, "half", "REF", (9, 8), (9 * PX, 8 * PY), "REF", "REF", "VSS"))
    for i, column in enumerate(REF9_COLUMNS):
        for r, name in enumerate(column):
            xy = (REF9_X[i], r * PY)
            if name == "d":
                units.append(_unit(f"DREF9_{i}_{r}", "bottom", "REF9", (9 + i, r), xy, "REF9", "REF9", "REF9"))
            elif name.startswith("XMS"):
                units.append(_unit(name, "bottom", "REF9", (9 + i, r), xy, "REF", "REF9", "VSS"))
            else:
                units.append(_unit(name, "bottom", "REF9", (9 + i, r), xy, "NL" + name[3:], "REF9", "VSS"))
    for i, column in enumerate(CB_EXT_COLUMNS):
        for r, name in enumerate(column):
            xy = (REF9_X[i], CB_Y + r * QY)
            if name == "d":
                units.append(_unit(f"DCB_{9 + i}_{r}", "cascode", "CB", (9 + i, r), xy, "IBIAS", "IBIAS", "IBIAS"))
            elif name == "XCR":
                units.append(_unit(name, "diode", "CB", (9 + i, r), xy, "IBIAS", "IBIAS", "NR"))
            else:
                units.append(_unit(name, "cascode", "CB", (9 + i, r), xy, "IREF", "IBIAS", "NL" + name[3:]))
    units.append(_unit("XMF", "follower", "IREF", (0, 0), (0.0, XMF_Y), "VDD", "IREF", "REF"))
    return units


def _unit(name, kind, island, place, xy, drain, gate, source):
    body = {"REF": "REF", "REF9": "REF9", "CB": "IBIAS", "IREF": "IREF"}[island]
    return {"name": name, "kind": kind, "island": island, "place": place, "xy": xy,
            "dummy": name.startswith("D"), "d": drain, "g": gate, "s": source, "b": body}


def _cb_xy(c, r):
    return (c * PX, CB_Y + r * QY)


# ---------------------------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------------------------
PX = PY = 7.2           # bottom unit pitch: diffusion 6.87 wide + 0.33 (difftap.3, 0.27); 6.0 tall
                        # + poly bar, p-tap strip and 0.28 to the next row's diffusion (difftap.3)
HALF_W = 3.8            # XMS0's cell: one finger, diffusion 3.58
REF9_X = (66.2, 73.4)   # REF9 columns: 0.9 um n-well strip (nwell.1, 0.84) at 0.48 and 0.35 um
                        # from the diffusions on either side (difftap.9, 0.34)
CB_Y = 66.05            # CB rows: above a 0.94 um n-well strip with two metal-1 lines (NR, REF)
QY = 2.0                # cascode row pitch: diffusion 1.08, tap strip, 0.33 to the next diffusion
XMF_Y = 86.4            # the follower's island, above the output lines OUT1..4
TRACK0, TRACK = 2.175, 0.42   # drain tracks in a column: metal 2, 0.26 wide (a via's pad),
                              # 0.16 apart (met2.2, 0.14); track k serves the unit in row k + 1
OUTX = {"OUT1": 5.2, "OUT2": 5.62, "OUT3": 6.04, "OUT4": 6.46, "IREF": 6.88}  # output verticals
LINES = {"OUT1": 84.5, "OUT2": 85.0, "OUT3": 85.5, "OUT4": 86.0}  # output lines (metal 1, 0.3)
NR_Y, REFLINE_Y = 65.1, 65.65   # NR and REF lines in the strip between REF and CB (metal 1, 0.3)
# p-well islands (the holes of the n-well), each at least 0.34 from n+ diffusion (difftap.9)
# and 0.13 from p+ tap (difftap.11)
HOLES = {
    "REF": [(-0.4, 0.1, 64.95, 65.16), (64.95, 57.7, 68.75, 65.16)],
    "REF9": [(65.85, 0.1, 80.8, 50.76)],
    "CB": [(-0.4, 66.1, 80.8, 84.27)],
    "IREF": [(-0.4, 86.25, 65.2, 91.7)],
}
INNER = (-0.4, 0.1, 80.8, 91.7)    # inner edge of the n-well ring
RING_NW = 2.0           # n-well ring width: over the deep n-well's edge 0.4 outside and 1.6
                        # inside (nwell.5a: 0.4 and 1.03), with the VDD n-tap in its outer part
REF_BUS_X, IBIAS_BUS_X = (-1.6, -1.3), (-0.95, -0.65)   # metal-1 buses left of the array
REF9_BUS_X = (81.05, 81.35)
VSS_BUS_X = (65.25, 65.55)      # metal 2, over the n-well strip between REF and REF9

# ---------------------------------------------------------------------------------------------
# Unit cells (device, contacts, p-tap strip and the local interconnect that ties gate to tap)
# ---------------------------------------------------------------------------------------------
# Bottom unit, W/L 12/3 as two fingers of 6/3 with a shared drain: source | gate | drain | gate |
# source along x. Diffusion columns 0.29 wide: licon 0.17 at 0.06 from the diffusion's edge
# (licon.5c) and 0.06 from the gate (licon.11, 0.055); this is the schematic's 0.29 um.
BU_DIFF_Y = (0.5, 6.5)
BU_COLS = [(0.0, 0.29), (3.29, 3.58), (6.58, 6.87)]   # S1, D, S2
BU_GATES = [(0.29, 3.29), (3.58, 6.58)]
BU_LI_Y = (0.615, 6.385)        # column li: 0.08 past the first and last licon (li.5)
BU_VSS_Y, BU_MID_Y, BU_GATE_Y = 0.9, 3.5, 7.015   # metal-1 bands: VSS, drain, gate line
TAP_Y = (7.13, 7.42)            # p-tap strip: 0.25 over the poly contacts (Magic: licon.9 +
                                # psdm.5a, 0.235), 0.28 under the next row's diffusion (difftap.3)
SLAB_Y = (6.71, 7.36)           # li over poly contacts and tap contacts: gate = body


def bottom_cell(name, cols, gates, width):
    cell = gdstk.Cell(name)
    y0, y1 = BU_DIFF_Y
    box(cell, "diff", cols[0][0], y0, cols[-1][1], y1)
    for gx0, gx1 in gates:
        # gate, 0.13 past the diffusion below (poly.8) and up into the contact bar
        box(cell, "poly", gx0, y0 - 0.13, gx1, 6.96)
    # poly bar joining the fingers, 0.13 over the diffusion (poly.4, 0.075); its contacts 0.21
    # over the diffusion (licon.14, 0.19), enclosed 0.08 by poly (licon.8a) and 0.1 by npc
    box(cell, "poly", gates[0][0], 6.63, gates[-1][1], 6.96)
    licons(cell, gates[0][0] + 0.08, 6.71, gates[-1][1] - 0.08, 6.88)
    box(cell, "npc", gates[0][0] + 0.07, 6.61, gates[-1][1] - 0.07, 6.98)
    for cx0, cx1 in cols:
        licons(cell, cx0 + 0.06, y0 + 0.06, cx1 - 0.06, y1 - 0.06)
        box(cell, "li", cx0 + 0.06, BU_LI_Y[0], cx1 - 0.06, BU_LI_Y[1])
    box(cell, "tap", 0, TAP_Y[0], width, TAP_Y[1])
    licons(cell, 0.12, TAP_Y[0] + 0.06, width - 0.12, TAP_Y[1] - 0.06)   # licon.7: 0.12 at the ends
    box(cell, "li", 0, SLAB_Y[0], width, SLAB_Y[1])
    return cell


# Cascode unit, W/L 2/0.5: gate along x, source row below it, drain row above, poly contact at
# its left end (0.22 from the diffusion, licon.14), p-tap strip above; metal-1 lanes: source at
# y 0.545, drain at 1.335, IBIAS strap over the tap strip at 1.925.
CU_DIFF = (0.75, 0.4, 2.75, 1.48)
CU_S_Y, CU_D_Y, CU_TAP_Y = (0.46, 0.63), (1.25, 1.42), (1.78, 2.07)
CU_S_LANE, CU_D_LANE, CU_TAP_LANE = 0.545, 1.335, 1.925


def cascode_cell():
    cell = gdstk.Cell("ma_unit_cascode")
    x0, y0, x1, y1 = CU_DIFF
    box(cell, "diff", x0, y0, x1, y1)
    box(cell, "poly", 0.28, 0.69, x1 + 0.13, 1.19)          # L = 0.5; endcap 0.13 (poly.8)
    box(cell, "licon", 0.36, 0.855, 0.53, 1.025)             # poly contact
    box(cell, "npc", 0.26, 0.755, 0.63, 1.125)
    for ly0, ly1 in (CU_S_Y, CU_D_Y):
        licons(cell, x0 + 0.06, ly0, x1 - 0.06, ly1)
        box(cell, "li", x0 - 0.015, ly0, x1 + 0.015, ly1)      # 0.08 past the end licons (li.5)
    box(cell, "li", 0.28, 0.855, 0.61, 1.025)                # over the poly contact
    box(cell, "li", 0.36, 0.855, 0.53, 2.05)                 # gate to tap
    box(cell, "tap", 0, CU_TAP_Y[0], PX, CU_TAP_Y[1])
    licons(cell, 0.12, CU_TAP_Y[0] + 0.06, PX - 0.12, CU_TAP_Y[1] - 0.06)
    box(cell, "li", 0, 1.80, PX, 2.05)
    return cell


# Replica diode XCR, W/L 0.42/1.5: gate along y, drain (left) tied to the gate and the tap in li,
# source (right) on a metal-1 lane at y 0.91.
def diode_cell():
    cell = gdstk.Cell("ma_unit_replica_diode")
    box(cell, "diff", 0.75, 0.7, 2.83, 1.12)
    box(cell, "poly", 1.04, 0.57, 2.54, 1.58)                # L = 1.5, contact head above
    box(cell, "licon", 1.705, 1.33, 1.875, 1.50)             # 0.21 over the diffusion (licon.14)
    box(cell, "npc", 1.605, 1.23, 1.975, 1.60)
    box(cell, "licon", 0.81, 0.825, 0.98, 0.995)             # drain
    box(cell, "licon", 2.60, 0.825, 2.77, 0.995)             # source
    box(cell, "li", 0.81, 0.745, 0.98, 2.05)                 # drain to the tap strip
    box(cell, "li", 0.81, 1.33, 1.955, 1.50)                 # ... and to the gate contact
    box(cell, "li", 2.60, 0.745, 2.77, 1.075)
    box(cell, "tap", 0, CU_TAP_Y[0], PX, CU_TAP_Y[1])
    licons(cell, 0.12, CU_TAP_Y[0] + 0.06, PX - 0.12, CU_TAP_Y[1] - 0.06)
    box(cell, "li", 0, 1.80, PX, 2.05)
    return cell


# Follower XMF, W/L 200/1: 50 fingers of 4/1, source and drain columns alternating (the even
# columns are sources), tap strip and poly bar below the fingers; poly contacts 0.25 over the
# tap (licon.9 + psdm.5a) and 0.21 under the diffusion (licon.14). Metal-1 bands: IREF over the
# tap (y 0.25), VDD on the drains (1.8), REF on the sources (3.7).
XMF_N, XMF_PITCH = 50, 1.29     # finger pitch: gate 1.0 + a 0.29 contact column
XMF_DIFF_Y = (0.92, 4.92)
XMF_IREF_Y, XMF_VDD_Y, XMF_REF_Y = (0.05, 0.45), (1.5, 2.1), (3.4, 4.0)
XMF_WIDTH = XMF_N * XMF_PITCH + 0.29


def follower_cell():
    cell = gdstk.Cell("ma_follower")
    y0, y1 = XMF_DIFF_Y
    box(cell, "diff", 0, y0, XMF_WIDTH, y1)
    for j in range(XMF_N):
        gx = j * XMF_PITCH + 0.29
        box(cell, "poly", gx, 0.46, gx + 1.0, y1 + 0.13)
    box(cell, "poly", 0.29, 0.46, XMF_WIDTH - 0.29, 0.79)
    licons(cell, 0.37, 0.54, XMF_WIDTH - 0.37, 0.71)
    box(cell, "npc", 0.27, 0.44, XMF_WIDTH - 0.27, 0.81)
    for j in range(XMF_N + 1):
        cx = j * XMF_PITCH
        licons(cell, cx + 0.06, y0 + 0.06, cx + 0.23, y1 - 0.06)
        box(cell, "li", cx + 0.06, y0 + 0.135, cx + 0.23, y1 - 0.135)
        mcon(cell, cx + 0.145, sum(XMF_REF_Y if j % 2 == 0 else XMF_VDD_Y) / 2)
    box(cell, "tap", 0, 0, XMF_WIDTH, 0.29)
    licons(cell, 0.12, 0.06, XMF_WIDTH - 0.12, 0.23)
    box(cell, "li", 0, 0.06, XMF_WIDTH, 0.71)
    for x in range(1, int(XMF_WIDTH), 2):
        mcon(cell, x, 0.225)
    for band in (XMF_IREF_Y, XMF_VDD_Y, XMF_REF_Y):
        box(cell, "m1", 0, band[0], XMF_WIDTH, band[1])
    box(cell, "nsdm", -0.125, 0.415, XMF_WIDTH + 0.125, y1 + 0.125)
    box(cell, "psdm", -0.125, -0.125, XMF_WIDTH + 0.125, 0.415)
    return cell


# ---------------------------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------------------------
def track_x(unit):
    """x of the metal-2 track that carries a bottom's drain up to its cascode."""
    col, row = unit["place"]
    x = unit["xy"][0]
    if unit["island"] == "REF9":
        return x + TRACK0 + row * TRACK
    return x + TRACK0 + (row - 1) * TRACK


def assign_tracks(units):
    """Each live bottom's drain track; its cascode's source lands on the same track. XCR's
    source (NR) takes the track of the REF9 dummy's row, which carries no drain."""
    by = {u["name"]: u for u in units}
    for u in units:
        if u["kind"] in ("bottom", "half") and u["d"] not in (u["g"], "VSS"):
            u["track"] = track_x(u)
    by["XCR"]["track"] = by["XBL9"]["xy"][0] + TRACK0 + 6 * TRACK
    for u in units:
        if u["kind"] == "cascode" and not u["dummy"]:
            u["track"] = by["XB" + u["name"][2:]]["track"]


def build():
    lib = gdstk.Library("mirror_array", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("mirror_array")
    kinds = {
        "bottom": bottom_cell("ma_unit_bottom", BU_COLS, BU_GATES, PX),
        "half": bottom_cell("ma_unit_bottom_half", BU_COLS[:1] + [(3.29, 3.58)], BU_GATES[:1], HALF_W),
        "cascode": cascode_cell(),
        "diode": diode_cell(),
        "follower": follower_cell(),
    }
    units = placement()
    assign_tracks(units)
    for u in units:
        top.add(gdstk.Reference(kinds[u["kind"]], u["xy"]))

    # implants and lvtn: one band a row of units, so that neighbouring units share them
    # (nsdm.1, psdm.1: 0.38 apart or merged); nsdm and psdm meet between diffusion and tap
    for r in range(9):
        y = r * PY
        x1 = 9 * PX + (HALF_W if r == 8 else 0)
        box(top, "nsdm", -0.125, y + 0.375, x1 + 0.125, y + 6.975)
        box(top, "psdm", -0.125, y + 6.975, x1 + 0.125, y + 7.545)
    for r in range(7):
        y = r * PY
        box(top, "nsdm", REF9_X[0] - 0.125, y + 0.375, REF9_X[1] + PX + 0.125, y + 6.975)
        box(top, "psdm", REF9_X[0] - 0.125, y + 6.975, REF9_X[1] + PX + 0.125, y + 7.545)
    for r in range(9):
        y = CB_Y + r * QY
        box(top, "nsdm", -0.125, y + 0.275, REF9_X[1] + PX + 0.125, y + 1.655)
        box(top, "psdm", -0.125, y + 1.655, REF9_X[1] + PX + 0.125, y + 2.195)
        box(top, "tap", 9 * PX, y + CU_TAP_Y[0], REF9_X[0], y + CU_TAP_Y[1])   # joins the strips
    for holes in HOLES.values():
        for h in holes:
            box(top, "lvtn", *h)          # lvtn over every island: every NMOS here is lvt

    draw_wells(top)
    for u in units:
        wire_unit(top, u)
    draw_straps(top, units)
    draw_mim(top)
    draw_rz(top)
    for text, layer, x, y in [("VDD", "m1", -2.05, 40.0), ("VSS", "m1", INNER[0] - RING_NW - 0.445, 40.0),
                              ("REF", "m1", -1.45, 40.0), ("REF9", "m1", 81.2, 20.0), ("IBIAS", "m1", -0.8, 75.0),
                              ("IREF", "m1", 30.0, XMF_Y + 0.25)] + \
                             [(k, "m1", 3.0, y) for k, y in LINES.items()]:
        label(top, layer, text, x, y)
    lib.add(top, *kinds.values())
    return lib


def draw_wells(top):
    """Deep n-well, n-well ring and strips (the islands are its holes), VDD n-tap ring, VSS p-tap ring."""
    x0, y0, x1, y1 = INNER
    ox0, oy0, ox1, oy1 = x0 - RING_NW, y0 - RING_NW, x1 + RING_NW, y1 + RING_NW
    box(top, "dnwell", ox0 + 0.4, oy0 + 0.4, ox1 - 0.4, oy1 - 0.4)
    outer = gdstk.rectangle((ox0, oy0), (ox1, oy1))
    holes = [gdstk.rectangle((g(a), g(b)), (g(c), g(d))) for hs in HOLES.values() for a, b, c, d in hs]
    for p in gdstk.boolean(outer, holes, "not", layer=L["nwell"][0], datatype=L["nwell"][1]):
        top.add(p)
    # VDD n-tap ring in the n-well ring, 0.2 inside its outer edge (n-well over n-tap 0.18,
    # difftap.10), and the VSS p-tap ring in the substrate 0.3 outside it (difftap.11, 0.13)
    ring(top, "tap", ox0 + 0.2, oy0 + 0.2, ox1 - 0.2, oy1 - 0.2, 0.29, "nsdm", "m1")
    ring(top, "tap", ox0 - 0.59, oy0 - 0.59, ox1 + 0.59, oy1 + 0.59, 0.29, "psdm", "m1")


def wire_unit(top, u):
    """Per-unit wiring: dummies tied to their island's net in li; live units onto their bands."""
    x, y = u["xy"]
    if u["kind"] in ("bottom", "half"):
        cols = BU_COLS if u["kind"] == "bottom" else BU_COLS[:1] + [(3.29, 3.58)]
        gate_net = u["g"]
        for i, (cx0, cx1) in enumerate(cols):
            net = u["d"] if i == 1 else u["s"]
            if net == gate_net:                       # tied to the gate line: li up to the slab
                box(top, "li", x + cx0 + 0.06, y + BU_LI_Y[1] - 0.1, x + cx1 - 0.06, y + SLAB_Y[0] + 0.1)
            elif net == "VSS":
                mcon(top, x + (cx0 + cx1) / 2, y + BU_VSS_Y)
            else:                                      # the drain: up to its track
                xd, xt, ym = x + (cx0 + cx1) / 2, track_x(u), y + BU_MID_Y
                mcon(top, xd, ym)
                box(top, "m1", min(xd, xt) - 0.16, ym - 0.13, max(xd, xt) + 0.16, ym + 0.13)
                via1(top, xt, ym)
        for mx in ((1.0, 3.5, 6.0) if u["kind"] == "bottom" else (1.0, 3.0)):
            mcon(top, x + mx, y + BU_GATE_Y)
    elif u["kind"] == "cascode":
        if u["dummy"]:
            box(top, "li", x + 0.36, y + CU_S_Y[0], x + CU_DIFF[2] + 0.015, y + CU_S_Y[1])
            box(top, "li", x + 0.36, y + CU_D_Y[0], x + CU_DIFF[2] + 0.015, y + CU_D_Y[1])
            box(top, "li", x + 0.36, y + CU_S_Y[0], x + 0.53, y + 2.05)
        else:
            for lane, xt in ((CU_S_LANE, u["track"]), (CU_D_LANE, x + OUTX[u["d"]])):
                mcon(top, x + 2.585, y + lane)
                box(top, "m1", min(x + 2.425, xt - 0.16), y + lane - 0.13, max(x + 2.745, xt + 0.16), y + lane + 0.13)
                via1(top, xt, y + lane)
        for mx in (1.5, 3.5, 5.5):
            mcon(top, x + mx, y + CU_TAP_LANE)
    elif u["kind"] == "diode":
        mcon(top, x + 2.685, y + 0.91)
        box(top, "m1", x + 2.525, y + 0.78, u["track"] + 0.16, y + 1.04)
        via1(top, u["track"], y + 0.91)
        for mx in (1.5, 3.5, 5.5):
            mcon(top, x + mx, y + CU_TAP_LANE)


def draw_straps(top, units):
    """Metal-1 row bands and buses, metal-2 drain tracks and output verticals."""
    oy0 = INNER[1] - RING_NW
    # REF and REF9 rows: VSS band (sources), gate band (gate and tap: body = gate)
    for r in range(9):
        y = r * PY
        x1 = 9 * PX + (HALF_W if r == 8 else 0)
        box(top, "m1", -0.1, y + 0.6, REF9_X[1] + PX - 0.1 if r < 7 else max(x1 - 0.1, VSS_BUS_X[1] + 0.1), y + 1.2)
        box(top, "m1", REF_BUS_X[0], y + 6.85, x1 + 0.05, y + 7.18)                              # REF
        via1(top, sum(VSS_BUS_X) / 2, y + BU_VSS_Y)
        if r < 7:
            box(top, "m1", REF9_X[0] - 0.1, y + 6.85, REF9_BUS_X[1], y + 7.18)                   # REF9
    box(top, "m1", REF_BUS_X[0], 6.85, REF_BUS_X[1], XMF_Y + XMF_REF_Y[1])     # REF bus
    box(top, "m1", REF_BUS_X[0], XMF_Y + XMF_REF_Y[0], 0.1, XMF_Y + XMF_REF_Y[1])
    box(top, "m1", REF9_BUS_X[0], 6.85, REF9_BUS_X[1], 6 * PY + 7.18)           # REF9 bus
    # VSS bus, metal 2 over the n-well strip, down across the VDD ring to the VSS ring
    vss_y = oy0 - 0.59 + 0.145
    box(top, "m2", VSS_BUS_X[0], vss_y - 0.2, VSS_BUS_X[1], 8 * PY + BU_VSS_Y + 0.2)
    via1(top, sum(VSS_BUS_X) / 2, vss_y)
    # XMF: VDD band to the VDD ring on the right
    box(top, "m1", XMF_WIDTH - 0.1, XMF_Y + XMF_VDD_Y[0], INNER[2] + RING_NW - 0.2, XMF_Y + XMF_VDD_Y[1])
    # IREF band (over XMF's tap) runs right over the CB island's outer columns
    box(top, "m1", XMF_WIDTH - 0.1, XMF_Y + XMF_IREF_Y[0], REF9_X[1] + OUTX["IREF"] + 0.2, XMF_Y + XMF_IREF_Y[1])
    # CB rows: IBIAS strap over the tap strips, to the IBIAS bus
    for r in range(9):
        y = CB_Y + r * QY + CU_TAP_LANE
        box(top, "m1", IBIAS_BUS_X[0], y - 0.145, REF9_X[1] + PX - 0.1, y + 0.145)
    box(top, "m1", IBIAS_BUS_X[0], CB_Y, IBIAS_BUS_X[1], CB_Y + 8 * QY + 2.07)
    # NR and REF lines in the strip between the REF and CB islands
    by = {u["name"]: u for u in units}
    nr_x = by["XCR"]["track"]
    reps = [u["track"] for u in units if u["name"].startswith("XBR")]
    box(top, "m1", min(reps) - 0.16, NR_Y - 0.15, nr_x + 0.16, NR_Y + 0.15)
    xms = [u["track"] for u in units if u["name"].startswith("XMS") and u["kind"] == "bottom"]
    box(top, "m1", REF_BUS_X[0], REFLINE_Y - 0.15, max(xms) + 0.16, REFLINE_Y + 0.15)
    # metal-2 drain tracks: bottom's drain (unit centre row) up to its cascode's source lane,
    # or to the NR line (replicas) or the REF line (sink units)
    for u in units:
        if u["kind"] != "bottom" or u["dummy"]:
            continue
        y_from = u["xy"][1] + BU_MID_Y
        if u["d"] == "NR":
            y_to = NR_Y
        elif u["d"] == "REF":
            y_to = REFLINE_Y
        else:
            casc = by["XC" + u["name"][2:]]
            y_to = casc["xy"][1] + CU_S_LANE
        box(top, "m2", u["track"] - 0.13, y_from - 0.16, u["track"] + 0.13, y_to + 0.16)
        if y_to in (NR_Y, REFLINE_Y):
            via1(top, u["track"], y_to)
    via1(top, nr_x, NR_Y)
    box(top, "m2", nr_x - 0.13, NR_Y - 0.16, nr_x + 0.13, by["XCR"]["xy"][1] + 0.91 + 0.16)
    # output verticals: from each column's lowest cascode of an output up to that output's line
    columns = {}
    for u in units:
        if u["kind"] == "cascode" and not u["dummy"]:
            key = (u["xy"][0], u["d"])
            columns[key] = min(columns.get(key, 1e9), u["xy"][1] + CU_D_LANE)
    spans = {}
    for (x, net), y_low in columns.items():
        xv = x + OUTX[net]
        y_top = XMF_Y + sum(XMF_IREF_Y) / 2 if net == "IREF" else LINES[net]
        box(top, "m2", xv - 0.13, y_low - 0.16, xv + 0.13, y_top + 0.16)
        via1(top, xv, y_top)
        spans.setdefault(net, []).append(xv)
    for net, y in LINES.items():
        box(top, "m1", min(spans[net] + [3.0]) - 0.16, y - 0.15, max(spans[net]) + 0.16, y + 0.15)


# ---------------------------------------------------------------------------------------------
# Compensation: XCC (MIM) and its nulling resistor XRZ (high_po serpentine)
# ---------------------------------------------------------------------------------------------
MIM_SIDE = 29.6         # XCC w = l = 29.6 um (1.75 pF); LVS compares w and l within 1 %
MIM_C0 = 0.9            # its lower-left corner: over the REF array's lower-left units, next to
                        # XRZ's CCX end, so that CCX (high impedance) stays short

RZ_W, RZ_L = 0.35, 640.0     # XRZ as in the schematic: w 0.35 (the kit's narrowest), l 640
RZ_N = 7                # runs: odd, so its ends lie at the bottom (CCX) and the top (REF)
RZ_S = RES_S            # run to run, as the kit's serpentine PCell draws it (res_spacing)
RZ_X0 = -3.65           # right edge of run 0: 0.66 from the VSS p-tap ring (poly.9, 0.48), its
                        # psdm 0.425 from the ring's (psdm.1, 0.38)
RZ_HEAD = 2.08          # contact head: licon 0.19 x 2.0 (the kit's precision resistor contact),
                        # poly 0.08 past it; 2.16 of xpc in Magic (licon.1c + li.5)


def rz_run_length():
    """The height H between the outer edges of the bottom and top bends that makes Magic extract
    l = RZ_L (primitives.serpentine_run_length)."""
    return serpentine_run_length(RZ_L, RZ_W, RZ_N, RZ_S)


def rz_extracted_length(h, n=RZ_N, inset=0.0):
    """Magic's l for n runs of height h (outer edges of the bends); inset is how far inside the
    bends' outer edges each end's contact edge lies (0 here)."""
    return serpentine_extracted_length(h, RZ_W, n, RZ_S, inset)


def rz_runs():
    """(x0, x1) of each run, run 0 nearest the array; the bottom bend's outer edge yb, the top's yt."""
    oy0, oy1 = INNER[1] - RING_NW, INNER[3] + RING_NW
    h = rz_run_length()
    mid = (oy0 + oy1) / 2                                   # centred on the VSS ring's height
    yb = g(mid - h / 2)
    runs = [(g(RZ_X0 - RZ_W - k * (RZ_W + RZ_S)), g(RZ_X0 - k * (RZ_W + RZ_S))) for k in range(RZ_N)]
    return runs, yb, g(yb + h)


def draw_rz(top):
    """XRZ, CCX (bottom of run 0) to REF (top of run N-1): poly with poly.res (66/13) over the body,
    psdm, npc and rpm over all, licon 0.19 x 2.0 in each head, li and metal 1 on it.
    Magic names a 0.35-wide high_po sky130_fd_pr__res_high_po_0p35 (l only), which LVS takes as
    res_high_po of w 0.35; the extracted netlist simulates it with that card's own model."""
    runs, yb, yt = rz_runs()
    w = RZ_W
    for k, (x0, x1) in enumerate(runs):
        y0 = yb - RZ_HEAD if k == 0 else yb
        y1 = yt + RZ_HEAD if k == RZ_N - 1 else yt
        box(top, "poly", x0, y0, x1, y1)
        box(top, "poly.res", x0, yb, x1, yt)
        if k < RZ_N - 1:                                    # bend to the next run
            xa = runs[k + 1][0]
            yy = (yt - w, yt) if k % 2 == 0 else (yb, yb + w)
            box(top, "poly", xa, yy[0], x1, yy[1])
            box(top, "poly.res", xa, yy[0], x1, yy[1])
    left, right = runs[-1][0], runs[0][1]
    bottom, top_y = yb - RZ_HEAD, yt + RZ_HEAD
    box(top, "npc", left - 0.095, bottom - 0.095, right + 0.095, top_y + 0.095)
    box(top, "psdm", left - 0.11, bottom - 0.11, right + 0.11, top_y + 0.11)
    box(top, "rpm", left - 0.2, bottom - 0.2, right + 0.2, top_y + 0.2)
    ends = {}
    # licon from each body edge (yb, yt) 2.0 into its head
    for net, (x0, x1), c0, c1 in (("CCX", runs[0], yb - 2.0, yb), ("REF", runs[-1], yt, yt + 2.0)):
        box(top, "licon", x0 + 0.08, c0, x1 - 0.08, c1)
        box(top, "li", x0, min(c0, c1) - 0.08, x1, max(c0, c1) + 0.08)    # li.5: 0.08 at the ends
        xm, ym = (x0 + x1) / 2, (c0 + c1) / 2
        for dy in (-0.72, -0.36, 0.0, 0.36, 0.72):
            mcon(top, xm, ym + dy)
        box(top, "m1", xm - 0.16, ym - 0.865, xm + 0.16, ym + 0.865)
        ends[net] = (xm, ym)
    # CCX: via 1 and 2 on the bottom head, metal 3 up and right onto XCC's bottom plate
    xm, ym = ends["CCX"]
    stack12(top, xm, ym)
    yc = MIM_C0 + 1.0
    box(top, "m3", xm - 0.4, ym - 0.4, xm + 0.4, yc + 0.4)
    box(top, "m3", xm - 0.4, yc - 0.4, MIM_C0, yc + 0.4)
    # REF: via 1 on the top head, metal 2 right over both rings and down onto the REF bus
    xm, ym = ends["REF"]
    via1(top, xm, ym)
    xb, yr = sum(REF_BUS_X) / 2, XMF_Y + XMF_REF_Y[1] - 0.3
    box(top, "m2", xm - 0.13, ym - 0.13, xb + 0.13, ym + 0.13)
    box(top, "m2", xb - 0.13, yr - 0.16, xb + 0.13, ym + 0.13)
    via1(top, xb, yr)


def draw_mim(top):
    """XCC, 29.6 x 29.6 um MIM over the REF array's lower-left units: metal-3 bottom plate (CCX),
    capm, metal-4 top plate (IREF). The bottom plate reaches XRZ through a metal-3 tab at its
    left (draw_rz); the top plate reaches the IREF band through a metal-4 strap and a via stack
    in column 0 of the CB rows."""
    c0, c1 = MIM_C0, MIM_C0 + MIM_SIDE
    mim(top, c0, c0, MIM_SIDE)
    # top plate to IREF: metal-4 strap up to a via stack on the IREF band
    xs, ys = 1.3, XMF_Y + sum(XMF_IREF_Y) / 2
    box(top, "m4", c0, c1 - 1.0, xs + 0.4, ys + 0.4)
    box(top, "via3", xs - 0.1, ys - 0.1, xs + 0.1, ys + 0.1)
    box(top, "m3", xs - 0.4, ys - 0.4, xs + 0.4, ys + 0.4)
    box(top, "via2", xs - 0.1, ys - 0.1, xs + 0.1, ys + 0.1)
    box(top, "m2", xs - 0.3, ys - 0.3, xs + 0.3, ys + 0.3)
    box(top, "via1", xs - 0.075, ys - 0.075, xs + 0.075, ys + 0.075)


def main():
    write_gds(build, "mirror_array")


if __name__ == "__main__":
    main()
