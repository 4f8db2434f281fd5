"""Drawing primitives shared by every block's layout script (gdstk, no kit PCells).

The GDS layer map, the 5 nm grid, rectangles, wires, contact and via arrays with their pads,
labels and tap rings, MOS fingers, the MIM capacitor's plates and the res_high_po serpentine's
length arithmetic. What is placed where, and why, stays in each block's own script.

Rule names in the comments are the kit's (KLayout deck sky130A_mr.drc, Magic sky130A.tech).
All coordinates are in um.

    import os, sys
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from primitives import L, g, box, ...
"""
import os
import sys

import gdstk

# GDS layers (sky130A.lyp)
L = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "poly.res": (66, 13),
    "m1.label": (68, 5), "m2.label": (69, 5),
}


def g(v):
    """Snap to the 5 nm grid (x.1b)."""
    return round(round(v / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    a, b = L[layer]
    cell.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))), layer=a, datatype=b))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred in it."""
    nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-9) + 1)
    sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
    sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = g(sx + i * (size + space)), g(sy + j * (size + space))
            box(cell, layer, x, y, x + size, y + size)


def licons(cell, x0, y0, x1, y1):
    cuts(cell, "licon", x0, y0, x1, y1, 0.17, 0.17)     # licon.1 0.17, licon.2 0.17


def mcon(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)   # ct.1 0.17


def via1(cell, x, y):
    """Via 1 with its metal-1 and metal-2 pads: 0.085 on two sides, 0.055 on the others."""
    box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)   # via.1a 0.15
    box(cell, "m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)         # via.4a, via.5a; m1.6 area
    box(cell, "m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)         # m2.4, m2.5


def stack12(top, x, y):
    """Via 1 and via 2 stacked, with their metal-1, metal-2 and metal-3 pads."""
    box(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)             # via2.1a 0.2
    box(top, "m2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(top, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(top, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(top, "m3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def label(cell, layer, text, x, y):
    a, b = L[layer + ".label"]
    cell.add(gdstk.Label(text, (g(x), g(y)), layer=a, texttype=b))


def tap_strip(cell, x0, y0, x1, y1, implant, metal="m1", end=0.12, layer="tap"):
    """A straight tap strip, contacted along its length: its implant 0.125 around it (nsdm.3,
    psdm.3), li 0.045 inside it, metal 0.05 around it; licons 0.06 from its sides and end from
    its ends (licon.7: 0.12), mcons at each whole um along it."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(cell, "li", x0 + 0.045, y0 + 0.045, x1 - 0.045, y1 - 0.045)
    box(cell, metal, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
    if x1 - x0 > y1 - y0:
        licons(cell, x0 + end, y0 + 0.06, x1 - end, y1 - 0.06)
        for x in range(int(x0) + 1, int(x1)):
            mcon(cell, x, (y0 + y1) / 2)
    else:
        licons(cell, x0 + 0.06, y0 + end, x1 - 0.06, y1 - end)
        for y in range(int(y0) + 1, int(y1)):
            mcon(cell, (x0 + x1) / 2, y)


def ring(top, layer, x0, y0, x1, y1, w, implant, metal):
    """A closed ring of tap w wide, outer edge at the box, contacted along its length; on the
    vertical sides the licons keep clear of the corners."""
    tap_strip(top, x0, y0, x1, y0 + w, implant, metal, layer=layer)
    tap_strip(top, x0, y1 - w, x1, y1, implant, metal, layer=layer)
    tap_strip(top, x0, y0, x0 + w, y1, implant, metal, end=w + 0.2, layer=layer)
    tap_strip(top, x1 - w, y0, x1, y1, implant, metal, end=w + 0.2, layer=layer)


# ---------------------------------------------------------------------------------------------
# MOS fingers
# ---------------------------------------------------------------------------------------------
COL = 0.29      # contacted diffusion column: licon 0.17 at 0.06 from the diffusion's edge
                # (licon.5c) and 0.06 from the gate (licon.11, 0.055)


def column_licons(cell, x0, y0, x1, y1):
    """One column of licons (licon.1, licon.2) in a diffusion column from y0 to y1, 0.06 or more
    from its ends (licon.5c), centred; returns the first licon's bottom and the last one's top."""
    n = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    start = g(y0 + (y1 - y0 - (n * 0.34 - 0.17)) / 2)
    for k in range(n):
        y = g(start + k * 0.34)
        box(cell, "licon", x0 + (x1 - x0 - 0.17) / 2, y, x0 + (x1 - x0 + 0.17) / 2, y + 0.17)
    return start, g(start + n * 0.34 - 0.17)


def mos_columns(x, nf, l, col=COL):
    """The columns and the gates of nf fingers of length l from x, each a list of (x0, x1):
    column k starts at x + k (l + col), gate k follows column k."""
    pitch = l + col
    cols = [(g(x + k * pitch), g(x + k * pitch + col)) for k in range(nf + 1)]
    return cols, [(c1, g(c1 + l)) for _, c1 in cols[:-1]]


def mos(cell, x, y, nf, wf, l, col=COL):
    """One diffusion from (x, y) with nf gates of wf x l along y and nf + 1 contacted columns col
    wide between and outside them (mos_columns). Poly 0.13 past the diffusion at both ends
    (poly.8); li up each column, 0.08 past its end licons (li.5).
    Returns the columns and the gates, each a list of (x0, x1); contacts to the gates are the
    caller's (poly_contact, gate_bar)."""
    cols, gates = mos_columns(x, nf, l, col)
    box(cell, "diff", x, y, cols[-1][1], y + wf)
    for gx0, gx1 in gates:
        box(cell, "poly", gx0, y - 0.13, gx1, y + wf + 0.13)
    for cx0, cx1 in cols:
        ly0, ly1 = column_licons(cell, cx0 + 0.06, y, cx1 - 0.06, y + wf)
        box(cell, "li", cx0 + (col - 0.17) / 2, ly0 - 0.08, cx1 - (col - 0.17) / 2, ly1 + 0.08)
    return cols, gates


def poly_contact(cell, x, y):
    """A licon on poly centred at (x, y) (the poly under it, 0.05 or more around and 0.08 on two
    opposite sides, licon.8, 8a, is the caller's), npc 0.1 around it (licon.15), an li pad 0.08
    past it above and below (li.5) and an mcon on the pad."""
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    mcon(cell, x, y)


def gate_bar(cell, gates, y0, pitch=1.0):
    """A poly bar from y0 to y0 + 0.33 joining the gates (each (x0, x1)), with a row of licons along
    its middle 0.08 inside its ends (licon.8a), npc 0.1 around them (licon.15), li along them 0.08
    past the end ones (li.5) and mcons on the li about every pitch um. The caller keeps the bar
    0.075 from the diffusion (poly.4) and its licons 0.19 from n+ diffusion (licon.14) and 0.235
    from p+ diffusion (Magic: licon.9 + psdm.5a): y0 at least 0.13 above an NMOS's diffusion or
    0.5 below a PMOS's, and runs each finger's poly to the bar. Returns the licons' centre line."""
    xa, xb = gates[0][0], gates[-1][1]
    box(cell, "poly", xa, y0, xb, y0 + 0.33)
    n = max(1, int((xb - xa - 0.16 - 0.17) / 0.34 + 1e-9) + 1)
    sx = g(xa + (xb - xa - (n * 0.34 - 0.17)) / 2)
    for k in range(n):
        box(cell, "licon", sx + k * 0.34, y0 + 0.08, sx + k * 0.34 + 0.17, y0 + 0.25)
    ex = g(sx + n * 0.34 - 0.17)
    box(cell, "npc", sx - 0.1, y0 - 0.02, ex + 0.1, y0 + 0.35)
    box(cell, "li", sx - 0.08, y0 + 0.08, ex + 0.08, y0 + 0.25)
    m = max(1, int((ex - sx - 0.17) / pitch) + 1)
    for k in range(m):
        mcon(cell, sx + 0.085 + k * (ex - sx - 0.17) / max(1, m - 1), y0 + 0.165)
    return g(y0 + 0.165)


def hline(cell, layer, x0, x1, y, w=0.3):
    """A horizontal wire of width w from x0 to x1 at y."""
    box(cell, layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vline(cell, layer, x, y0, y1, w=0.3):
    """A vertical wire of width w from y0 to y1 at x."""
    box(cell, layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def jump(cell, x, y0, y1):
    """A metal-2 vertical at x from y0 to y1 with a via 1 and its pads at each end."""
    via1(cell, x, y0)
    vline(cell, "m2", x, y0, y1)
    via1(cell, x, y1)


def band(cell, xs, y):
    """Diffusion columns' li at xs joined at y: an mcon on each and a metal-1 line 0.3 wide across
    them, 0.145 past the outer ones (m1.5 over the mcon)."""
    for x in xs:
        mcon(cell, x, y)
    hline(cell, "m1", min(xs) - 0.145, max(xs) + 0.145, y)


def tap_col(cell, x, y):
    """An mcon on a column's li at (x, y) with a metal-1 pad (0.06 past it along y: m1.5)."""
    mcon(cell, x, y)
    box(cell, "m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via3_stack(cell, x, y):
    """Via 1, 2 and 3 stacked with their pads (stack12 and a via 3 with metal-3 and metal-4 pads
    0.8 square: via3.1 0.2, m3 and m4 0.3 around it)."""
    stack12(cell, x, y)
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "m4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


def mim(cell, x, y, side):
    """A MIM of side x side um, lower-left corner at (x, y) (sky130_fd_pr__cap_mim_m3_1; LVS reads
    w and l from capm, top plate first): capm, metal 3 (bottom plate) 0.14 around it (capm.3),
    metal 4 (top plate) over it, via 3 every 2 um from 0.5 inside its edge (capm.4)."""
    c1x, c1y = x + side, y + side
    box(cell, "capm", x, y, c1x, c1y)
    box(cell, "m3", x - 0.14, y - 0.14, c1x + 0.14, c1y + 0.14)
    box(cell, "m4", x, y, c1x, c1y)
    n = int((side - 0.5 - 0.14 - 0.2) / 2.0) + 1
    for i in range(n):
        for j in range(n):
            xv, yv = x + 0.5 + 2.0 * i, y + 0.5 + 2.0 * j
            box(cell, "via3", xv, yv, xv + 0.2, yv + 0.2)


RES_S = 0.48            # serpentine run to run, as the kit's PCell draws it (res_spacing)


def serpentine_run_length(l, w, n, s=RES_S):
    """The length H between the outer edges of the end bends that makes Magic extract l for a
    res_high_po of n runs, w wide and s apart. Magic measures a high_po from contact edge to
    contact edge (its "l + 0.16": the xpc that it grows 0.08 into the body at each end) and counts
    each corner square as half a square; with the end contacts level with the bends' outer edges:
        l = 2 (H - w) + (n - 2) (H - 2 w) + (n - 1) s + 2 (n - 1) w / 2 = n H - (n - 1) (w - s)
    (the kit's own 4-run PCell extracts by the same count)."""
    return g((l + (n - 1) * (w - s)) / n)


def serpentine_extracted_length(h, w, n, s=RES_S, inset=0.0):
    """Magic's l for n runs of length h (outer edges of the bends), w wide and s apart: straight
    pieces between the corner squares, half a square a corner, from contact edge to contact edge;
    inset is how far inside the bends' outer edges each end's contact edge lies."""
    straight = 2 * (h - w - inset) + (n - 2) * (h - 2 * w) + (n - 1) * s
    return straight + 2 * (n - 1) * 0.5 * w


def write_gds(build, name):
    """A block script's command line: python3 layout/<name>.py [out.gds] writes the library that
    build() returns to out.gds (default build/gds/<name>.gds)."""
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/%s.gds" % name
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    build().write_gds(out)
    print("wrote %s" % out)
