"""The detector bench's arithmetic and netlist handling (benches/detector.py): the crossing of the
kick's gate against the forced current, found where it lies and refused when there is none, several
or the kick is off at the start; the start-up block given its power-on node as a port; the core's
diodes found by their connections (also in a renamed, renumbered, fingered netlist with a shorted
dummy on NG) and copied with VSS mapped to ground; netlists without them refused; the blocks that a
configuration does not list taken from their schematics."""

import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("detector", os.path.join(ROOT, "benches", "detector.py"))
detector = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(detector)

XS = [0.05 * 100 ** (k / 60) for k in range(61)]     # 0.05 to 5, as the bench sweeps


def gate(trip, vdd=0.8, width=0.02):
    """K high below trip, low above: a steep logistic in log x, with its mid-point at trip."""
    return [vdd / (1 + math.exp((math.log(x) - math.log(trip)) / width)) for x in XS]


def test_known_crossing_found():
    n, x = detector.trip_point(XS, gate(0.70), 0.8)
    assert n == 1
    assert x == pytest.approx(0.70, rel=0.01)


def test_crossing_tells_a_factor_of_two_apart():
    _, a = detector.trip_point(XS, gate(0.40), 0.8)
    _, b = detector.trip_point(XS, gate(0.80), 0.8)
    assert b / a == pytest.approx(2.0, rel=0.02)


def test_crossing_against_the_supply_it_is_given():
    # the same K read against a supply of 0.9 V crosses 0.45 V, not 0.4 V: a later x
    k = gate(0.70, vdd=0.8, width=0.2)
    _, x08 = detector.trip_point(XS, k, 0.8)
    _, x09 = detector.trip_point(XS, k, 0.9)
    assert x09 < x08


def test_two_crossings_refused():
    k = gate(0.3)
    k = k[:40] + [0.8] * 5 + k[45:]        # the kick comes back above the first crossing
    with pytest.raises(SystemExit):
        detector.trip_point(XS, k, 0.8)


def test_no_crossing_refused():
    with pytest.raises(SystemExit):
        detector.trip_point(XS, [0.8] * len(XS), 0.8)


def test_kick_off_at_a_dead_core_refused():
    with pytest.raises(SystemExit):
        detector.trip_point(XS, [0.0] * len(XS), 0.8)


def test_garbled_sweep_refused():
    with pytest.raises(SystemExit):
        detector.trip_point(XS[:-1], gate(0.7), 0.8)
    with pytest.raises(SystemExit):
        detector.trip_point(list(reversed(XS)), gate(0.7), 0.8)


CELLS = """* cells
.subckt ptat_core VDD VSS NG PG PGB IREF IBIAS
XM1 NG NG VSS NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6
XP2_0a XP2_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=8
XP2_0b PG PG XP2_0m VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=2  $ diode
XP1_0a XP1_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=8
.ends ptat_core
.subckt startup VDD VSS NG PG
XCX VDD X sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSW RS X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends startup
"""


def test_startup_gets_its_power_node_as_a_port():
    text = detector.startup_with_x(CELLS)
    first = text.splitlines()[0].split()
    assert first == [".subckt", "startup_x", "VDD", "VSS", "NG", "PG", "X"]
    assert "XSW RS X VSS VSS" in text


def test_startup_without_x_refused():
    with pytest.raises(SystemExit):
        detector.startup_with_x(CELLS.replace(" X ", " Y "))


def test_core_diodes_copied_to_ground():
    lines = detector.forced_diodes(CELLS).splitlines()
    assert lines[0].split()[:5] == ["XFM1", "NG", "NG", "0", "NG"]
    assert [ln.split()[0] for ln in lines] == ["XFM1", "XFP2_0a", "XFP2_0b"]
    assert all("XP1" not in ln for ln in lines)


def test_core_without_its_diodes_refused():
    # the 1x side's drain moved off NG: no DT diode left
    with pytest.raises(SystemExit):
        detector.forced_diodes(CELLS.replace("XM1 NG NG VSS NG", "XM1 VSS NG VSS NG"))
    # the diode unit's drain moved off PG: no PMOS with drain and gate on PG
    with pytest.raises(SystemExit):
        detector.forced_diodes(CELLS.replace("XP2_0b PG PG XP2_0m", "XP2_0b IREF PG XP2_0m"))
    # the side's upper device gone: the chain from PG ends on its midpoint, not on VDD
    with pytest.raises(SystemExit):
        detector.forced_diodes(CELLS.replace("XP2_0a XP2_0m PG VDD VDD", "XP2_0a XP2_0m VDD VDD VDD"))


def test_core_diodes_found_by_connection_not_by_name():
    # the schematic's names changed: the same devices are found
    renamed = CELLS.replace("XM1 ", "XQ7 ").replace("XP2_0", "XU9_")
    lines = detector.forced_diodes(renamed).splitlines()
    assert [ln.split()[0] for ln in lines] == ["XFQ7", "XFU9_a", "XFU9_b"]


# ptat_core as Magic extracts it: flat, renumbered, the inner nets named by place, the parameters
# on continuation lines, drain and source either way round, the 1x diode and the PMOS side's upper
# device drawn as two fingers each, a shorted dummy with all four terminals on NG (a second "diode"
# by its gate, drain and body) and one on VDD under PG
EXTRACTED = """* extracted
.subckt ptat_core VDD VSS NG PG PGB IREF IBIAS
X0 NG NG NG NG sky130_fd_pr__nfet_01v8_lvt ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=6
X1 a_310_95# PG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=9.135 pd=63.29
+ as=9.135 ps=63.29 w=31.5 l=5
X2 VSS NG NG NG sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X3 PG NG a_77_1200# NG sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X4 NG NG VSS NG sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=6
X5 VDD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=5
X6 a_310_95# PG PG VDD sky130_fd_pr__pfet_01v8_lvt ad=73.08 pd=504.58 as=73.08 ps=504.58 w=252 l=1
X7 a_310_95# PG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=9.135 pd=63.29
+ as=9.135 ps=63.29 w=31.5 l=5
X8 a_900_95# PG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=18.27 pd=126.58 as=18.27 ps=126.58 w=63 l=5
X9 NG PG a_900_95# VDD sky130_fd_pr__pfet_01v8_lvt ad=73.08 pd=504.58 as=73.08 ps=504.58 w=252 l=1
C0 NG VSS 1.2f
.ends
"""


def test_extracted_core_found_by_connection():
    pmos, ones = detector.core_diodes(EXTRACTED)
    # the 1x diode's two fingers, one written source first (a MOS is symmetric); the shorted
    # dummy on NG and the K side's unit (no diffusion on NG) are left
    assert [ln.split()[0] for ln in ones] == ["X2", "X4"]
    # the side's b and its a's two fingers; the other side (drain on NG) and the shorted PMOS left
    assert sorted(ln.split()[0] for ln in pmos) == ["X1", "X6", "X7"]
    lines = detector.forced_diodes(EXTRACTED).splitlines()
    assert all(ln.startswith("XF") for ln in lines)
    x1 = [ln for ln in lines if ln.startswith("XF1 ")][0].split()
    assert x1[1:5] == ["f_a_310_95#", "PG", "vdd", "vdd"]
    assert "w=31.5" in x1 and "as=9.135" in x1     # the continuation line kept
    x6 = [ln for ln in lines if ln.startswith("XF6 ")][0].split()
    assert x6[1:5] == ["f_a_310_95#", "PG", "PG", "vdd"]
    assert not any(ln.startswith(("XF0 ", "XF5 ", "XF3 ", "XF8 ", "XF9 ")) for ln in lines)


def test_missing_blocks_taken_from_their_schematics():
    only_startup = ".subckt startup VDD VSS NG PG\nXSW RS X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n.ends\n"
    text, taken = detector.with_schematics(only_startup, ROOT)
    assert taken == ["ptat_core", "range_sel", "mirror_array"]
    for name in ("startup", "ptat_core", "range_sel", "mirror_array", "res_xhigh_po_tc"):
        assert detector.has_subckt(text, name)
    # the given start-up stays the one simulated: no second copy from netlist/
    assert sum(1 for ln in text.splitlines() if ln.lower().startswith(".subckt startup")) == 1
    # everything given: nothing taken, and kit_fixes not doubled
    full, taken = detector.with_schematics(text, ROOT)
    assert taken == []
    assert sum(1 for ln in full.splitlines() if ln.lower().startswith(".subckt res_xhigh_po_tc")) == 1
    # the real core's diodes are found in its schematic
    pmos, ones = detector.core_diodes(text)
    assert [ln.split()[0] for ln in ones] == ["XM1"]
    assert sorted(ln.split()[0] for ln in pmos) == ["XP2_0a", "XP2_0b"]


def test_deck_runner_returns_output_and_refuses_a_failed_run(tmp_path):
    from measure.bench import command_deck
    ok = "* ok\nR1 a 0 1k\nI1 0 a DC 1m\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    out = command_deck("test", ok, "ok", str(tmp_path))
    assert "va = 1" in out
    assert (tmp_path / "ok.log").is_file()
    bad = "* bad\nR1 a 0 1k\nI1 0 a DC 1m\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(SystemExit):
        command_deck("test", bad, "bad", str(tmp_path))
