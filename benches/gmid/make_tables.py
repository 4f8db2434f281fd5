#!/usr/bin/env python3
"""gm/ID tables of the design's MOS devices, plain and dynamic-threshold (gate tied to body).

Usage: python3 benches/gmid/make_tables.py [--jobs 2] [--ngspice ngspice]
"""
import argparse
import math
import os
import pathlib
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "gmid"
RUN = ROOT / "build" / "gmid"   # where the decks run in batch, one thread a run
DOC = ROOT / "doc" / "gmid.md"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
ME = "benches/gmid/make_tables.py"

# corner: (fet process, resistor/capacitor corner as the kit's files name it, temperature)
CORNERS = {
    "tt27": ("tt", ("nom", "res_typical__cap_typical"), 27),
    "ss0": ("ss", ("high", "res_high__cap_high"), 0),
    "ss70": ("ss", ("high", "res_high__cap_high"), 70),
    "ff70": ("ff", ("low", "res_low__cap_low"), 70),
}
# device: (polarity, [(W, L) um]): W = 4 at L = 0.5, 1, 2, 4; lvt devices also 0.42/0.5;
# pfet_01v8_lvt also 10/1, the design's PMOS
DEVICES = {
    "nfet_01v8": ("n", [(4, 0.5), (4, 1), (4, 2), (4, 4)]),
    "nfet_01v8_lvt": ("n", [(4, 0.5), (4, 1), (4, 2), (4, 4), (0.42, 0.5)]),
    "pfet_01v8_lvt": ("p", [(4, 0.5), (4, 1), (4, 2), (4, 4), (0.42, 0.5), (10, 1)]),
}
CONNECTIONS = ("plain", "dt")
VDS = 0.15                      # V: drain from the source
VG_MAX, VG_STEP = 0.7, 0.001    # V: gate (and body, DT) swept from 0
DIFF = 0.29  # drawn source/drain diffusion length, um: as = ad = 0.29 W, ps = pd = 2 (W + 0.29)
# table rows: drain current per square, 1-2-5 per decade
DENSITIES = [m * 10.0 ** e for e in range(-10, -4) for m in (1, 2, 5)] + [1e-5]
# the design's points (doc/gmid.md): device, (W, L), currents
DESIGN = [("nfet_01v8", (4, 2)), ("nfet_01v8_lvt", (4, 2)), ("pfet_01v8_lvt", (10, 1))]
DESIGN_ID = (20e-9, 100e-9, 200e-9)
DESIGN_JUNCTION_ID = (20e-9, 200e-9)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def header(corner):
    """The kit as the sign-off header loads it for the corner (the same .param lines and
    .include list, and the same .spiceinit), never a .lib of the whole kit."""
    fet, (res, rescap), temp = CORNERS[corner]
    inc = [
        f"continuous/parameters_fet_{fet}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{res}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{fet}.spice",
        f"corners/{fet}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / f}" for f in inc]
    lines += [".option seed=1", f".temp {temp}"]
    return lines


def tag(w, l):
    return f"w{w:g}l{l:g}".replace(".", "p")


def devices():
    for dev, (pol, sizes) in DEVICES.items():
        for conn in CONNECTIONS:
            for w, l in sizes:
                yield dev, pol, conn, w, l, f"{dev}_{conn}_{tag(w, l)}"


def deck(corner):
    """The sweep deck of one corner (benches/gmid/sweep_<corner>.sp)."""
    fet, _, temp = CORNERS[corner]
    out = [f"gm/ID sweep at {corner} ({fet}, {temp} C); written by {ME}, do not edit"]
    out += header(corner)
    out += ["* gate line: vg for NMOS, -vg for PMOS (source at 0, drain at -0.15 V)",
            "vg g 0 0", "egp gp 0 g 0 -1"]
    vecs = []
    for dev, pol, conn, w, l, name in devices():
        g = "g" if pol == "n" else "gp"
        vd = VDS if pol == "n" else -VDS
        # plain: body at the source; DT: body on the gate line through its own 0 V sense source
        body = f"b_{name}" if conn == "dt" else "0"
        geo = (f"w={w:g} l={l:g} as={w * DIFF:.6g} ad={w * DIFF:.6g} "
               f"ps={2 * (w + DIFF):.6g} pd={2 * (w + DIFF):.6g} nf=1")
        out.append(f"X_{name} d_{name} {g} 0 {body} sky130_fd_pr__{dev} {geo}")
        out.append(f"vd_{name} d_{name} 0 {vd:g}")
        vecs.append(f"i(vd_{name})")
        if conn == "dt":
            out.append(f"vb_{name} {g} b_{name} 0")
            vecs.append(f"i(vb_{name})")
    out += [".control",
            f"dc vg 0 {VG_MAX:g} {VG_STEP:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            f"wrdata sweep_{corner}.dat " + " ".join(vecs),
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def run(corner, ngspice):
    t0 = time.monotonic()
    log = RUN / f"sweep_{corner}.log"
    dat = RUN / f"sweep_{corner}.dat"
    if dat.exists():
        dat.unlink()
    with open(log, "w") as f:
        p = subprocess.run([ngspice, "-b", str(HERE / f"sweep_{corner}.sp")], cwd=RUN,
                           stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [ln for ln in text.splitlines()
           if "error" in ln.lower() or "could not find a valid modelname" in ln]
    if p.returncode != 0 or bad or not dat.exists():
        raise RuntimeError(f"{corner}: ngspice failed (exit {p.returncode}): "
                           f"{'; '.join(bad[:3]) or 'no data'}; see {log}")
    return corner, time.monotonic() - t0


def read(corner):
    lines = (RUN / f"sweep_{corner}.dat").read_text().split("\n")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for ln in lines[1:]:
        if ln.strip():
            for n, v in zip(names, ln.split()):
                cols[n].append(float(v))
    n = len(cols[names[0]])
    if n != round(VG_MAX / VG_STEP) + 1:
        raise RuntimeError(f"{corner}: {n} sweep points, expected {round(VG_MAX / VG_STEP) + 1}")
    return cols


def curves(cols):
    """Per device: gate-line voltage, drain current (positive), gm/ID (d ln ID / dVG), body over drain."""
    vg = cols[next(iter(cols))]
    out = {}
    for dev, pol, conn, w, l, name in devices():
        key = f"i(vd_{name})"
        if key not in cols:
            raise RuntimeError(f"missing vector {key}")
        # current into the drain source's + node is minus the device's drain current for NMOS
        sign = -1.0 if pol == "n" else 1.0
        idr = [sign * v for v in cols[key]]
        if conn == "dt":
            # vb (+ on the gate line) carries the junctions' forward current: into the p-well
            # (positive i(vb)) for NMOS, out of the n-well (negative i(vb)) for PMOS
            ib = [(-sign) * v for v in cols[f"i(vb_{name})"]]
        else:
            ib = None
        out[name] = (vg, idr, ib)
    return out


def gm_id(vg, idr, k):
    """d ln(ID)/dVG at sweep point k (central difference)."""
    a, b = max(k - 1, 0), min(k + 1, len(vg) - 1)
    return (math.log(idr[b]) - math.log(idr[a])) / (vg[b] - vg[a])


def at_current(vg, idr, ib, target):
    """VG, gm/ID and IB/ID where the drain current reaches target (log-linear interpolation)."""
    for k in range(1, len(vg)):
        if idr[k - 1] > 0 and idr[k] > 0 and idr[k - 1] <= target <= idr[k]:
            x = (math.log(target) - math.log(idr[k - 1])) / (math.log(idr[k]) - math.log(idr[k - 1]))
            v = vg[k - 1] + x * (vg[k] - vg[k - 1])
            g = gm_id(vg, idr, k - 1) * (1 - x) + gm_id(vg, idr, k) * x
            r = None
            if ib is not None:
                r0, r1 = ib[k - 1] / idr[k - 1], ib[k] / idr[k]
                r = r0 * (1 - x) + r1 * x
            return v, g, r
    return None


def check_monotonic(name, idr, floor=1e-11):
    """The drain current must rise along the sweep above floor (below the tables' least current;
    near VG = 0 junction leakage, which falls as the gate line rises, can dominate)."""
    start = max([k for k in range(len(idr)) if idr[k] < floor], default=0)
    for k in range(start + 1, len(idr)):
        if idr[k] <= idr[k - 1]:
            raise RuntimeError(f"{name}: drain current falls at sweep point {k}")
    if idr[-1] <= 0:
        raise RuntimeError(f"{name}: no drain current")


def write_tables(corner, cur):
    """benches/gmid/<device>_<plain|dt>_<corner>.csv"""
    fet, _, temp = CORNERS[corner]
    written = []
    for dev, (pol, sizes) in DEVICES.items():
        vname = "vgs_v" if pol == "n" else "vsg_v"
        for conn in CONNECTIONS:
            path = HERE / f"{dev}_{conn}_{corner}.csv"
            cols = ["w_um", "l_um", "id_per_sq_a", "id_a", vname, "gm_id_per_v"]
            if conn == "dt":
                cols.append("ib_over_id")
            rows = [f"# generated by {ME} from ngspice sweeps of sky130_fd_pr__{dev} "
                    f"({'gate tied to body' if conn == 'dt' else 'body at source'}), {fet} "
                    f"{temp} C, |VDS| {VDS} V; do not edit",
                    ",".join(cols)]
            for w, l in sizes:
                name = f"{dev}_{conn}_{tag(w, l)}"
                vg, idr, ib = cur[name]
                check_monotonic(f"{corner} {name}", idr)
                for d in DENSITIES:
                    p = at_current(vg, idr, ib, d * w / l)
                    if p is None:
                        continue
                    v, g, r = p
                    row = [f"{w:g}", f"{l:g}", f"{d:.3g}", f"{d * w / l:.4g}", f"{v:.4f}", f"{g:.3f}"]
                    if conn == "dt":
                        row.append(f"{r:.3e}")
                    rows.append(",".join(row))
            path.write_text("\n".join(rows) + "\n")
            written.append(path)
    return written


def design_points(allcur):
    """Rows for doc/gmid.md: device, connection, corner, VG and gm/ID at the design currents."""
    rows = []
    for dev, (w, l) in DESIGN:
        for conn in CONNECTIONS:
            for corner in CORNERS:
                vg, idr, ib = allcur[corner][f"{dev}_{conn}_{tag(w, l)}"]
                pts = [at_current(vg, idr, ib, i) for i in DESIGN_ID]
                jun = [at_current(vg, idr, ib, i) for i in DESIGN_JUNCTION_ID] if conn == "dt" else []
                rows.append((dev, (w, l), conn, corner, pts, jun))
    return rows


def fmt(p, k, spec):
    return "-" if p is None or p[k] is None else format(p[k], spec)


def write_doc(rows):
    out = [f"<!-- generated by {ME}; do not edit -->",
           "# gm/ID of the design's MOS devices",
           "",
           "`make gmid` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt in ngspice, each plain (body",
           "at the source) and dynamic-threshold (DT: gate tied to body), at tt 27 C, ss 0 C, ss 70 C and",
           "ff 70 C, with the drain 0.15 V from the source, and writes one table per device, connection and",
           "corner in `benches/gmid/` (`<device>_<plain|dt>_<corner>.csv`). Each row is a drain current per",
           "square, ID/(W/L) from 0.1 nA to 10 uA (1-2-5 per decade), at W = 4 um and L = 0.5, 1, 2 and",
           "4 um (lvt devices also 0.42/0.5; pfet_01v8_lvt also 10/1), with VGS (VSG for the PMOS),",
           "gm/ID and, for DT devices, the body (junction) current over the drain current.",
           "",
           "- The kit is loaded as the sign-off header loads it for the corner (same includes, same",
           "  ngspice settings); resistor and capacitor corners follow the process corner (ss with res",
           "  high, ff with res low). Junction areas come from a drawn diffusion 0.29 um long:",
           "  as = ad = 0.29 W, ps = pd = 2 (W + 0.29).",
           "- gm/ID is d ln(ID)/dVG of the drain current along the gate line: for a DT device the",
           "  body moves with the gate, so it is (gm + gmb)/ID. Its weak-inversion limit is",
           "  1/UT (38.7/V at 27 C, 33.8/V at 70 C).",
           "- The drain current is the drain terminal's; in a DT device the drain junction, forward",
           "  biased by VG - 0.15 V, takes a little from it. The body current is the sum of both",
           "  junctions' forward currents, which the gate line supplies. The p-well to deep n-well",
           "  and n-well to substrate junctions are not in the MOS models and not in these tables.",
           "",
           "## The design's points",
           "",
           "VG (VGS, or VSG for the PMOS) in V and gm/ID in 1/V at drain currents of 20, 100 and",
           "200 nA; for DT devices the body current over the drain current at 20 and 200 nA.",
           "",
           "| device | W/L um | conn | corner | VG 20n | VG 100n | VG 200n | gm/ID 20n | gm/ID 100n "
           "| gm/ID 200n | IB/ID 20n | IB/ID 200n |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for dev, (w, l), conn, corner, pts, jun in rows:
        cells = [dev, f"{w:g}/{l:g}", conn, corner]
        cells += [fmt(p, 0, ".3f") for p in pts]
        cells += [fmt(p, 1, ".1f") for p in pts]
        if conn == "dt":
            cells += [("-" if p is None else f"{100 * p[2]:.3g}%") for p in jun]
        else:
            cells += ["", ""]
        out.append("| " + " | ".join(cells) + " |")
    out += ["", "A dash is a current that the sweep (VG 0 to 0.7 V) does not reach."]
    DOC.write_text("\n".join(out) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (at most 2)")
    ap.add_argument("--ngspice", default="ngspice")
    a = ap.parse_args()
    jobs = max(1, min(a.jobs, 2))   # at most two ngspice runs at a time
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(SPICEINIT)
    for corner in CORNERS:
        (HERE / f"sweep_{corner}.sp").write_text(deck(corner))
    times = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for corner, t in ex.map(lambda c: run(c, a.ngspice), CORNERS):
            times[corner] = t
    allcur = {c: curves(read(c)) for c in CORNERS}
    n = 0
    for c in CORNERS:
        n += len(write_tables(c, allcur[c]))
    write_doc(design_points(allcur))
    print(f"gmid: {n} tables in {HERE.relative_to(ROOT)}, {DOC.relative_to(ROOT)}; "
          + ", ".join(f"{c} {t:.1f} s" for c, t in times.items()))


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as e:
        sys.exit(f"gmid: {e}")
