"""The detector bench's arithmetic and netlist handling (benches/detector.py): the crossing of the
kick's gate against the forced current, found where it lies and refused when there is none, several
or the kick is off at the start; the start-up block given its power-on node as a port; the core's
diodes copied with VSS mapped to ground; netlists without them refused."""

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
    with pytest.raises(SystemExit):
        detector.forced_diodes(CELLS.replace("XM1 ", "XM9 "))
    with pytest.raises(SystemExit):
        detector.forced_diodes(CELLS.replace("XP2_0", "XP3_0"))


def test_deck_runner_returns_output_and_refuses_a_failed_run(tmp_path):
    from measure.bench import command_deck
    ok = "* ok\nR1 a 0 1k\nI1 0 a DC 1m\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    out = command_deck("test", ok, "ok", str(tmp_path))
    assert "va = 1" in out
    assert (tmp_path / "ok.log").is_file()
    bad = "* bad\nR1 a 0 1k\nI1 0 a DC 1m\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n"
    with pytest.raises(SystemExit):
        command_deck("test", bad, "bad", str(tmp_path))
