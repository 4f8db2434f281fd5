#!/usr/bin/env python3
"""detector: the start-up comparator's DC transfer against a forced core current (design review R22).

Two decks from the netlist that signoff gives, in $SIGNOFF_DIR:
  1. the whole generator from a 10 us ramp, low range, IREF probed (the model's probe top): I0, the
     settled core current (IREF is the core current: each side and IREF have the same composite
     PMOS, m_p = 1);
  2. the start-up block alone with its power-on node X held at VDD (as through a ramp), PG set by a
     copy of one core side's PMOS diode and NG by a copy of the 1x DT diode, both carrying x I0 and
     applied through unity buffers (the block's own kick, which acts on the real core, must not move
     the forced point), x swept from 0.05 to 5 in log steps.
The core's devices are found by their connections in ptat_core, never by instance names (an
extracted netlist is flat, renumbered and carries dummies, design review R34): the PMOS side is the
chain of PMOS with gate on PG from the diode units (drain and gate on PG) up to VDD, the 1x side the
NMOS with drain, gate and body on NG and its source elsewhere; a shorted device (drain = source) is a
dummy and is skipped. The blocks that the configuration does not list are taken from the
schematic files that the generator's configuration (signoff/biasgen.toml) gives them, and the top
from netlist/biasgen.spice, so the same script serves the generator's
configuration (four blocks listed) and the start-up's (the start-up alone, extracted).
Prints I0, the kick's gate K at each x, the number of crossings of VDD / 2 and where the one
crossing lies (trip_x: the kick ends above it). Row trip_x of signoff/startup.toml reads it at every
corner (design review R22's window, 0.6 to 0.85); make detector records it (doc/runs/detector.txt).
A failed run, a missing device or no crossing exits 1.
"""

import math
import os
import re
import sys
import tomllib

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from measure.bench import (command_deck, command_env, command_fail,  # noqa: E402
                           command_workdir, logical_lines)
from model import blocks  # noqa: E402

N_POINTS = 61               # log steps of x from X_LO to X_HI
X_LO, X_HI = 0.05, 5.0
T_RAMP, T_END = 10e-6, 150e-6


def fail(msg):
    command_fail("detector", msg)


def env(name):
    return command_env("detector", name)


# the generator's configuration: its [[cell]] entries name every block that the top netlist wires
# and the schematic file(s) of each, taken from there when the netlist given lacks the block
GENERATOR = "signoff/biasgen.toml"


def generator_blocks(root):
    """[(block, [schematic files])] of the generator's configuration, in its order."""
    try:
        with open(os.path.join(root, GENERATOR), "rb") as f:
            cells = tomllib.load(f).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        fail("%s: %s" % (GENERATOR, e))
    out = []
    for c in cells:
        files = c.get("schematic", [])
        out.append((c["name"], [files] if isinstance(files, str) else list(files)))
    if not out:
        fail("%s lists no cell" % GENERATOR)
    return out


def has_subckt(text, name):
    return any(line.lower().split()[:2] == [".subckt", name.lower()] for line in logical_lines(text))


def subckt(text, name):
    """(port line, instance lines) of .subckt name."""
    inside, ports, body = False, None, []
    for line in logical_lines(text):
        low = line.lower().split()
        if low[:2] == [".subckt", name.lower()]:
            inside, ports = True, line.split()[2:]
        elif inside and low[:1] == [".ends"]:
            return ports, body
        elif inside and low and not low[0].startswith("*"):
            body.append(line.split("$")[0].strip())
    fail("no .subckt %s in the netlist" % name)


def with_schematics(cells, root):
    """The configuration's netlist with every block of the generator's configuration that it lacks
    appended from that block's schematic files; a file whose every subcircuit is there already
    (kit_fixes, given with the core) is not added twice; (text, names of the blocks taken)."""
    out, taken = [cells.rstrip("\n")], []
    for name, files in generator_blocks(root):
        if has_subckt(cells, name):
            continue
        for rel in files:
            try:
                with open(os.path.join(root, rel)) as f:
                    text = f.read()
            except OSError as e:
                fail("block %s: %s" % (name, e))
            defined = [ln.split()[1] for ln in logical_lines(text)
                       if ln.lower().split()[:1] == [".subckt"] and len(ln.split()) > 1]
            if defined and all(has_subckt("\n".join(out), d) for d in defined):
                continue
            out.append("* %s (schematic, %s)\n%s" % (name, rel, text.rstrip("\n")))
        if not has_subckt("\n".join(out), name):
            fail("block %s: not in the netlist, nor in %s" % (name, " ".join(files)))
        taken.append(name)
    return "\n".join(out) + "\n", taken


def startup_with_x(text):
    """The start-up block as a subckt startup_x whose last port is its power-on node X."""
    ports, body = subckt(text, "startup")
    if not any(re.search(r"(?i)\bX\b", " ".join(b.split()[1:4])) for b in body):
        fail("startup has no node X")
    return ".subckt startup_x %s X\n%s\n.ends startup_x\n" % (" ".join(ports), "\n".join(body))


def mos_lines(body):
    """(line, kind, drain, gate, source, body) of each MOS instance (a subckt call of a kit nfet or
    pfet, as schematics and Magic's extraction write them); nets in lower case."""
    out = []
    for line in body:
        tok = line.split()
        if len(tok) < 6 or tok[0][0].lower() not in "xm":
            continue
        model = tok[5].lower()
        kind = "p" if "pfet" in model else "n" if "nfet" in model else None
        if kind:
            out.append((line, kind) + tuple(t.lower() for t in tok[1:5]))
    return out


def core_diodes(text):
    """The core's two diodes found by their connections in ptat_core, shorted dummies (drain =
    source) skipped; a MOS is symmetric, so drain and source are taken either way round, as an
    extraction may write them: (PMOS lines, NMOS lines). The PMOS side: the PMOS with gate on PG
    and a diffusion on PG, then, stage by stage, the PMOS with gate on PG on the far net of the
    last stage, until every far net is VDD (a self-cascode side is its b over its a). The 1x side:
    the NMOS with gate and body on NG and one diffusion on NG (the DT diode; the K side's units
    have neither diffusion on NG). A side that is missing, or a PMOS chain that ends anywhere but
    VDD, fails."""
    _, body = subckt(text, "ptat_core")
    devs = [d for d in mos_lines(body) if d[2] != d[4]]
    pmos = [d for d in devs if d[1] == "p" and d[3] == "pg"]
    chain, seen, visited, frontier = [], set(), {"pg"}, {"pg"}
    while frontier:
        step = [d for d in pmos if id(d) not in seen and (d[2] in frontier or d[4] in frontier)]
        if not step and not chain:
            fail("ptat_core: no PMOS diode (gate and a diffusion on PG)")
        reached = {n for d in step for n in (d[2], d[4])} & frontier
        if frontier - reached:
            fail("ptat_core: the PMOS diode's chain ends on %s, not on VDD"
                 % " ".join(sorted(frontier - reached)))
        chain += step
        seen |= {id(d) for d in step}
        visited |= frontier
        frontier = {n for d in step for n in (d[2], d[4])} - visited - {"vdd"}
    ones = [d for d in devs if d[1] == "n" and d[3] == d[5] == "ng" and "ng" in (d[2], d[4])]
    if not ones:
        fail("ptat_core: no DT diode (NMOS with gate, body and a diffusion on NG)")
    order = {id(d): n for n, d in enumerate(devs)}
    return ([d[0] for d in sorted(chain, key=lambda d: order[id(d)])], [d[0] for d in ones])


def forced_diodes(text):
    """Instance lines of a copy of the 1x DT diode and of one core side's PMOS diode (core_diodes),
    in the netlist's order, renamed XF*: VSS to ground, the core's inner nets (a self-cascode's
    midpoint) prefixed f_ so that they meet no net of the deck."""
    pmos, ones = core_diodes(text)
    keep = {"vdd": "vdd", "vss": "0", "ng": "NG", "pg": "PG", "0": "0"}
    out = []
    for line in ones + pmos:
        tok = line.split()
        nodes = [keep.get(t.lower(), "f_" + t) for t in tok[1:5]]
        out.append(" ".join(["XF" + tok[0][1:]] + nodes + tok[5:]))
    return "\n".join(out)


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    wdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    command_workdir(wdir, ROOT)
    try:
        with open(netlist) as f:
            given = f.read()
        blocks.write_probe_top(wdir, ROOT)
    except (OSError, blocks.BlockRunError) as e:
        fail(str(e))
    # the configuration's blocks as it gives them (extracted where drawn), the others from netlist/
    text, taken = with_schematics(given, ROOT)
    cells = os.path.join(wdir, "blocks.spice")
    with open(cells, "w") as f:
        f.write(text)
    print("note: from netlist/ (schematic): %s" % (" ".join(taken) or "none"))

    # 1. the settled core current
    outs = blocks.OUTPUTS.format(vout=0.5)
    deck = """* detector: settled core current
.include {header}
.include {cells}
.include biasgen_probe.spice
.temp {temp}
Vsup vsrc 0 PWL(0 0 {tr:.6g} {vdd})
Rsup vsrc vdd 1
Vrng rng 0 0
Xdut vdd 0 rng out1 out2 out3 out4 biasgen_probe
{outs}.options method=gear reltol=1e-4
.save i(v.xdut.vpi)
.tran 100n {te:.6g} uic
.control
run
meas tran i0 avg i(v.xdut.vpi) from={ta:.6g} to={te:.6g}
meas tran i0b avg i(v.xdut.vpi) from={tb:.6g} to={tc:.6g}
echo "i0_core = $&i0"
echo "i0_check = $&i0b"
.endc
.end
""".format(header=header, cells=cells, temp=temp, tr=T_RAMP, vdd=vdd, outs=outs,
           te=T_END, ta=T_END - 2e-6, tb=T_END - 12e-6, tc=T_END - 10e-6)
    command_deck("detector", deck, "core", wdir)
    try:
        got = blocks.read_figures(os.path.join(wdir, "core.log"), ["i0_core", "i0_check"])
    except blocks.BlockRunError as e:
        fail(str(e))
    i0, i0b = abs(got["i0_core"]), abs(got["i0_check"])
    if not 50e-9 < i0 < 500e-9 or abs(i0b / i0 - 1) > 1e-3:
        fail("the core current %.4g A (%.4g A 10 us earlier) is dead or unsettled" % (i0, i0b))
    print("i0_core_na = %.5g" % (i0 * 1e9))

    # 2. the DC transfer of the comparator
    xs = [X_LO * (X_HI / X_LO) ** (k / (N_POINTS - 1)) for k in range(N_POINTS)]
    with open(os.path.join(wdir, "startup_x.spice"), "w") as f:
        f.write(startup_with_x(text))
    ports, _ = subckt(text, "startup")
    conn = {"vdd": "vdd", "vss": "0", "ng": "ngd", "pg": "pgd"}
    try:
        pins = " ".join(conn[p.lower()] for p in ports)
    except KeyError as e:
        fail("startup has a port the bench does not know: %s" % e)
    # both forced sources carry x I0
    loop = "\n".join("alter ix = {i:.6g}\nalter ixn = {i:.6g}\nop\nlet k{n} = v(xdet.k)\n"
                     "echo \"k_{n} = $&k{n}\"".format(i=x * i0, n=n) for n, x in enumerate(xs))
    deck = """* detector: DC transfer against a forced core current
.include {header}
.include {cells}
.include startup_x.spice
.temp {temp}
Vdd vdd 0 {vdd}
Vx xpow 0 {vdd}
Xdet {pins} xpow startup_x
* one core side's PMOS diode and the 1x DT diode, each carrying x I0; their voltages are applied
* to the block through unity buffers, so that its injector and NG lift, which act on the real core,
* leave the forced operating point alone
{diodes}
Ix pg 0 DC {i0:.6g}
Ixn vdd ng DC {i0:.6g}
Epg pgd 0 pg 0 1
Eng ngd 0 ng 0 1
.control
{loop}
.endc
.end
""".format(header=header, cells=cells, temp=temp, vdd=vdd, pins=pins,
           diodes=forced_diodes(text), i0=i0, loop=loop)
    command_deck("detector", deck, "transfer", wdir)
    try:
        ks = blocks.read_figures(os.path.join(wdir, "transfer.log"),
                                 ["k_%d" % n for n in range(N_POINTS)])
    except blocks.BlockRunError as e:
        fail(str(e))
    k = [ks["k_%d" % n] for n in range(N_POINTS)]
    for n, x in enumerate(xs):
        print("note: x %.4f  K %.4f V" % (x, k[n]))
    n, trip = trip_point(xs, k, vdd)
    print("crossings = %d" % n)
    print("trip_x = %.4g" % trip)


def trip_point(xs, k, vdd):
    """(crossings, x) of the kick's gate k against the forced current xs: K must start high (a
    dead core is kicked) and cross VDD / 2 once; x of the crossing by linear interpolation of K
    against log x. Anything else fails."""
    if len(xs) != len(k) or len(xs) < 2:
        fail("%d currents against %d readings of K" % (len(xs), len(k)))
    if any(b <= a for a, b in zip(xs, xs[1:])):
        fail("the forced currents do not rise")
    high = [v > vdd / 2 for v in k]
    flips = [n for n in range(1, len(k)) if high[n] != high[n - 1]]
    if not high[0]:
        fail("the kick is off at x = %.3g: a dead core would not be kicked" % xs[0])
    if len(flips) != 1:
        fail("%d crossings of VDD / 2 (one wanted)" % len(flips))
    n = flips[0]
    a, b = k[n - 1] - vdd / 2, k[n] - vdd / 2
    lx = math.log(xs[n - 1]) + (math.log(xs[n]) - math.log(xs[n - 1])) * a / (a - b)
    return len(flips), math.exp(lx)


if __name__ == "__main__":
    main()
