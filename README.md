# bodytied-biasgen

A near-threshold bias-current generator IP for battery-operated chips, in SKY130. It delivers
four matched NMOS sink currents of 200 nA (RANGE = 0) or 2 uA (RANGE = 1) from a 0.7 to 0.9 V
supply, from 0 to 70 C, and keeps them in compliance down to 250 mV at the output pin. It has no
trim. Its mirrors use dynamic-threshold MOS: each gate is tied to its body, and each gate line has
its own isolated p-well in deep n-well. The forward body bias lowers the threshold and the
cascode bias, which leaves headroom for the output stack at 0.7 V.

The whole generator exists as transistors and every bench of the specification runs. The mirror
array is drawn (layout/mirror_array.py), clean in both DRC decks, matched by LVS, and extracted:
every whole-generator row simulates Magic's extraction of it, with the core, the start-up and the
range selector as schematics. A Python model (model/) predicts each output's current from its
equations, with parameters fitted per corner from block runs, and agrees with the transistors
within 0.68 %. The datasheet is doc/datasheet.md, generated from the sign-off run and the model.
Every row of the specification is met in `signoff run` of both configurations, which ends SIGNOFF
PASS; start-up settling, the last row to close, reads 0.40 % against 2 % at its worst run
([Results](#results)).

## Block diagram

```
 VDD ──┬───────────────┬────────────────────────────┬───────────────────────────────────────┐
 ┌─────┴─────┐ NG, PG  ┌┴────────────────────┐ IREF  ┌┴──────────────────────────────────────┐│
 │ startup   │◀──────▶│ ptat_core            │──────▶│ mirror_array                           │├─▶ OUT1
 │ replica on│        │ DT lvt pair 1:8,     │ IBIAS │  reference leg: 1 + 9 stacks (DREF)    │├─▶ OUT2
 │ NG against│        │ R = xhigh_po+high_po │──────▶│  REF follower from DREF, Cc + Rz across│├─▶ OUT3
 │ a copy on │        │ three identical self-│       │  cascode bias: replica diode on        │└─▶ OUT4
 │ PG; kicks │        │ cascode PMOS lvt     │       │  replica bottoms; 4 x 10 output stacks │
 │ PG and NG │        │ units: 2 sides, IREF │       │                                        │
 └───────────┘        └─────────▲────────────┘       │                                        │
                           PGB  │ (9 IBIAS units'    └───────▲──────────────▲─────────────────┘
                                │  sources)             REF9 │          REF │
 RANGE ─▶ ┌───────────┐─────────┘                            │              │
          │ range_sel │──────────────────────────────────────┴──────────────┘
          └───────────┘  RANGE=0: REF9 joined to REF, PGB at VSS (IBIAS x1)
                         RANGE=1: REF9 at VSS,         PGB at VDD (IBIAS x10)
```

A stack is a DT cascode unit over a DT bottom unit; each output is 10 stacks. IREF is the same in
both ranges, so an output carries IREF x 10/10 (low range) or IREF x 10/1 (high range). Ranges
switch gates, wells and bias sources, never a drain.

| block | file | what it does |
|---|---|---|
| ptat_core | netlist/ptat_core.spice | subthreshold beta multiplier, DT nfet_01v8_lvt pair 1:8 in one p-well, R = res_xhigh_po + res_high_po (1 : 4.6, first-order TC near 0), pfet_01v8_lvt mirror of three identical self-cascode units (63/5 under 252/1: each side at IREF, and IREF a one-to-one copy), PG 1701 um2 relaxing in 3.4 us at most, 1 pF on NG against supply-ramp coupling; IREF, IBIAS (schematic) |
| startup | netlist/startup.spice | comparator: a degenerated DT replica on NG against a full-scale PMOS copy of a side on PG, powered from a power-on node; below 0.60 to 0.71 of the core current it pulls PG down and lifts NG, a kick sized for PG's 7 pF; ports VDD VSS NG PG (schematic) |
| range_sel | netlist/range_sel.spice | lvt RANGE inverter; REF-REF9 pass gate (W/L 570 each way) and REF9 pull-down; PGB driver (sources of the nine switched IBIAS units); ports VDD VSS RANGE PGB REF REF9 (schematic) |
| mirror_array | netlist/mirror_array.spice, layout/mirror_array.py | reference leg, REF line driver (DT follower, compensated by 1.75 pF in series with a 620 kOhm nulling resistor), replica cascode bias, 4 x 10 output stacks; drawn, 92.7 x 97.0 um |
| biasgen (top) | netlist/biasgen.spice | wires the blocks, with wire loads between blocks and the well junctions that the extraction lacks |

How each block works, and each design failure met with its cause and fix: doc/design-notes.md.
Each finding of the design reviews with the run that covers it: doc/design_review.rst.

## Layout of the mirror array

![mirror array layout](doc/plots/mirror_array_layout.png)

One deep n-well under the array with a VDD n-well ring, four isolated p-well islands (REF, REF9,
CB, IREF) divided by n-well strips, each unit's p-tap tied to its gate line, a VSS p-tap ring
outside. The 40 output bottoms sit in common centroid around the reference leg's live bottom,
with the eight replica bottoms in the ring next to it and a ring of dummies; the cascodes repeat
the map; the REF driver's 1.75 pF MIM lies over the REF array's corner, and its 620 kOhm nulling
resistor is a res_high_po serpentine beside the array, outside the deep n-well. 8994 um2. Checks,
all `signoff run signoff/mirror_array.toml`: DRC zero in KLayout's deck and in Magic's full rules,
LVS matched (117 devices, 10 ports), C-only extraction (2664 fF of wiring), the row
array_compliance on the extracted array alone, and the planted layout fault caught by LVS. The
picture is generated by layout/plot_layout.py (`make layout-png`).

## Results

From `signoff run signoff/biasgen.toml` and `signoff run signoff/mirror_array.toml`, whole, on
the sources of this commit: six corners (the four locked ones, tt, slow_cold, slow_hot, fast_hot,
and the crossings sf_cold and sf_hot kept as corners), the `at` grids, 40 and 10 fixed-seed
mismatch samples at typical. Source: "extracted array" is the whole generator with the mirror
array extracted from its layout and the other blocks as schematics; "extracted" is the array
alone, extracted; "model against extracted array" compares the Python model with whole-generator
runs on that netlist. The sign-off's own table says "schematic" for every whole-generator row,
because some block that the bench reaches has no layout; the datasheet labels each row from the
layout keys (design review R20). "Worst" is the worst over all runs of
the row; the margin is against the specification's limit.

| row | limit | worst | where | margin | status | source |
|---|---|---|---|---|---|---|
| function_tt: output error from nominal, low, high, low range | <= 35 % | 4.26 % | tt | 30.7 points | met | extracted array |
| function_all: the same at every corner | <= 35 % | 24.1 % | fast_hot | 10.9 points | met | extracted array |
| iout_lo: 200 nA, across supply, temperature, corner | <= 35 % | 24.1 % | fast_hot, 70 C, 0.9 V | 10.9 points | met | extracted array |
| iout_hi: 2 uA, across supply, temperature, corner | <= 35 % | 24.0 % | slow_cold, 0 C, 0.7 V | 11.0 points | met | extracted array |
| compliance_lo: I(250 mV) against I(0.5 V) | <= 3 % | 0.45 % | slow_hot | 2.5 points | met | extracted array |
| compliance_hi | <= 3 % | 0.44 % | slow_hot | 2.6 points | met | extracted array |
| rout_hi at 0.4 V | >= 20 MOhm | 40.6 MOhm | slow_hot | x 2.0 | met | extracted array |
| mismatch_lo: output pair sigma, 40 samples | <= 2 % | 1.13 % | tt | 0.87 points | met | extracted array |
| line_lo: 0.7 to 0.9 V | <= 5 % | 3.59 % | sf_cold | 1.41 points | met | extracted array |
| line_hi | <= 5 % | 3.88 % | slow_cold | 1.12 points | met | extracted array |
| startup_settle: 20 us after 10 us and 1 ms ramps | <= 2 % | 0.40 % | slow_cold, high, 10 us | 1.60 points | met | extracted array |
| startup_dead: outputs left below 10 % | 0 | 0 | all 24 runs | - | met | extracted array |
| stability: REF driver loop phase margin | >= 45 deg | 66.2 deg | fast_hot, low | 21.2 deg | met | extracted array |
| iq_lo: quiescent current, low range, typical | <= 1 uA | 0.750 uA | tt | 0.250 uA | met | extracted array |
| model_lo: Python model against transistors, low range | <= 3 % | 0.55 % | sf_hot | 2.5 points | met | model against extracted array |
| model_hi: the same, high range | <= 3 % | 0.68 % | sf_hot | 2.3 points | met | model against extracted array |
| array_compliance: the array alone, both ranges | <= 3 % | 0.68 % | slow_hot | 2.3 points | met | extracted |
| vdd_0v6 (stretch): function at 0.6 V | <= 35 % | 9.75 % | tt, 0.6 V | 25.2 points | met | extracted array |
| rout_lo (stretch) at 0.4 V | >= 200 MOhm | 363 MOhm | slow_hot | x 1.8 | met | extracted array |
| function_sf (own row): function at sf, 0 and 70 C | <= 35 % | 14.6 % | sf_cold | 20.4 points | met | extracted array |
| compliance_lo_mismatch (own row), 10 samples | <= 3 % | 0.29 % | tt | 2.7 points | met | extracted array |
| compliance_hi_mismatch (own row), 10 samples | <= 3 % | 0.18 % | tt | 2.8 points | met | extracted array |
| rout_hi_mismatch (own row), 10 samples | >= 20 MOhm | 85.8 MOhm | tt | x 4.3 | met | extracted array |

startup_settle per run, 10 us ramp, low / high range (signoff run, extracted array): tt 0.13 /
0.11 %, slow_cold 0.24 / 0.40 %, slow_hot 0.17 / 0.14 %, fast_hot 0.04 / 0.04 %, sf_cold 0.07 /
0.08 %, sf_hot 0.08 / 0.08 %; every 1 ms ramp 0.0002 to 0.004 %; before the start-up closure 0.26
to 3.00 % after a 10 us ramp, before the start-up redesign 4.1 to 20.0 %. Each output's peak after
the ramp's end is 1.00 to 1.50 x its final value. Beside settle_pct the start-up bench prints each
stage of the chain's budget (Design notes, Start-up settling, Start-up closure): PG's distance from
final at the kick's release (-1.21 to -0.11 n UT), V(DREF) - V(REF) at the ramp's end, and REF 8 us
after the release. The start-up's comparator ends the kick at 0.65 (tt), 0.66 (slow_cold), 0.70
(slow_hot), 0.60 (fast_hot), 0.71 (sf_cold) and 0.71 (sf_hot) of the settled core current in DC,
crossing once from 0.05 to 5 x (`make detector`, doc/runs/detector.txt, schematic start-up with the
extracted array). PG, the core's PMOS gate line, relaxes with 3.31 us at slow_cold and 3.35 us at
sf_cold, its worst corners (`make review-core`, doc/runs/core.txt, schematic).

At typical (function bench, tt, extracted array): each output 191.8 nA in the low range and
1914.8 nA in the high range (0.96 x nominal; the corners' worst errors are then -24.0 % at
slow_cold and +24.1 % at fast_hot). Quiescent current 0.750 uA (0.744 uA before the start-up
closure, 0.535 uA before the start-up redesign).

Range change (function bench, every corner of the sign-off, extracted array): the outputs settle
within 2 % of their new value 3.5 to 6.8 us after a rising RANGE edge and 7.9 to 10.5 us after a
falling one (slow_cold the slowest), against phases of 70 to 90 us and the architecture's 50 us
budget. At the crossings the slowest is ff with high resistors, 6.7 us rising (0 C) and 11.3 us
falling (70 C).

Crossings (`make crossings`, doc/runs/crossings.txt, extracted array): function, compliance,
stability, startup_settle and startup_dead meet their rows at all eleven crossings (ff, ss with low
resistors, ff with high resistors, sf and fs, at 0 and 70 C, 0.7 V, and tt at 70 C): 127 figures
of 69 runs, all met. startup_settle after a 10 us ramp reads 0.04 to 0.63 % over the 22 runs (fs at
0 C the worst); the least phase margin is 58.6 deg (ss with low resistors at 0 C, low range). With
one output held at 0 V the others move at most 0.19 %.
Output current noise at typical (`make noise`, doc/runs/noise.txt; an estimate from ngspice's
`.noise` at the operating point, schematic core, start-up and range selector with the extracted
array), each output: low range 0.65 pA/rtHz at 1 kHz, 1.81 at 10 Hz, 197 pA rms from 1 Hz to
100 kHz; high range 5.9 pA/rtHz at 1 kHz, 29.7 at 10 Hz, 1.67 nA rms over the same band (Design
notes, Output noise).
Model (model bench in the sign-off run, each corner; Design notes, Model): against whole-generator
runs at 0.75 V with outputs at 0.3 V at the corner's temperature and at the far end of 0 to 70 C,
and at 35 C with outputs at 0.7 V, the worst error over the four outputs is 0.16 to 0.55 % (low
range) and 0.24 to 0.68 % (high) over the six corners. With the spread of `make model-spread`
(100 samples at tt, both ranges: sigma of a chip's mean 2.05 % low and 3.07 % high, output to
output 0.82 % and 0.72 %), the model's yield against the 35 % window over 0.7 to 0.9 V and 0 to
70 C is 100 % to four digits at every corner but fast_hot, where it is 99.990 % (low range) and
99.63 % (high range): there the farthest point, 0.9 V and 70 C with the outputs at 0.9 V, reads
+24.6 %, and 36.4 % with three sigma of the high range's spread; the full grid with 3 sigma and the
yield against temperature are in doc/runs/model_grid.txt (`make model-records`, model figures).
Mismatch, 200 fixed-seed samples at typical (`make mismatch-200`, doc/runs/mismatch_200.txt,
extracted array): sigma 1.08 %, worst pair 2.82 % (sample 10), against the row's 2 %.

## Commands

Tools the project needs: ngspice 45, Python 3 with numpy, pytest, gdstk and matplotlib, GNU
make, Magic, netgen and KLayout (which `signoff` drives), the SKY130 kit under `$PDK_ROOT`, and
**`signoff`**, the sign-off tool of this workplace. Only the last line `SIGNOFF PASS` of `signoff
run` signs a configuration off; `SIGNOFF OPEN` means that everything that failed is on the open
list in `signoff/pending`.

Set-up: the Python packages (requirements.txt) go into a venv under build/, because a Debian
system Python refuses pip (PEP 668); make finds the venv by itself, and a shell that runs `signoff`
directly activates it first:

    make venv
    . build/venv/bin/activate

Build what is built from source (the gm/ID tables and the mirror array's GDS,
build/gds/mirror_array.gds, never committed):

    make

The main job, the whole generator at the typical corner (function bench: the four output
currents in the low range, the high range and the low range again, in nA):

    make sim-tt

The project's tests (measurement code, loop-gain arithmetic, the layout's placement table):

    make test

The sign-off of the whole generator (`signoff/biasgen.toml`, kind models) and of the drawn array
alone (`signoff/mirror_array.toml`, kind analog: DRC, LVS, extraction, its row and its layout
fault). CI runs both whole, then the tests, then prints `signoff/pending` (`.ci/run`):

    make signoff
    signoff run signoff/mirror_array.toml

Records that CI does not make, each written to doc/runs/ with its failures:
`make review` (design review R1 to R5, R14, on the schematic netlists), `make crossings` (each
block's shortest bench at eleven crossings, R10, R12, R15), `make mismatch-200`, `make well-caps`
(R18), `make stability-runs` (R17), `make detector` (the start-up comparator's DC transfer
against a forced core current at every corner, R22), `make noise` (output current noise at tt, both ranges, an
estimate from `.noise`), `make startup-curve` (the datasheet's start-up curve: the
whole generator at tt from a 10 us and a 1 ms supply ramp, doc/runs/startup_curve.txt and
doc/plots/startup_tt.png), `make model-spread` (the model's mismatch spread, both ranges,
doc/runs/mismatch_ranges.txt), `make model-records` (the model's accuracy grid with mismatch and
its yield against temperature, doc/runs/model_grid.txt), `make fault-model` (the model figure
that the planted ptat_core fault moves, doc/runs/fault_model.txt); `make layout-png` redraws the
layout picture.

The datasheet, doc/datasheet.md with its curves, is generated by `make datasheet`
(doc/make_datasheet.py) from the last `signoff run` of both configurations (build/signoff/), the
model's parameters (model/params/), model.spread's yield and the records mismatch_200.txt,
startup_curve.txt and noise.txt in doc/runs/; it fails if any of them is missing or garbled, and
labels each figure's source itself from the layout keys (design review R20).

## The model

model/ is the output current written as its equations (model/equations.py; Design notes, Model):
the core's PTAT current n_eff (kT/q) ln K / R(T) less its body-junction share, the IREF mirror,
each range's mirror ratio against temperature, the supply term and the output's knee and
resistance. Its parameters come from block runs at each corner, which the model bench makes and
fits in every sign-off (rows model_lo and model_hi); `make model-params` keeps those of the last
sign-off in model/params/ (generated). One output's current at a point:

    python3 -m model current --corner tt --vdd 0.8 --temp 27 --vout 0.5 --range lo

prints `185.833 nA` (the transistors: 185.7 nA). `python3 -m model show --corner tt` lists the
parameters with their units and the runs they come from.

Usage: drive RANGE to a rail (a floating or mid-level RANGE is undefined); tie an unused output to
VDD (left open it floats to 0 V and forward-biases its cascodes' drains into the cascode bias
line; held at 0 V it moves the others by at most 0.2 %, doc/runs/crossings.txt). The design has no
clocked logic: RANGE is decoded by one transistor-level inverter in range_sel, so there is no RTL,
no Icarus reset test and no OpenROAD flow.

## Run times

Wall time of `signoff sim` of one run of each bench at tt (this machine, one thread, extracted
array), and the number of runs that one `signoff run signoff/biasgen.toml` makes of it (design
review R11). `signoff run signoff/mirror_array.toml` adds DRC, LVS, extraction, four runs of the
array bench and its layout fault. Planted faults (tests/faults/): the start-up injector's drain
on NG (caught by startup_dead), ptat_core's IREF unit with its lower device at the first core's
width (caught by iout_lo; it moves the model's fitted n_0 by -20 %, doc/runs/fault_model.txt) and,
in the array's configuration, the REF9 island merged into REF in the layout script (caught by LVS).
The whole CI run (`.ci/run` in a fresh clone with an empty HOME: build, both sign-offs whole,
the tests; run with an otherwise empty environment and the system Python first on PATH) took
6 min 13 s on 8 cores; a working-tree `signoff run signoff/biasgen.toml` alone took
6 min 15 s (its spec 277 s, its two planted faults 97 s), and `signoff run
signoff/mirror_array.toml` 15 s. The one-run times in the table were measured before the start-up
redesign and were not measured again; the counts are this configuration's.

| bench | one run (s) | runs in signoff run |
|---|---|---|
| function | 10.6 | 7 |
| accuracy (both ranges) | 7.3 | 27 |
| compliance (with its post script) | 4.9 | 16 |
| rout (with its post script) | 7.5 | 16 |
| mismatch | 6.1 | 40 |
| line | 15.2 | 6 |
| startup (1 ms ramp) | 17.6 | 24 |
| stability (transient, op, two .ac, script) | 5.4 | 12 |
| iq | 5.6 | 1 |
| model (eight core runs, two knee sweeps, three whole-generator checks, fits) | 100 | 6 |
| total | | 155, and 24 more for the planted start-up fault and 27 for the planted ptat_core fault |

## Files

```
netlist/   ptat_core, startup, range_sel, mirror_array (the four leaf blocks), biasgen (top),
           wire_loads, well_parasitics, kit_fixes (res_xhigh_po with its TC restored)
layout/    mirror_array.py (gdstk: the array's GDS), plot_layout.py (its picture),
           well_caps.py (island areas, extracted well capacitance)
model/     the Python model: equations.py, blocks.py (its block runs' decks and readers), fit.py,
           spread.py (mismatch and yield), records.py, noise.py (the .noise estimate), params/
           (each corner's fitted parameters, generated by make model-params)
benches/   one ngspice deck a bench; stability.py (loop probe); model.py (the model bench);
           detector.py (the start-up comparator's DC transfer);
           noise.py (the .noise estimate); crossings.toml (the crossings,
           outside signoff/); summarise_runs.py (records of make crossings and mismatch-200);
           startup_curve.py (record and curve of make startup-curve);
           gmid/ (sweeps, tables, generator)
measure/   raw-file reader, I-V extraction, settled steps, loop gain (product code)
signoff/   biasgen.toml and mirror_array.toml (configurations), their locked limits' copies,
           pending
doc/       design-notes.md (how the circuit works; failures, causes, fixes), design_review.rst
           (each review finding, its fix and its run), gmid.md, plots/, runs/ (recorded runs),
           datasheet.md (generated by make datasheet), make_datasheet.py (its generator),
           plot_png.py (the curves' size bar)
tests/     pytest tests; cases/ (inputs written here); faults/ (planted faults)
```

## What is open

`signoff/pending`, which CI prints, is empty: every row of the specification is met in the sign-off
of both configurations, and every part and fault that it asks for is built. The core, the start-up
and the range selector are not drawn: they are simulated as schematics with estimated wire loads and
well junctions (the architecture's next step, beyond the specification, draws them). Two stage
budgets of the start-up closure are missed where its row is not: V(DREF) - V(REF) at the ramp's end,
and REF 8 us after the kick's release at slow_cold and sf_cold in the low range (Design notes,
Start-up settling, Start-up closure).
