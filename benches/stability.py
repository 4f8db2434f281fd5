#!/usr/bin/env python3
"""stability: phase margin of the REF line driver's loop, in the range of the row's hi_range.

Cuts the loop between DREF and REF in the netlist that signoff gives, where every branch from
DREF to REF passes: the follower and the Cc-Rz series side by side (Design notes, Bench harness).
"""

import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure import MeasureError  # noqa: E402
from measure.bench import (command_deck, command_env, command_fail,  # noqa: E402
                           command_workdir, logical_lines)
from measure.iv import NOMINAL, in_range  # noqa: E402
from measure.loopgain import current_ratio, margin, tian, voltage_ratio  # noqa: E402
from measure.raw import read_plot  # noqa: E402

PROBE_NET = "REF_LPX"
T_RAMP = 10e-6      # s: supply ramp, from all nodes at 0
T_SETTLE = 150e-6   # s: end of the settling transient
OP_TOL = 0.01       # the operating point's currents against the transient's: a self-biased
                    # circuit has more than one operating point


def fail(msg):
    command_fail("stability", msg)


def env(name):
    return command_env("stability", name)


class Cut:
    """What insert_probe moved to PROBE_NET: the follower's devices (fingers count one each), the
    compensation's series branches, and the wire capacitors from DREF's side to REF."""

    def __init__(self):
        self.followers = 0
        self.compensation = 0
        self.coupling = 0


PASSIVES = ("cap_mim", "cap_vpp", "res_")    # the kit's capacitors and resistors (subcircuits)


def element(tok):
    """(kind, the token positions of its ends) of an instance line's tokens: 'nfet' (drain, gate,
    source), 'kit' (a kit capacitor or resistor), 'wire' (a C or R element), or None. A kit
    instance's model is its last token without '='; a kit resistor's third node is its body."""
    name = tok[0].lower()
    if name[0] in "cr" and len(tok) >= 4:
        return "wire", (1, 2)
    if name[0] not in "xm":
        return None, ()
    plain = [k for k, t in enumerate(tok) if "=" not in t]
    model = tok[plain[-1]].lower()
    if "nfet" in model and plain[-1] >= 4:
        return "nfet", (1, 2, 3)
    if any(p in model for p in PASSIVES) and plain[-1] >= 3:
        return "kit", (1, 2)
    return None, ()


def insert_probe(netlist_text):
    """The netlist with every branch that drives REF from DREF moved to PROBE_NET, and the probe
    added. Returns (netlist, Cut).

    In mirror_array, REF is driven from DREF (IREF) by two branches side by side: the follower
    (the NMOS with drain VDD, gate IREF and source REF, in one device or in fingers) and the
    compensation, Cc in series with Rz (kit capacitors and resistors joined through nets of the
    block's own). DREF's side is IREF and those inner nets; the cut moves the follower's source,
    the REF end of each series branch and each wire capacitor between DREF's side and REF onto
    PROBE_NET, so that every path from DREF to REF passes the probe. VLPZ (V(REF) - V(PROBE_NET))
    with ILPZ into REF, both zero at DC, close the loop again. Found by connections, so that an
    extracted, renumbered array serves as well as the schematic. Inline comments are dropped from
    the copy. A netlist without the array, its follower or a compensation branch fails the bench."""
    # inline comments ('$' after a blank) go first, line by line, as ngspice reads them
    lines = logical_lines("\n".join(re.sub(r"\s\$.*$", "", l) for l in netlist_text.splitlines()))
    start = next((k for k, l in enumerate(lines) if [t.lower() for t in l.split()[:2]]
                  == [".subckt", "mirror_array"]), None)
    if start is None:
        fail("no .subckt mirror_array in $SIGNOFF_NETLIST")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1]
                and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        fail("mirror_array has no .ends")
    ports = {t.lower() for t in lines[start].split()[2:] if "=" not in t}

    # the block's devices: (line index, tokens, kind, the ends' token positions)
    devices = []
    for k in range(start + 1, end):
        tok = lines[k].split()
        if tok and tok[0][0] not in "*.+":
            kind, ends = element(tok)
            if kind:
                devices.append((k, tok, kind, ends))

    # DREF's side: IREF and the inner nets reached from it through the kit's passives
    side, grew = {"iref"}, True
    while grew:
        grew = False
        for k, tok, kind, ends in devices:
            if kind != "kit":
                continue
            a, b = (tok[e].lower() for e in ends)
            for here, there in ((a, b), (b, a)):
                if here in side and there not in side and there not in ports:
                    side.add(there)
                    grew = True

    cut = Cut()
    for k, tok, kind, ends in devices:
        low = [t.lower() for t in tok]
        if kind == "nfet":
            d, g, s = (low[e] for e in ends)
            if g != "iref" or {d, s} != {"vdd", "ref"}:
                continue
            tok[1 if d == "ref" else 3] = PROBE_NET
            cut.followers += 1
        else:
            a, b = (low[e] for e in ends)
            if a == b or "ref" not in (a, b) or ({a, b} - {"ref"}).pop() not in side:
                continue
            tok[ends[0] if a == "ref" else ends[1]] = PROBE_NET
            if kind == "wire":
                cut.coupling += 1
            else:
                cut.compensation += 1
        lines[k] = " ".join(tok)
    if cut.followers == 0:
        fail("no follower (NMOS with drain VDD, gate IREF, source REF) in mirror_array")
    if cut.compensation == 0:
        fail("no compensation branch (kit capacitors or resistors from IREF to REF) in mirror_array")
    lines[end:end] = ["VLPZ REF %s DC 0 AC {lpv}" % PROBE_NET, "ILPZ 0 REF DC 0 AC {lpi}"]
    return "\n".join(lines) + "\n", cut


HARNESS = """\
.include {header}
.include cells_probe.spice
.include netlist/biasgen.spice
.param vdd={vdd} hi={hi}
Xdut vdd 0 rng out1 out2 out3 out4 biasgen
Rsup vsrc vdd 1
Rrng rsrc rng 1k
Co1 out1 0 1p
Ro1 out1 c1 1k
Vc1 c1 0 0.5
Co2 out2 0 1p
Ro2 out2 c2 1k
Vc2 c2 0 0.5
Co3 out3 0 1p
Ro3 out3 c3 1k
Vc3 c3 0 0.5
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 0.5
"""


def loop_margin(pv, pi, array="xdut.xarr"):
    """The loop's Margin from the two .ac plots of the probe inside the array instance ARRAY
    (its path in the deck; REF is the net of the instance above it)."""
    top = array.rpartition(".")[0]
    ref = "v(%s.ref)" % top if top else "v(ref)"
    tv = voltage_ratio(pv["v(%s.%s)" % (array, PROBE_NET.lower())], pv[ref])
    ti = current_ratio(pi["i(v.%s.vlpz)" % array])
    return margin(np.real(pv.scale), tian(tv, ti))


def run(deck, name, cwd):
    return command_deck("stability", deck, name, cwd, timeout=900)


def currents(text, what):
    vals = []
    for k in range(1, 5):
        m = re.search(r"(?m)^\s*ik%d\s*=\s*(\S+)" % k, text)
        if not m:
            fail("%s: no output current %d in the log" % (what, k))
        vals.append(float(m.group(1)))
    return np.array(vals)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    wdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    hi = int(round(float(env("SIGNOFF_HI_RANGE"))))
    if hi not in (0, 1):
        fail("hi_range must be 0 or 1, not %s" % hi)
    with open(netlist) as f:
        cells, cut = insert_probe(f.read())
    with open(os.path.join(wdir, "cells_probe.spice"), "w") as f:
        f.write(cells)
    command_workdir(wdir, ROOT)
    base = HARNESS.format(header=header, vdd=vdd, hi=hi)
    prn = "\n".join("let ik%d = -i(vc%d)[length(time)-1]\nprint ik%d" % (k, k, k) for k in range(1, 5))

    # 1. settle from a supply ramp, keep every node voltage at the end
    tran = ("* stability: settling transient\n" + base +
            ".param lpv=0 lpi=0\n"
            "Vsup vsrc 0 PWL(0 0 {t} {{vdd}})\n"
            "Vrng rsrc 0 PWL(0 0 {t} {{hi*vdd}})\n"
            ".control\nset num_threads=1\nset filetype=binary\n"
            "tran 0.2u {ts} uic\n{prn}\nwrite settled.raw all\n.endc\n.end\n"
            ).format(t=T_RAMP, ts=T_SETTLE, prn=prn)
    out = run(tran, "settle", wdir)
    i_tran = currents(out, "transient")
    try:
        plot = read_plot(os.path.join(wdir, "settled.raw"), "Transient")
    except MeasureError as e:
        fail(str(e))
    nodeset = []
    for name in plot.names[1:]:
        m = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
        node = m.group(1) if m else name
        if "#" in node or node.lower().startswith("i("):
            continue
        nodeset.append(".nodeset v(%s)=%.9g" % (node, plot.real(name)[-1]))

    # 2. and 3. the operating point from those voltages (.nodeset), then the two injections,
    # Vz = 1 and Iz = 1; measure.loopgain forms T = (Tv Ti - 1)/(Tv + Ti + 2) and its margin
    ac = ("* stability: loop probe, {what}\n" + base +
          ".param lpv={lpv} lpi={lpi}\n"
          "Vsup vsrc 0 DC {{vdd}}\nVrng rsrc 0 DC {{hi*vdd}}\n" + "\n".join(nodeset) + "\n"
          ".control\nset num_threads=1\nset filetype=binary\nop\n"
          + "\n".join("let ik%d = -i(vc%d)\nprint ik%d" % (k, k, k) for k in range(1, 5)) +
          "\nac dec 20 10 100meg\n"
          "write {what}.raw v(xdut.xarr.{net}) v(xdut.ref) i(v.xdut.xarr.vlpz)\n.endc\n.end\n")
    out_v = run(ac.format(what="inject_v", lpv=1, lpi=0, net=PROBE_NET.lower()), "inject_v", wdir)
    i_op = currents(out_v, "operating point")
    run(ac.format(what="inject_i", lpv=0, lpi=1, net=PROBE_NET.lower()), "inject_i", wdir)

    for k in range(4):
        print("i%d_%s_na = %.6g" % (k + 1, "hi" if hi else "lo", i_op[k] * 1e9))
    dev = np.max(np.abs(i_op / i_tran - 1))
    print("op_vs_tran_pct = %.4g" % (100 * dev))
    if dev > OP_TOL:
        fail("the operating point's currents differ from the settled transient's by %.2f %%"
             % (100 * dev))
    try:
        pv = read_plot(os.path.join(wdir, "inject_v.raw"), "AC")
        pi = read_plot(os.path.join(wdir, "inject_i.raw"), "AC")
        m = loop_margin(pv, pi)
        dead = not in_range(i_op, NOMINAL["hi" if hi else "lo"])
    except MeasureError as e:
        fail(str(e))
    print("followers_probed = %d" % cut.followers)
    print("compensation_probed = %d" % cut.compensation)
    print("coupling_probed = %d" % cut.coupling)
    print("ugf_khz = %.5g" % (m.ugf_hz / 1e3))
    print("loop_dc_db = %.4g" % (20 * np.log10(m.dc_gain)))
    # one loop, so pm_deg is its margin; an output out of 0.5 to 1.5 x nominal fails it
    # (design review R8)
    print("pm_deg = %.4g" % (0.0 if dead else m.pm_deg))


if __name__ == "__main__":
    main()
