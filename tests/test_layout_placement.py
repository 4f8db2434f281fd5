"""Tests of the mirror array's placement table (layout/mirror_array.py), without writing GDS:
common centroid of each output, dummies closing every row and column of matched units, the
units of each island against the schematic (netlist/mirror_array.spice), and the drawn sizes of
the compensation's MIM XCC and serpentine XRZ against the schematic's."""

import copy
import os
import re

import pytest

from blocks import ROOT, instances, layout_script

layout = layout_script("mirror_array")

OUTPUTS = ["OUT1", "OUT2", "OUT3", "OUT4"]


# ---- the checks -------------------------------------------------------------------------------
def schematic_device(name):
    """(nets, {parameter: value}) of one instance in subckt mirror_array."""
    found = instances("mirror_array").get(name)
    if found is None:
        raise AssertionError(f"{name} not in the schematic")
    return list(found[0]), found[2]


def schematic_nfets():
    """{instance: (drain, gate, source, body)} of the NMOS in subckt mirror_array."""
    return {n: nets[:4] for n, (nets, model, _) in instances("mirror_array").items() if "nfet" in model}


def mismatched_units(units, devices):
    """Lines on live units that the schematic lacks, lacks in the table, or wires otherwise."""
    live = {u["name"]: (u["d"], u["g"], u["s"], u["b"]) for u in units if not u["dummy"]}
    lines = [f"{name} missing from the placement table" for name in sorted(set(devices) - set(live))]
    lines += [f"{name} is not in the schematic" for name in sorted(set(live) - set(devices))]
    lines += [f"{name}: table {live[name]}, schematic {devices[name]}"
              for name in sorted(set(live) & set(devices)) if live[name] != devices[name]]
    return lines


def island_counts(terminals):
    """Devices a body net (= island) from {name: (d, g, s, b)}."""
    counts = {}
    for d, g, s, b in terminals.values():
        counts[b] = counts.get(b, 0) + 1
    return counts


def centre(units):
    """The centre of an array: the middle of its units' centres' bounding box."""
    xs = [u["xy"][0] for u in units]
    ys = [u["xy"][1] for u in units]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def worst_centroid(groups, middle):
    """(group, |dx|, |dy|) of the group whose centroid lies farthest from middle, in x or y."""
    worst = None
    for name, members in groups.items():
        if not members:
            offset = (float("inf"), float("inf"))
        else:
            offset = (abs(sum(u["xy"][0] for u in members) / len(members) - middle[0]),
                      abs(sum(u["xy"][1] for u in members) / len(members) - middle[1]))
        if worst is None or max(offset) > max(worst[1:]):
            worst = (name, *offset)
    return worst


def output_groups(units, kind):
    return {net: [u for u in units if u["kind"] == kind and not u["dummy"] and
                  (u["d"] == net if kind == "cascode" else u["name"].startswith("XB" + net[-1] + "_"))]
            for net in OUTPUTS}


def array_units(units, island, kind):
    """The units of the matched array in an island: its core and dummy ring (not the outer columns)."""
    return [u for u in units if u["island"] == island and u["kind"] == kind and u["place"][0] <= 8]


def open_lines(units):
    """Rows and columns of live units whose ends are not dummies: a list of lines."""
    grid = {u["place"]: u for u in units}
    lines = []
    for axis in (0, 1):
        lanes = {}
        for (c, r), u in grid.items():
            if not u["dummy"]:
                lanes.setdefault((c, r)[1 - axis], []).append((c, r)[axis])
        for lane, spots in lanes.items():
            for end, step in ((min(spots), -1), (max(spots), 1)):
                spot = [0, 0]
                spot[axis], spot[1 - axis] = end + step, lane
                neighbour = grid.get(tuple(spot))
                if neighbour is None or not neighbour["dummy"]:
                    lines.append(f"{'row' if axis == 0 else 'column'} {lane} is not closed at {tuple(spot)}")
    return lines


# ---- the placement as drawn ---------------------------------------------------------------------
@pytest.fixture()
def units():
    return layout.placement()


def test_units_match_schematic(units):
    devices = schematic_nfets()
    assert len(devices) == 115          # and XCC, XRZ: the 117 devices that LVS matches
    assert mismatched_units(units, devices) == []
    live = {u["name"]: (u["d"], u["g"], u["s"], u["b"]) for u in units if not u["dummy"]}
    assert island_counts(live) == island_counts(devices) == {"REF": 50, "REF9": 13, "IBIAS": 51, "IREF": 1}


def test_each_island_holds_its_own_body(units):
    body = {"REF": "REF", "REF9": "REF9", "CB": "IBIAS", "IREF": "IREF"}
    for u in units:
        assert u["b"] == body[u["island"]], u["name"]
        if u["dummy"]:
            assert u["d"] == u["g"] == u["s"] == u["b"], u["name"]


def test_output_centroids_on_array_centre(units):
    for island, kind in (("REF", "bottom"), ("CB", "cascode")):
        middle = centre(array_units(units, island, kind))
        groups = output_groups(units, kind)
        assert all(len(g) == 10 for g in groups.values())
        name, dx, dy = worst_centroid(groups, middle)
        assert dx <= 0.1 * layout.PX and dy <= 0.1 * (layout.PY if kind == "bottom" else layout.QY), (island, name, dx, dy)


def test_reference_and_replicas_centred(units):
    middle = centre(array_units(units, "REF", "bottom"))
    by = {u["name"]: u for u in units}
    assert by["XBL0"]["xy"] == middle
    replicas = {"NR": [u for u in units if u["d"] == "NR" and u["kind"] == "bottom"]}
    assert len(replicas["NR"]) == 8
    _, dx, dy = worst_centroid(replicas, middle)
    assert dx <= 1e-9 and dy <= 1e-9


def test_cascodes_follow_bottoms(units):
    by = {u["name"]: u for u in units}
    for u in units:
        if u["kind"] == "cascode" and not u["dummy"]:
            bottom = by["XB" + u["name"][2:]]
            assert u["place"][0] == bottom["place"][0], u["name"]
            if bottom["island"] == "REF":
                assert u["place"] == bottom["place"], u["name"]


def test_rows_and_columns_closed_by_dummies(units):
    for island, kind in (("REF", "bottom"), ("CB", "cascode")):
        assert open_lines(array_units(units, island, kind)) == []


def test_mim_size_matches_schematic():
    nets, size = schematic_device("XCC")
    assert nets == ["IREF", "CCX"]
    # LVS compares w and l within 1 %; the drawn square is the schematic's exactly
    assert layout.MIM_SIDE == size["w"] == size["l"]


def test_resistor_length_matches_schematic():
    nets, size = schematic_device("XRZ")
    assert nets == ["CCX", "REF", "VSS"]
    assert layout.RZ_W == size["w"] and layout.RZ_L == size["l"]
    h = layout.rz_run_length()
    # the length that Magic extracts from the drawn serpentine, within a tenth of LVS's 1 %
    assert abs(layout.rz_extracted_length(h) / size["l"] - 1) < 0.001
    # the count itself: the kit's own serpentine (Magic's PCell, w 0.35, 4 runs over 20.0 um, both
    # contacts 2.08 inside the bends' outer edge) extracts as l = 76.23
    assert abs(layout.rz_extracted_length(20.0, n=4, inset=2.08) - 76.23) < 0.005


def test_resistor_runs_clear_of_the_wells():
    runs, yb, yt = layout.rz_runs()
    assert len(runs) == layout.RZ_N and layout.RZ_N % 2 == 1
    for (x0, x1), (a0, a1) in zip(runs, runs[1:]):
        assert abs((x0 - a1) - layout.RZ_S) < 1e-6          # run to run as the kit's PCell
    assert all(abs((x1 - x0) - layout.RZ_W) < 1e-6 for x0, x1 in runs)
    ring_outer = layout.INNER[0] - layout.RING_NW - 0.59    # the VSS p-tap ring's outer edge
    assert runs[0][1] <= ring_outer - 0.48                  # poly.9: 0.48 to diffusion
    assert runs[0][1] + 0.2 < layout.INNER[0] - layout.RING_NW + 0.4   # rpm outside the deep n-well


def test_resistor_contacts_on_its_poly():
    """Neither DRC deck flags a licon that misses its poly; LVS may still connect it. Every licon
    inside XRZ's rpm must lie wholly on poly, in its two heads, clear of the poly.res marker."""
    import gdstk
    top = [c for c in layout.build().top_level() if c.name == "mirror_array"][0].copy("flat").flatten()

    def layer(name):
        a, b = layout.L[name]
        return [p for p in top.polygons if p.layer == a and p.datatype == b]

    rpm = layer("rpm")
    assert len(rpm) == 1
    licons = gdstk.boolean(layer("licon"), rpm, "and")
    assert len(licons) == 2
    assert gdstk.boolean(licons, layer("poly"), "not") == []
    assert gdstk.boolean(licons, layer("poly.res"), "and") == []


# ---- the checks themselves fail where they must --------------------------------------------------
def test_worst_centroid_unequal_groups_both_orders(units):
    middle = centre(array_units(units, "REF", "bottom"))
    good = output_groups(units, "bottom")["OUT1"]                       # ten units, centred
    bad = [u for u in units if u["d"] == "NR" and u["kind"] == "bottom"][:5]   # five, off centre
    for groups in ({"good": good, "bad": bad}, {"bad": bad, "good": good}):
        name, dx, dy = worst_centroid(groups, middle)
        assert name == "bad" and max(dx, dy) > 0.1 * layout.PX
    # a group that is empty is the worst of all
    assert worst_centroid({"good": good, "none": []}, middle)[0] == "none"
    assert worst_centroid({"none": [], "good": good}, middle)[0] == "none"


def test_island_counts_unequal_both_orders():
    a = {"X1": ("A", "G", "S", "REF"), "X2": ("B", "G", "S", "REF"), "X3": ("C", "H", "S", "IBIAS")}
    b = dict(reversed(list(a.items())))
    assert island_counts(a) == island_counts(b) == {"REF": 2, "IBIAS": 1}


def test_table_with_a_unit_missing_fails(units):
    devices = schematic_nfets()
    broken = [u for u in copy.deepcopy(units) if u["name"] != "XB3_4"]
    assert mismatched_units(broken, devices) == ["XB3_4 missing from the placement table"]
    middle = centre(array_units(broken, "REF", "bottom"))
    name, dx, dy = worst_centroid(output_groups(broken, "bottom"), middle)
    assert name == "OUT3" and max(dx, dy) > 0.1 * layout.PX
    # the unit's place is empty: its row and column are no longer closed where it stood next to
    # a dummy, or they still are; either way the count above has failed


def test_table_with_a_dummy_missing_fails(units):
    broken = [u for u in copy.deepcopy(units) if u["name"] != "DREF_0_4"]
    assert open_lines(array_units(broken, "REF", "bottom")) == ["row 4 is not closed at (0, 4)"]


def test_table_with_a_unit_rewired_fails(units):
    broken = copy.deepcopy(units)
    for u in broken:
        if u["name"] == "XBL3":
            u["island"], u["b"], u["g"] = "REF", "REF", "REF"
    assert mismatched_units(broken, schematic_nfets()) == [
        "XBL3: table ('NL3', 'REF', 'VSS', 'REF'), schematic ('NL3', 'REF9', 'VSS', 'REF9')"]


def test_schematic_parse_sees_every_nfet():
    text = open(os.path.join(ROOT, "netlist", "mirror_array.spice")).read()
    assert len(schematic_nfets()) == len(re.findall(r"^X\S+ .*nfet_01v8_lvt", text, re.M))
