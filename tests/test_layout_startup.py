"""The start-up's layout script (layout/startup.py) against its schematic (netlist/startup.spice),
without writing a GDS: every schematic device in the placement table with the same nets, W and L
(and the schematic's nf and junctions as drawn); each device in the well that is its body, the DT
devices' islands at their gate net; the MIMs' sizes; the serpentine's extracted length; the area
budget; the labelled nets, each on metal 1 of the drawn cell, NG and PG on the core's side."""

import os

import gdstk
import pytest

from blocks import instances, layout_script

su = layout_script("startup")

AREA_BUDGET = 3000.0            # um2 (architecture: the start-up at most 3,000 um2)


def schematic():
    """{name: (terminals, model, params)} of .subckt startup."""
    return {n: (list(nets), model, params) for n, (nets, model, params) in instances("startup").items()}


SCH = schematic()
DEVS = {d["name"]: d for d in su.devices()}


@pytest.fixture(scope="module")
def drawn():
    """The top cell built in memory, flattened."""
    lib = su.build()
    top = [c for c in lib.top_level() if c.name == "startup"][0]
    return top.copy("flat").flatten()


def test_every_schematic_device_drawn_once():
    drawn_names = set(DEVS) | {m[0] for m in su.MIMS} | {su.XRD[0]}
    assert drawn_names == set(SCH)
    assert len(drawn_names) == len(DEVS) + len(su.MIMS) + 1


@pytest.mark.parametrize("name", sorted(n for n in SCH if n in DEVS))
def test_mos_nets_sizes_and_junctions(name):
    nets, model, p = SCH[name]
    dev = DEVS[name]
    assert [dev[t] for t in "dgsb"] == nets
    assert dev["model"] == model
    assert dev["w"] == pytest.approx(p["w"]) and dev["l"] == pytest.approx(p["l"])
    assert dev["nf"] == int(p.get("nf", 1))
    assert dev["wf"] * dev["nf"] == pytest.approx(p["w"])
    j = su.junctions(dev)
    assert (p["ad"], p["pd"]) == pytest.approx(j["d"])
    assert (p["as"], p["ps"]) == pytest.approx(j["s"])


def test_fingers_stay_in_the_kits_width_bin():
    # the kit's models are binned at W = 7 um (and below it at 5, 3, 1): a finger in another bin
    # than the schematic's device simulates as another model (XDC as four fingers of 6 tripped at
    # 0.47 of the core current at tt, against 0.65); devices under 7 um stay in one finger
    for dev in DEVS.values():
        if dev["w"] >= 7:
            assert dev["wf"] >= 7, dev["name"]
        else:
            assert dev["nf"] == 1, dev["name"]


def test_each_device_in_the_well_that_is_its_body():
    for dev in DEVS.values():
        assert su.ISLAND_NET[dev["island"]] == dev["b"], dev["name"]
        box = (dev["cols"][0][0], dev["y0"], dev["cols"][-1][1], dev["y1"])
        e = 1e-9
        inside = lambda b, h, m: (h[0] + m <= b[0] + e and h[1] + m <= b[1] + e and b[2] <= h[2] - m + e
                                  and b[3] <= h[3] - m + e)
        if dev["island"] in su.ISLANDS:
            # n+ diffusion 0.34 inside its p-well island (difftap.9)
            assert inside(box, su.ISLANDS[dev["island"]], 0.34), dev["name"]
        elif dev["island"] == "NW":
            assert inside(box, su.DNW, 0.0), dev["name"]
            for hole in su.ISLANDS.values():
                assert box[2] <= hole[0] or box[0] >= hole[2] or box[3] <= hole[1] or box[1] >= hole[3]
        else:
            assert box[3] <= su.NW[1] - 0.34, dev["name"]


def test_dt_devices_islands_at_their_gate():
    dt = [d for d in DEVS.values() if d["g"] == d["b"]]
    assert {d["name"] for d in dt} == {"XDR", "XLN", "XHC", "XLP"}
    for dev in dt:
        assert su.ISLAND_NET[dev["island"]] == dev["g"]
    assert DEVS["XDR"]["island"] == DEVS["XLN"]["island"] == "NG"
    assert DEVS["XHC"]["island"] == "HV"


def test_mim_sizes_and_plates():
    for name, side, top, bottom, _ in su.MIMS:
        nets, model, p = SCH[name]
        assert model == "cap_mim_m3_1"
        assert nets == [top, bottom]           # the top plate is the first terminal
        assert side == pytest.approx(p["w"], rel=0.01) and side == pytest.approx(p["l"], rel=0.01)


def test_mims_drawn_at_their_size(drawn):
    capm = sorted(round(p.area(), 3) for p in drawn.polygons if (p.layer, p.datatype) == (89, 44))
    assert capm == sorted(round(m[1] ** 2, 3) for m in su.MIMS)


def test_serpentine_extracts_to_its_length():
    name, w, l, n, terms = su.XRD
    nets, model, p = SCH[name]
    assert model == "res_high_po" and nets == list(terms)
    assert w == p["w"] and l == p["l"]
    h = su.rz_run_length(l, w, n)
    assert su.rz_extracted_length(h, w, n) == pytest.approx(l, rel=0.01)
    assert n % 2 == 1                   # odd: its heads at opposite ends
    runs, dummies, x0, x1 = su.rz_runs()
    assert x1 - x0 == pytest.approx(h)
    assert len(runs) == n and len(dummies) == 2
    # runs 0.48 apart, the dummies at the same pitch outside the outer runs
    ys = sorted(runs + dummies)
    assert all(b[0] - a[1] == pytest.approx(su.RZ_S) for a, b in zip(ys, ys[1:]))


def test_serpentine_outside_the_deep_nwell():
    runs, dummies, x0, x1 = su.rz_runs()
    assert max(y1 for _, y1 in runs + dummies) < su.TAP_TOP[1] < su.NW[1]


def test_area_under_budget(drawn):
    (x0, y0), (x1, y1) = drawn.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= AREA_BUDGET


def test_ng_island_small():
    # the start-up's share of NG's well (schematic CDNG: some 2200 um2 of core and this island)
    x0, y0, x1, y1 = su.ISLANDS["NG"]
    assert (x1 - x0) * (y1 - y0) < 200


def test_labelled_nets_on_metal(drawn):
    nets = {t for t, _, _ in su.LABELS}
    assert nets == {"VDD", "VSS", "NG", "PG", "X", "W", "K", "KB", "HOLD", "LOSS"}
    m1 = [p for p in drawn.polygons if (p.layer, p.datatype) == (68, 20)]
    labels = [lb for lb in drawn.labels if (lb.layer, lb.texttype) == (68, 5)]
    assert sorted(lb.text for lb in labels) == sorted(nets)
    for lb in labels:
        assert any(p.contain(lb.origin) for p in m1), lb.text


def test_ng_and_pg_on_the_core_side(drawn):
    (x0, _), (x1, _) = drawn.bounding_box()
    for lb in drawn.labels:
        if lb.text in ("NG", "PG"):
            assert lb.origin[0] - x0 < 0.1 * (x1 - x0)


def test_no_gds_written(tmp_path, monkeypatch):
    # building the table and the cell writes nothing
    monkeypatch.chdir(tmp_path)
    su.build()
    assert os.listdir(tmp_path) == []


def test_gdstk_polygons_are_on_grid(drawn):
    for p in drawn.polygons[:2000]:
        for x, y in p.points:
            assert abs(x * 200 - round(x * 200)) < 1e-6 and abs(y * 200 - round(y * 200)) < 1e-6
    assert isinstance(drawn, gdstk.Cell)
