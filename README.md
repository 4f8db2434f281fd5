# bodytied-biasgen

A near-threshold bias-current generator IP for battery-operated chips, in SKY130. It delivers
four matched NMOS sink currents of 200 nA (RANGE = 0) or 2 uA (RANGE = 1) from a 0.7 to 0.9 V
supply, from 0 to 70 C, and keeps them in compliance down to 250 mV at the output pin. It has no
trim. Its mirrors use dynamic-threshold MOS: each gate is tied to its body, and each gate line has
its own isolated p-well in deep n-well. The forward body bias lowers the threshold and the
cascode bias, which leaves headroom for the output stack at 0.7 V.

The whole generator exists as transistors and every bench of the specification runs. Three of its
four blocks are drawn (layout/, gdstk): the mirror array, the start-up and the range selector,
each clean in both DRC decks, matched by LVS and extracted, and every whole-generator row
simulates Magic's extraction of the three, with the core (ptat_core) as its schematic. A Python
model (model/) predicts each output's current from its equations, with parameters fitted per
corner from block runs, and agrees with the transistors within 0.68 %. The datasheet is
doc/datasheet.md, generated from the sign-off runs and the model. Every row of the specification
is met in `signoff run` of the four configurations, each of which ends SIGNOFF PASS; the start-up
also restarts the generator after a supply dropout or dip, within 0.74 % of its settled current
20 us after the supply's return (a row of the project's own, [Results](#results)).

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
| startup | netlist/startup.spice, layout/startup.py | comparator: a degenerated DT replica on NG against a full-scale PMOS copy of a side on PG, powered from a power-on node X; below 0.60 to 0.76 of the core current it pulls PG down and lifts NG, a kick sized for PG's 7 pF; re-armed after a supply dropout that stops the core by a detector powered from a hold node (no static current); ports VDD VSS NG PG; drawn, 33.4 x 44.5 um |
| range_sel | netlist/range_sel.spice, layout/range_sel.py | lvt RANGE inverter; REF-REF9 pass gate (W/L 570 each way) and REF9 pull-down; PGB driver (sources of the nine switched IBIAS units); ports VDD VSS RANGE PGB REF REF9; drawn, 20.0 x 23.1 um |
| mirror_array | netlist/mirror_array.spice, layout/mirror_array.py | reference leg, REF line driver (DT follower, compensated by 1.75 pF in series with a 620 kOhm nulling resistor), replica cascode bias, 4 x 10 output stacks; drawn, 92.7 x 97.0 um |
| biasgen (top) | netlist/biasgen.spice | wires the blocks, with wire loads between blocks and the well junctions that the extractions lack |

How each block works, and each design failure met with its cause and fix: doc/design-notes.md.
Each finding of the design reviews with the run that covers it: doc/design_review.rst.

## Layout

Three blocks are drawn, each by one gdstk script that places its devices from a table
(layout/mirror_array.py, layout/startup.py, layout/range_sel.py) with the drawing primitives that
they share in layout/primitives.py; `make layout` writes build/gds/ (never committed) and `make
layout-png` the pictures. Each has a configuration of its own (kind analog), run whole by CI: DRC
zero in KLayout's deck and in Magic's full rules, LVS matched, C-only extraction, and one row on
the block alone. The core (ptat_core) is not drawn yet: every row simulates it as its schematic,
with estimated wire loads and well junctions, and the other three as Magic's extractions.

![mirror array layout](doc/plots/mirror_array_layout.png)

The mirror array (`signoff run signoff/mirror_array.toml`): one deep n-well under the array with a
VDD n-well ring, four isolated p-well islands (REF, REF9, CB, IREF) divided by n-well strips, each
unit's p-tap tied to its gate line, a VSS p-tap ring outside. The 40 output bottoms sit in common
centroid around the reference leg's live bottom, with the eight replica bottoms in the ring next to
it and a ring of dummies; the cascodes repeat the map; the REF driver's 1.75 pF MIM lies over the REF
array's corner, and its 620 kOhm nulling resistor is a res_high_po serpentine beside the array,
outside the deep n-well. 8994 um2, LVS matched (117 devices, 10 ports), 2664 fF of wiring; its row
array_compliance on the extracted array alone, and the planted layout fault (the REF9 island merged
into REF) caught by LVS.

![start-up layout](doc/plots/startup_layout.png)

The start-up (`signoff run signoff/startup.toml`): the replica's resistor serpentine at the bottom,
the substrate NMOS above it, then one deep n-well with the PMOS row, the NG island (the replica and
the re-arm's copy of the core on NG, 172 um2) and the re-arm's VDD island; the MIMs XCX (X on its top
plate) and XCH (HOLD) over them; NG and PG on the edge that faces the core. 1485 um2 (budget 3,000),
LVS matched (18 devices); its row trip_x, the comparator's DC trip against a forced core current,
inside design review R22's window at every corner. X, W, K, KB, HOLD and LOSS are labelled on metal,
so that the planted injector fault, now drawn in layout/startup.py, is caught by startup_dead with a
figure.

![range selector layout](doc/plots/range_sel_layout.png)

The range selector (`signoff run signoff/range_sel.toml`): two rows as a standard cell, the pass
gate's 200 um devices as 20 fingers each with REF and REF9 on the edge that faces the array. 463 um2
(budget 1,500), LVS matched; its row range_settle, the range change with range_sel extracted, both
edges; its planted layout fault (the pass gate's NMOS strapped to RANGE) caught by LVS.

## Results

From `signoff run` of the four configurations, whole, on the sources of this commit:
signoff/biasgen.toml (six corners: the four locked ones, tt, slow_cold, slow_hot, fast_hot, and the
crossings sf_cold and sf_hot kept as corners; the `at` grids; 40 and 10 fixed-seed mismatch samples
at typical), and the three drawn blocks' own, signoff/mirror_array.toml, signoff/startup.toml and
signoff/range_sel.toml (the four locked corners each). Source: "extracted blocks" is the whole
generator with the start-up, the range selector and the mirror array extracted from their layouts by
Magic and the core as its schematic; "extracted" is a drawn block alone, extracted, loaded by the
other blocks' schematics; "model against extracted blocks" compares the Python model with
whole-generator runs on those netlists. The sign-off's own table says "schematic" for every
whole-generator row, because the core that each bench reaches has no layout; the datasheet labels
each row from the layout keys (design review R20). "Worst" is the worst over all runs of the row;
the margin is against the specification's limit (or the project's own bar).

| row | limit | worst | where | margin | status | source |
|---|---|---|---|---|---|---|
| function_tt: output error from nominal, low, high, low range | <= 35 % | 4.27 % | tt | 30.7 points | met | extracted blocks |
| function_all: the same at every corner | <= 35 % | 24.1 % | fast_hot | 10.9 points | met | extracted blocks |
| iout_lo: 200 nA, across supply, temperature, corner | <= 35 % | 24.1 % | fast_hot, 70 C, 0.9 V | 10.9 points | met | extracted blocks |
| iout_hi: 2 uA, across supply, temperature, corner | <= 35 % | 24.0 % | slow_cold, 0 C, 0.7 V | 11.0 points | met | extracted blocks |
| compliance_lo: I(250 mV) against I(0.5 V) | <= 3 % | 0.45 % | slow_hot | 2.5 points | met | extracted blocks |
| compliance_hi | <= 3 % | 0.44 % | slow_hot | 2.6 points | met | extracted blocks |
| rout_hi at 0.4 V | >= 20 MOhm | 40.6 MOhm | slow_hot | x 2.0 | met | extracted blocks |
| mismatch_lo: output pair sigma, 40 samples | <= 2 % | 1.21 % | tt | 0.79 points | met | extracted blocks |
| line_lo: 0.7 to 0.9 V | <= 5 % | 3.59 % | sf_cold | 1.41 points | met | extracted blocks |
| line_hi | <= 5 % | 3.88 % | slow_cold | 1.12 points | met | extracted blocks |
| startup_settle: 20 us after 10 us and 1 ms ramps | <= 2 % | 0.30 % | slow_cold, high, 10 us | 1.70 points | met | extracted blocks |
| startup_dead: outputs left below 10 % | 0 | 0 | all 24 runs | - | met | extracted blocks |
| stability: REF driver loop phase margin | >= 45 deg | 52.1 deg | slow_cold, low | 7.1 deg | met | extracted blocks |
| iq_lo: quiescent current, low range, typical | <= 1 uA | 0.750 uA | tt | 0.250 uA | met | extracted blocks |
| model_lo: Python model against transistors, low range | <= 3 % | 0.54 % | sf_hot | 2.5 points | met | model against extracted blocks |
| model_hi: the same, high range | <= 3 % | 0.68 % | sf_hot | 2.3 points | met | model against extracted blocks |
| array_compliance: the array alone, both ranges | <= 3 % | 0.68 % | slow_hot | 2.3 points | met | extracted |
| vdd_0v6 (stretch): function at 0.6 V | <= 35 % | 9.76 % | tt, 0.6 V | 25.2 points | met | extracted blocks |
| rout_lo (stretch) at 0.4 V | >= 200 MOhm | 363 MOhm | slow_hot | x 1.8 | met | extracted blocks |
| function_sf (own row): function at sf, 0 and 70 C | <= 35 % | 14.6 % | sf_cold | 20.4 points | met | extracted blocks |
| compliance_lo_mismatch (own row), 10 samples | <= 3 % | 0.38 % | tt | 2.6 points | met | extracted blocks |
| compliance_hi_mismatch (own row), 10 samples | <= 3 % | 0.19 % | tt | 2.8 points | met | extracted blocks |
| rout_hi_mismatch (own row), 10 samples | >= 20 MOhm | 75.6 MOhm | tt | x 3.8 | met | extracted blocks |
| dropout_settle (own row): 20 us after each return of five dropouts and dips, 10 us and 1 ms returns | <= 2 % | 0.74 % | slow_cold, low, 10 us | 1.26 points | met | extracted blocks |
| dropout_dead (own row): outputs below 10 % | 0 | 0 | all 24 runs | - | met | extracted blocks |
| trip_x (own row, the start-up alone): the comparator's DC trip, in the settled core current | 0.6 to 0.85 | 0.604 to 0.706 | fast_hot (0.604) | 0.004 | met | extracted |
| range_settle (own row, range_sel alone): both RANGE edges, outputs within 2 % | <= 20 us | 11.0 us | slow_cold, falling | 9.0 us | met | extracted |

startup_settle per run, 10 us ramp, low / high range (signoff run, extracted blocks): tt 0.13 /
0.11 %, slow_cold 0.23 / 0.30 %, slow_hot 0.18 / 0.15 %, fast_hot 0.04 / 0.04 %, sf_cold 0.14 /
0.14 %, sf_hot 0.08 / 0.08 %; every 1 ms ramp 0.004 % or less; before the start-up closure 0.26 to
3.00 % after a 10 us ramp, before the start-up redesign 4.1 to 20.0 %. Each output's peak after the
ramp's end is 1.01 to 1.50 x its final value, and PG at the kick's release is -1.25 to -0.16 n UT
from its final value (Design notes, Start-up settling, Start-up closure).

Restart after a supply dropout (dropout bench, signoff run, extracted blocks; Design notes, Restart
after a supply dropout): five dropouts and dips in one run (0 V for 5 us after a 1 us fall, for
0.5 us after a 0.1 us fall, for 50 us after a 10 us fall; 0.3 V for 50 us; 0.4 V for 2 us), each
returned in 10 us or 1 ms. Worst output 20 us after a 10 us return: tt 0.11 %, slow_cold 0.74 %,
slow_hot 0.17 %, fast_hot 0.04 %, sf_cold 0.22 %, sf_hot 0.07 % (both ranges alike); after a 1 ms
return 0.003 % or less. Every 10 us return that left the core below a hundredth of its current ran
the kick, with X, the start-up's power-on node, within -1.6 to +1.1 n UT of its cold-start level,
except the 0.3 V dip at slow_cold: -2.97 n UT, where the core left at 0.8 % starts to recover by
itself before the kick (R37's budget is about 2 n UT; Design notes). As built before the re-arm, the
same bench read 4.09 % (slow_cold) and 3.66 % (sf_cold, 0.1 us fall). The re-arm draws no static
current (iq_lo 0.750 uA, as before it).

The start-up's comparator ends the kick at 0.65 (tt), 0.71 (slow_cold), 0.71 (slow_hot), 0.60
(fast_hot), 0.76 (sf_cold) and 0.76 (sf_hot) of the settled core current in DC, crossing once from
0.05 to 5 x (`make detector`, doc/runs/detector.txt, the start-up, range selector and array
extracted), inside design review R22's window of 0.6 to 0.85; the start-up's own row reads the same
at its four corners with the other blocks as schematics. The REF driver's loop, cut where every path
from DREF to REF passes (the follower and the Cc-Rz series together), keeps 52.1 to 61.7 deg of
phase margin at 130 to 231 kHz over the six corners and both ranges, the low range the least (52.1
to 55.0 deg; stability row of the sign-off run, extracted blocks; `make stability-runs` records the
four locked corners in doc/runs/stability.txt).

At typical (function bench, tt, extracted blocks): each output 191.8 nA in the low range and
1914.8 nA in the high range (0.96 x nominal; the corners' worst errors are then -24.0 % at
slow_cold and +24.1 % at fast_hot). Quiescent current 0.750 uA (0.744 uA before the start-up
closure, 0.535 uA before the start-up redesign).

Range change (function bench, every corner of the sign-off, extracted blocks): the outputs settle
within 2 % of their new value 3.5 to 6.8 us after a rising RANGE edge and 7.9 to 10.6 us after a
falling one (slow_cold the slowest), against phases of 70 to 90 us and the architecture's 50 us
budget; range_sel's own row reads 3.1 to 6.6 us and 7.8 to 11.0 us over its four corners.

Crossings (`make crossings`, doc/runs/crossings.txt, the start-up, range selector and array
extracted, the core schematic): function, compliance, stability, startup_settle, startup_dead and
the dropout bench meet their rows at all eleven crossings (ff, ss with low resistors, ff with high
resistors, sf and fs, at 0 and 70 C, 0.7 V, and tt at 70 C): 171 figures of 91 runs, all met.
startup_settle after a 10 us ramp reads 0.04 to 0.58 % over the 22 runs and the dropout bench's 10 us
returns 0.03 to 0.54 % (fs at 0 C the worst of both); the least phase margin is 45.6 deg (ss with low
resistors at 0 C, low range), 0.55 deg above the row's limit, and 50.6 deg at 70 C; a RANGE edge settles in 3.7 to 6.7 us rising and 6.6 to 11.3 us
falling. With one output held at 0 V the others move at most 0.19 %. The first run of this record
found compliance at 100 % at ss with low resistors, 70 C: a bench that solved an operating point at
0 V supply (Design notes, note 52), mended before this record.

Records not made again since the start-up and the range selector were drawn, each labelled by
its run: output current noise at typical (`make noise`, doc/runs/noise.txt; an estimate from ngspice's
`.noise` at the operating point, schematic core, start-up and range selector with the extracted
array), each output: low range 0.65 pA/rtHz at 1 kHz, 1.81 at 10 Hz, 197 pA rms from 1 Hz to
100 kHz; high range 5.9 pA/rtHz at 1 kHz, 29.7 at 10 Hz, 1.67 nA rms over the same band (Design
notes, Output noise). Mismatch, 200 fixed-seed samples at typical (`make mismatch-200`,
doc/runs/mismatch_200.txt, extracted array): sigma 1.08 %, worst pair 2.82 % (sample 10), against
the row's 2 %; the sign-off's 40 samples read 1.21 % with the three blocks extracted, against
1.05 % with the start-up as a schematic and 1.13 % before this change (the cause was not run down: a
fixed-seed draw follows the netlist's devices, which an extraction renames and orders anew).

PG's closed-loop constant, with the start-up, range selector and array extracted (`signoff sim`,
bench core, its probes on the schematic core): 3.35 us at slow_cold, 3.36 us at sf_cold and 3.19 us
at slow_hot, against the 3.5 us budget (3.31 and 3.35 us on the schematics, `make review-core`,
doc/runs/core.txt).

Model (model bench in the sign-off run, each corner, fitted on the extracted blocks; Design notes,
Model): against whole-generator runs at 0.75 V with outputs at 0.3 V at the corner's temperature
and at the far end of 0 to 70 C, and at 35 C with outputs at 0.7 V, the worst error over the four
outputs is 0.15 to 0.54 % (low range) and 0.26 to 0.68 % (high) over the six corners. With the
spread of `make model-spread` (100 samples at tt, both ranges, run before the start-up and range
selector were drawn: sigma of a chip's mean 2.05 % low and 3.07 % high, output to output 0.82 % and
0.72 %), the model's yield against the 35 % window over 0.7 to 0.9 V and 0 to 70 C is 100 % to four
digits at every corner but fast_hot, where it is 99.99 % (low range) and 99.64 % (high range):
there the farthest point, 0.9 V and 70 C with the outputs at 0.9 V, reads +24.5 %, and 36.3 % with
three sigma of the high range's spread; the full grid with 3 sigma and the yield against temperature
are in doc/runs/model_grid.txt (`make model-records`, model figures).

## Commands

Tools the project needs: ngspice 45, Python 3 with numpy, pytest, gdstk and matplotlib, GNU
make, Magic, netgen and KLayout (which `signoff` drives), the SKY130 kit under `$PDK_ROOT`, and
**`signoff`**, the project's sign-off tool. Only the last line `SIGNOFF PASS` of `signoff run`
signs a configuration off; `SIGNOFF OPEN` means that everything that failed is on the open list in
`signoff/pending`.

Set-up is done by the two commands below, each of which builds what it needs first: the Python
packages (requirements.txt) in a venv under build/ (`make venv`; a Debian system Python refuses pip,
PEP 668), and for `make sim-tt` every drawn block's GDS (build/gds/, never committed). make puts the
venv first on its PATH by itself; a shell that runs `signoff` directly activates it first
(`. build/venv/bin/activate`).

The main job, the whole generator at the typical corner (function bench: the four output
currents in the low range, the high range and the low range again, in nA):

    make sim-tt

The project's tests (measurement code, loop-gain arithmetic, the layouts' tables):

    make test

`make` alone builds everything that is built from source (the venv, the gm/ID tables and every
drawn block's GDS).

The sign-off of the whole generator (`signoff/biasgen.toml`, kind models) and of each drawn block
alone (`signoff/mirror_array.toml`, `signoff/startup.toml`, `signoff/range_sel.toml`, kind analog:
DRC, LVS, extraction, the block's row and, for the array and range_sel, a layout fault; the
start-up's fault is the generator's, caught by startup_dead). CI runs all four whole, then the
tests, then prints `signoff/pending` (`.ci/run`):

    make signoff
    signoff run signoff/mirror_array.toml
    signoff run signoff/startup.toml
    signoff run signoff/range_sel.toml

Records that CI does not make, each written to doc/runs/ with its failures:
`make review` (design review R1 to R5, R14, on the schematic netlists), `make crossings` (each
block's shortest bench and the dropout bench at eleven crossings, R10, R12, R15, R32), `make
mismatch-200`, `make well-caps` (R18, R35: the drawn wells' junctions against Magic's extraction),
`make stability-runs` (R17), `make detector` (the start-up comparator's DC transfer
against a forced core current at every corner, R22), `make noise` (output current noise at tt, both ranges, an
estimate from `.noise`), `make startup-curve` (the datasheet's start-up curve: the
whole generator at tt from a 10 us and a 1 ms supply ramp, doc/runs/startup_curve.txt and
doc/plots/startup_tt.png), `make model-spread` (the model's mismatch spread, both ranges,
doc/runs/mismatch_ranges.txt), `make model-records` (the model's accuracy grid with mismatch and
its yield against temperature, doc/runs/model_grid.txt), `make fault-model` (the model figure
that the planted ptat_core fault moves, doc/runs/fault_model.txt); `make layout-png` redraws the
layout pictures.

The datasheet, doc/datasheet.md with its curves, is generated by `make datasheet`
(doc/make_datasheet.py) from the last `signoff run` of the four configurations (build/signoff/), the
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

Wall time of `signoff sim` of one run of each bench at tt (this machine, one thread; the start-up,
range selector and array extracted, which the times include), and the number of runs that one
`signoff run signoff/biasgen.toml` makes of it (design review R11). The configurations of the drawn
blocks add DRC, LVS and extraction and their own rows: the array four runs of its bench and its
layout fault, the start-up four detector runs (3.1 s each), range_sel four range-change runs (6.5 s
each) and its layout fault. Planted faults (tests/faults/): the start-up injector's drain on NG,
drawn in layout/startup.py (caught by startup_dead), ptat_core's IREF unit with its lower device at
the first core's width (caught by iout_lo; it moves the model's fitted n_0 by -20 %,
doc/runs/fault_model.txt), the REF9 island merged into REF in the array's script and the pass gate's
NMOS strapped to RANGE in range_sel's (both caught by LVS).
The whole CI run (`.ci/run` in a fresh clone with an empty HOME: build, the four sign-offs whole,
the tests; run with an otherwise empty environment) took 9 min 38 s on 8 cores; a working-tree
`signoff run signoff/biasgen.toml` alone took 8 min 3 s. The times marked
"before the redesign" were measured before the start-up redesign and not again; the counts are this
configuration's.

| bench | one run (s) | runs in signoff run |
|---|---|---|
| function | 16.2 | 7 |
| accuracy (both ranges) | 7.3 (before the redesign) | 27 |
| compliance (with its post script) | 4.9 (before the redesign) | 16 |
| rout (with its post script) | 7.5 (before the redesign) | 16 |
| mismatch | 6.1 (before the redesign) | 40 |
| line | 15.2 (before the redesign) | 6 |
| startup (1 ms ramp) | 27.2 | 24 |
| dropout (five dropouts; 10 us / 1 ms returns) | 25.0 / 21.7 | 24 |
| stability (transient, op, two .ac, script) | 5.4 (before the redesign) | 12 |
| iq | 5.6 (before the redesign) | 1 |
| model (eight core runs, two knee sweeps, three whole-generator checks, fits) | 100 (before the redesign) | 6 |
| total | | 179, and 24 more for the planted start-up fault and 27 for the planted ptat_core fault |

## Files

```
netlist/   ptat_core, startup, range_sel, mirror_array (the four leaf blocks), biasgen (top),
           wire_loads, well_parasitics, kit_fixes (res_xhigh_po with its TC restored)
layout/    primitives.py (the drawing primitives that the scripts share), mirror_array.py,
           startup.py, range_sel.py (gdstk: each block's GDS from its placement table),
           plot_layout.py (their pictures), well_caps.py (island areas, extracted well capacitance)
model/     the Python model: equations.py, blocks.py (its block runs' decks and readers), fit.py,
           spread.py (mismatch and yield), records.py, noise.py (the .noise estimate), params/
           (each corner's fitted parameters, generated by make model-params)
benches/   one ngspice deck a bench (dropout.sp: the supply dropouts; range_change.sp: range_sel's
           row); stability.py (loop probe); model.py (the model bench); detector.py (the start-up
           comparator's DC transfer, the start-up's row); noise.py (the .noise estimate);
           crossings.toml (the crossings, outside signoff/); summarise_runs.py (records of make
           crossings and mismatch-200); startup_curve.py (record and curve of make startup-curve);
           gmid/ (sweeps, tables, generator)
measure/   raw-file reader, I-V extraction, settled steps, loop gain (product code)
signoff/   biasgen.toml, mirror_array.toml, startup.toml, range_sel.toml (configurations), the
           locked limits' copies (ptat_core's too, for the drawing that follows), pending
doc/       design-notes.md (how the circuit works; failures, causes, fixes), design_review.rst
           (each review finding, its fix and its run), gmid.md, plots/, runs/ (recorded runs),
           datasheet.md (generated by make datasheet), make_datasheet.py (its generator),
           plot_png.py (the curves' size bar)
tests/     pytest tests; blocks.py (what the layout tests share); cases/ (inputs written here);
           faults/ (planted faults)
```

## What is open

`signoff/pending`, which CI prints, holds one row, ptat_core: every row of the specification is met
in the sign-off of the four configurations, but the core is not drawn, so its own configuration
(its locked corners are in signoff/ptat_core.limits.toml) does not exist yet. It is simulated as its
schematic with estimated wire loads and well junctions, and drawing it is the next step (design review R33 to R35: its resistor's restored TC in
the extracted netlist, the model and the core bench finding its devices by their connections, NG's
well). Stage budgets missed where their rows are not, each recorded in the design notes:
V(DREF) - V(REF) at the ramp's end, and REF 8 us after the kick's release at slow_cold and sf_cold in
the low range (Start-up settling, Start-up closure); X's level after the 0.3 V dip at slow_cold,
-2.97 n UT against about 2 (Restart after a supply dropout); the REF loop's phase margin of 55 deg at
every corner and crossing, missed in the low range at every corner (52.1 deg least, slow_cold) and at
nine of the eleven crossings (45.6 deg at ss with low resistors, 0 C, where the row's 45 deg holds by
0.55 deg; Design notes, The REF loop's probe). The start-up's DC trip at fast_hot,
0.604 of the core current, lies 0.004 inside the lower edge of design review R22's window.
