"""Tests of the range selector's placement table (layout/range_sel.py), without writing GDS:
every schematic device in the table with the same terminals, model, W and L, and with the
schematic's as, ad, ps, pd equal to the drawn diffusion; the area under its budget; the REF and
REF9 pins on one edge; every port and the inner net RB labelled; diffusions apart."""

import copy

import pytest

from blocks import instances, layout_script

layout = layout_script("range_sel")

PORTS = ["VDD", "VSS", "RANGE", "PGB", "REF", "REF9"]
AREA_BUDGET = 1500.0        # um2 (architecture: range_sel at most 1,500 um2)


# ---- the checks -------------------------------------------------------------------------------
def schematic_mos():
    """{instance: {"nets": (d, g, s, b), "model", "w", "l", "as", "ad", "ps", "pd"}} of subckt range_sel."""
    return {n: dict(nets=nets[:4], model=model, **params)
            for n, (nets, model, params) in instances("range_sel").items()}


def mismatched_devices(devs, schematic):
    """Lines on devices that the schematic lacks, the table lacks, or that differ in terminals,
    model, W or L (LVS's comparison) or in junctions (the drawn diffusion against as, ad, ps, pd)."""
    table = {d["name"]: d for d in devs}
    lines = [f"{n} missing from the placement table" for n in sorted(set(schematic) - set(table))]
    lines += [f"{n} is not in the schematic" for n in sorted(set(table) - set(schematic))]
    for n in sorted(set(table) & set(schematic)):
        d, s = table[n], schematic[n]
        if (d["d"], d["g"], d["s"], d["b"]) != s["nets"]:
            lines.append(f"{n}: table {(d['d'], d['g'], d['s'], d['b'])}, schematic {s['nets']}")
        if d["model"] != s["model"]:
            lines.append(f"{n}: table {d['model']}, schematic {s['model']}")
        if abs(d["nf"] * d["wf"] - s["w"]) > 1e-6 or abs(d["l"] - s["l"]) > 1e-6:
            lines.append(f"{n}: drawn W/L {d['nf'] * d['wf']:g}/{d['l']:g}, schematic {s['w']:g}/{s['l']:g}")
        j = layout.junctions(d)
        drawn = (j["s"][0], j["d"][0], j["s"][1], j["d"][1])
        if any(abs(a - b) > 1e-3 for a, b in zip(drawn, (s["as"], s["ad"], s["ps"], s["pd"]))):
            lines.append(f"{n}: drawn as, ad, ps, pd {drawn}, schematic {(s['as'], s['ad'], s['ps'], s['pd'])}")
    return lines


def overlapping_diffusions(devs, space=0.27):
    """Pairs of devices whose diffusions lie closer than space (difftap.3), the CMOS pairs aside
    (they face each other across the channel)."""
    boxes = [(d["name"], d["cols"][0][0], d["y0"], d["cols"][-1][1], d["y1"]) for d in devs]
    out = []
    for i, (a, ax0, ay0, ax1, ay1) in enumerate(boxes):
        for b, bx0, by0, bx1, by1 in boxes[i + 1:]:
            if ax0 - space < bx1 and bx0 - space < ax1 and ay0 - space < by1 and by0 - space < ay1:
                out.append((a, b))
    return out


# ---- the table as drawn -------------------------------------------------------------------------
@pytest.fixture()
def devs():
    return layout.devices()


def test_devices_match_schematic(devs):
    schematic = schematic_mos()
    assert len(schematic) == 7
    assert mismatched_devices(devs, schematic) == []


def test_area_under_budget():
    x0, y0, x1, y1 = layout.bbox()
    assert (x1 - x0) * (y1 - y0) <= AREA_BUDGET


def test_every_port_and_rb_labelled():
    nets = {net for net, layer, x, y in layout.LABELS}
    assert nets == set(PORTS) | {"RB"}
    assert all(layer in ("m1", "m2") for net, layer, x, y in layout.LABELS)


def test_drawn_outline_and_labels_on_their_metal():
    """The built cell (no file written): its outline is bbox(), and each label sits on a shape of
    its own metal layer."""
    import gdstk
    top = [c for c in layout.build().top_level() if c.name == "range_sel"][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    assert all(abs(a - b) < 1e-6 for a, b in zip((x0, y0, x1, y1), layout.bbox()))
    assert sorted(lb.text for lb in top.labels) == sorted(net for net, _, _, _ in layout.LABELS)
    for lb in top.labels:
        metal = {68: (68, 20), 69: (69, 20)}[lb.layer]
        shapes = [p for p in top.polygons if (p.layer, p.datatype) == metal]
        assert any(gdstk.inside([lb.origin], [p])[0] for p in shapes), lb.text


def test_ref_and_ref9_pins_on_one_edge():
    x0, y0, x1, y1 = layout.bbox()
    pins = {net: (x, y) for net, layer, x, y in layout.LABELS}
    # both on the left edge, within a metal-2 vertical's width of it
    assert pins["REF"][0] - x0 < 0.5 and pins["REF9"][0] - x0 < 1.0
    # nothing else is pinned on that edge
    assert all(x - x0 > 5.0 for net, (x, y) in pins.items() if net not in ("REF", "REF9"))


def test_diffusions_apart(devs):
    assert overlapping_diffusions(devs) == []


def test_lvt_and_standard_vt_rows(devs):
    """XPD, the one standard-Vt device, sits 0.38 or more from every lvt device's lvtn (0.18
    around its gates), so no lvtn covers its gate (lvtn.2)."""
    xpd = [d for d in devs if d["name"] == "XPD"][0]
    for d in devs:
        if "lvt" not in d["model"] or d["pmos"]:
            continue
        lx0, lx1 = d["gates"][0][0] - 0.18, d["gates"][-1][1] + 0.18
        gx0, gx1 = xpd["gates"][0][0], xpd["gates"][-1][1]
        assert lx1 + 0.38 <= gx0 or gx1 + 0.38 <= lx0, d["name"]


# ---- the checks themselves fail where they must --------------------------------------------------
def test_a_rewired_device_fails(devs):
    broken = copy.deepcopy(devs)
    for d in broken:
        if d["name"] == "XTN":
            d["g"] = "RANGE"
    assert mismatched_devices(broken, schematic_mos()) == [
        "XTN: table ('REF', 'RANGE', 'REF9', 'VSS'), schematic ('REF', 'RB', 'REF9', 'VSS')"]


def test_a_missing_or_narrow_device_fails(devs):
    schematic = schematic_mos()
    assert mismatched_devices([d for d in devs if d["name"] != "XPD"], schematic) == ["XPD missing from the placement table"]
    broken = copy.deepcopy(devs)
    for d in broken:
        if d["name"] == "XBP":
            d["wf"] = 9.0
    lines = mismatched_devices(broken, schematic)
    assert lines[0] == "XBP: drawn W/L 18/0.5, schematic 20/0.5"
    assert lines[1].startswith("XBP: drawn as, ad, ps, pd")


def test_overlap_found(devs):
    broken = copy.deepcopy(devs)
    for d in broken:
        if d["name"] == "XPD":
            d["cols"] = [(x0 - 0.3, x1 - 0.3) for x0, x1 in d["cols"]]
    assert overlapping_diffusions(broken) == [("XTN", "XPD")]
