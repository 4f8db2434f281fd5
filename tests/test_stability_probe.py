"""The stability bench's probe insertion (benches/stability.py): the cut opens every branch that
drives REF from DREF (the follower's sources, the REF end of the Cc-Rz series, the wire capacitance
between the two sides), in a schematic-like and an extracted-like netlist; a netlist without a
follower or without the compensation branch is refused. A linear loop with a second path across
the cut, run through ngspice with the bench's probe, reads the loop gain that the equations give,
where a cut of the follower alone reads 13 deg too much."""

import importlib.util
import os

import numpy as np
import pytest
from conftest import make_raw_cases

from measure.loopgain import margin
from measure.raw import read_plot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("stability", os.path.join(ROOT, "benches", "stability.py"))
stability = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stability)

ARRAY = """* cells
.subckt other A B
XMF VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XCC IREF CCX sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XRZ CCX REF VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends other
.subckt mirror_array VDD VSS IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4
XBL0 NL0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3
XMS0 REF REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=6 l=3
XMF VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt w=200 l=1  $ W/L 200: L = 0.5 reads more
+ as=58 ad=58
XCC IREF CCX sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6  $ 1.75 pF
XRZ CCX REF VSS sky130_fd_pr__res_high_po w=0.35 l=640  $ about 620 kOhm (2 R of the core)
.ends mirror_array
"""

# as Magic writes the array: renumbered devices, the follower in fingers with its ends swapped,
# the resistor's REF end first, and wire capacitance between nets
EXTRACTED = """* cells
.subckt mirror_array VDD VSS IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4
X12 VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X17 ref iref vdd iref sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X40 NL0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3
X115 IREF ccx sky130_fd_pr__cap_mim_m3_1 l=29.6 w=29.6
X337 REF ccx VSS sky130_fd_pr__res_high_po_0p35 l=639.98499
Cw5 IBIAS REF 6.43574e-15
Cw62 IREF REF 1.6229e-14
Cw63 IREF VDD 6.61152e-14
Cw234 REF ccx 2.20256e-14
Cw350 VSS ccx 1.23678e-14
.ends mirror_array
"""


def moved(out, name):
    """The tokens of device NAME's line in the probed netlist (mirror_array's copy)."""
    lines = out.splitlines()
    k = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt mirror_array"))
    return next(l.split() for l in lines[k:] if l.split() and l.split()[0] == name)


def test_follower_and_compensation_moved_and_probe_added():
    out, cut = stability.insert_probe(ARRAY)
    assert (cut.followers, cut.compensation, cut.coupling) == (1, 1, 0)
    lines = out.splitlines()
    # the copies in another subckt are left alone
    assert "XMF VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "XRZ CCX REF VSS sky130_fd_pr__res_high_po w=0.35 l=10" in lines
    # the array's follower and the REF end of its Cc-Rz series both drive REF_LPX
    fol = moved(out, "XMF")
    assert fol[:5] == ["XMF", "VDD", "IREF", "REF_LPX", "IREF"]
    assert "as=58" in fol
    assert moved(out, "XRZ")[:4] == ["XRZ", "CCX", "REF_LPX", "VSS"]
    assert moved(out, "XCC")[:3] == ["XCC", "IREF", "CCX"]
    # the load side keeps REF: the leg's gate, the sink
    assert moved(out, "XBL0")[:5] == ["XBL0", "NL0", "REF", "VSS", "REF"]
    assert moved(out, "XMS0")[:5] == ["XMS0", "REF", "REF", "VSS", "REF"]
    # the probe sits inside mirror_array, before its .ends: V(REF) - V(REF_LPX), and I into REF
    k = lines.index(".ends mirror_array")
    assert lines[k - 2] == "VLPZ REF REF_LPX DC 0 AC {lpv}"
    assert lines[k - 1] == "ILPZ 0 REF DC 0 AC {lpi}"


def test_extracted_names_fingers_and_wire_capacitance():
    out, cut = stability.insert_probe(EXTRACTED)
    assert (cut.followers, cut.compensation, cut.coupling) == (2, 1, 2)
    assert moved(out, "X12")[:5] == ["X12", "VDD", "IREF", "REF_LPX", "IREF"]
    assert moved(out, "X17")[:5] == ["X17", "REF_LPX", "iref", "vdd", "iref"]
    assert moved(out, "X337")[:4] == ["X337", "REF_LPX", "ccx", "VSS"]
    # wire capacitance from DREF's side (IREF, ccx) to REF moves with the branches it parallels
    assert moved(out, "Cw62")[:3] == ["Cw62", "IREF", "REF_LPX"]
    assert moved(out, "Cw234")[:3] == ["Cw234", "REF_LPX", "ccx"]
    # and none other
    assert moved(out, "Cw5")[:3] == ["Cw5", "IBIAS", "REF"]
    assert moved(out, "Cw63")[:3] == ["Cw63", "IREF", "VDD"]
    assert moved(out, "Cw350")[:3] == ["Cw350", "VSS", "ccx"]
    assert moved(out, "X40")[:5] == ["X40", "NL0", "REF", "VSS", "REF"]


def test_branch_in_either_order():
    # Rz on DREF's side and Cc on REF's: the capacitor's REF end is cut
    text = ARRAY.replace("XCC IREF CCX sky130_fd_pr__cap_mim_m3_1 w=29.6",
                         "XCC CCX REF sky130_fd_pr__cap_mim_m3_1 w=29.6")
    text = text.replace("XRZ CCX REF VSS sky130_fd_pr__res_high_po w=0.35 l=640",
                        "XRZ IREF CCX VSS sky130_fd_pr__res_high_po w=0.35 l=640")
    out, cut = stability.insert_probe(text)
    assert cut.compensation == 1
    assert moved(out, "XCC")[:3] == ["XCC", "CCX", "REF_LPX"]
    assert moved(out, "XRZ")[:4] == ["XRZ", "IREF", "CCX", "VSS"]


def test_no_follower_fails():
    with pytest.raises(SystemExit):
        stability.insert_probe(ARRAY.replace("XMF VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt w=200",
                                             "XMF VDD IREF REFX IREF sky130_fd_pr__nfet_01v8_lvt w=200"))


def test_no_compensation_branch_fails():
    # Cc on DREF with its far end open: no branch from DREF's side reaches REF
    with pytest.raises(SystemExit):
        stability.insert_probe(ARRAY.replace("XRZ CCX REF VSS sky130_fd_pr__res_high_po w=0.35 l=640",
                                             "XRZ CCX CCY VSS sky130_fd_pr__res_high_po w=0.35 l=640"))


def test_no_array_fails():
    with pytest.raises(SystemExit):
        stability.insert_probe(ARRAY.replace("mirror_array", "some_block"))


# ---------------------------------------------------------------- a known loop through ngspice
# The REF loop as a linear circuit, with the kit's device names bound to linear stand-ins: the
# follower and the leg's bottom are transconductances (gm into the source from the drain, set by
# V(gate) - V(source)), Cc and Rz plain elements. DREF and REF carry their conductance and
# capacitance. The loop is leg -> DREF -> (follower || Cc-Rz) -> REF -> leg's gate; the leg is
# unilateral and REF's load is passive, so the loop gain at a cut that opens every path from DREF
# to REF is the return ratio of the leg's gm: T = gm(leg) x V(REF) / I(into DREF).
GM_F, GM_L = 2.5e-6, 6e-6           # S: follower and leg, near the low range at typical
G_D, C_D = 13e-9, 0.5e-12           # DREF: the core's output conductance, the follower's well
G_L, C_L = 10e-9, 10e-12            # REF: the sinks, the 50 DT gates and their wells
CC, RZ = 1.75e-12, 620e3            # the compensation branch, as built
CW_DR, CW_XR = 16e-15, 22e-15       # wire capacitance IREF-REF and CCX-REF, as extracted

LINEAR = """* linear stand-ins of the kit's devices (tests/test_stability_probe.py)
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b gm=1u
G1 d s g s {gm}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b c=1p
C1 a b {c}
.ends
.subckt sky130_fd_pr__res_high_po a b body r=1meg
R1 a b {r}
.ends
.subckt mirror_array VDD VSS IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4
XBL0 IREF REF VSS REF sky130_fd_pr__nfet_01v8_lvt gm=%(gml)g
XMF VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt gm=%(gmf)g
XCC IREF CCX sky130_fd_pr__cap_mim_m3_1 c=%(cc)g
XRZ CCX REF VSS sky130_fd_pr__res_high_po r=%(rz)g
Cw1 IREF REF %(cwdr)g
Cw2 CCX REF %(cwxr)g
.ends mirror_array
""" % dict(gml=GM_L, gmf=GM_F, cc=CC, rz=RZ, cwdr=CW_DR, cwxr=CW_XR)

HARNESS = """* known loop: %(what)s
.include cells.spice
.param lpv=%(lpv)d lpi=%(lpi)d
Xarr vdd 0 iref ibias ref ref9 o1 o2 o3 o4 mirror_array
Vdd vdd 0 0
Vib ibias 0 0
Vr9 ref9 0 0
Vo1 o1 0 0
Vo2 o2 0 0
Vo3 o3 0 0
Vo4 o4 0 0
Rd iref 0 %(rd)g
Cd iref 0 %(cd)g
Rl ref 0 %(rl)g
Cl ref 0 %(cl)g
.control
set filetype=binary
ac dec 50 10 100meg
write %(what)s.raw v(xarr.ref_lpx) v(ref) i(v.xarr.vlpz)
.endc
.end
"""


def return_ratio(f):
    """gm(leg) V(REF) / I(into DREF), the leg's control held: nodal equations of DREF, CCX, REF."""
    out = []
    for fk in f:
        s = 2j * np.pi * fk
        y = np.array([
            [G_D + s * (C_D + CC + CW_DR), -s * CC, -s * CW_DR],
            [-s * CC, s * (CC + CW_XR) + 1 / RZ, -(1 / RZ + s * CW_XR)],
            [-GM_F - s * CW_DR, -(1 / RZ + s * CW_XR), G_L + s * (C_L + CW_DR + CW_XR) + 1 / RZ + GM_F],
        ])
        out.append(GM_L * np.linalg.solve(y, np.array([1, 0, 0], dtype=complex))[2])
    return np.array(out)


def probe_margin(cells, folder):
    """(frequencies, Margin) of the loop probed in CELLS: the bench's two injections through
    ngspice, read as the bench reads them."""
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write(cells)
    for what, lpv, lpi in (("inject_v", 1, 0), ("inject_i", 0, 1)):
        make_raw_cases.ngspice(HARNESS % dict(what=what, lpv=lpv, lpi=lpi, rd=1 / G_D, cd=C_D,
                                              rl=1 / G_L, cl=C_L), folder)
    pv = read_plot(os.path.join(folder, "inject_v.raw"), "AC")
    pi = read_plot(os.path.join(folder, "inject_i.raw"), "AC")
    return np.real(pv.scale), stability.loop_margin(pv, pi, "xarr")


def test_known_loop_read_whole(tmp_path):
    cells, cut = stability.insert_probe(LINEAR)
    assert (cut.followers, cut.compensation, cut.coupling) == (1, 1, 2)
    f, m = probe_margin(cells, str(tmp_path / "whole"))
    want = margin(f, return_ratio(f))
    assert want.pm_deg == pytest.approx(52.3, abs=0.2)
    assert m.pm_deg == pytest.approx(want.pm_deg, abs=0.05)
    assert m.ugf_hz == pytest.approx(want.ugf_hz, rel=1e-3)
    assert m.dc_gain == pytest.approx(want.dc_gain, rel=1e-3)


def test_known_loop_cut_at_the_follower_alone_reads_high(tmp_path):
    # the cut that the bench made before: the Cc-Rz series and the wire capacitance left on REF
    cells, _ = stability.insert_probe(LINEAR)
    cells = cells.replace("XRZ CCX REF_LPX VSS", "XRZ CCX REF VSS")
    cells = cells.replace("Cw1 IREF REF_LPX", "Cw1 IREF REF").replace("Cw2 CCX REF_LPX", "Cw2 CCX REF")
    f, m = probe_margin(cells, str(tmp_path / "follower"))
    want = margin(f, return_ratio(f))
    assert m.pm_deg - want.pm_deg > 10
