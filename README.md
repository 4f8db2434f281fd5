# bodytied-biasgen

A near-threshold bias-current generator IP for battery-operated chips, in SKY130. It delivers
four matched NMOS sink currents of 200 nA (RANGE = 0) or 2 uA (RANGE = 1) from a 0.7 to 0.9 V
supply, from 0 to 70 C, and keeps them in compliance down to 250 mV at the output pin. It has no
trim. Its mirrors use dynamic-threshold MOS: each gate is tied to its body, and each gate line has
its own isolated p-well in deep n-well. The forward body bias lowers the threshold and the
cascode bias, which leaves headroom for the output stack at 0.7 V.

This is the first cut: the whole generator exists as transistors, every bench of the
specification runs, and the sign-off runs whole. No block is drawn yet, so every figure below is
from the schematic netlists; see [What is open](#what-is-open).

## Block diagram

```
 VDD ──┬───────────────┬────────────────────────────┬───────────────────────────────────────┐
 ┌─────┴─────┐ NG, PG  ┌┴────────────────────┐ IREF  ┌┴──────────────────────────────────────┐│
 │ startup   │◀──────▶│ ptat_core            │──────▶│ mirror_array                           │├─▶ OUT1
 │ PMOS-copy │        │ DT lvt pair 1:8,     │ IBIAS │  reference leg: 1 + 9 stacks (DREF)    │├─▶ OUT2
 │ comparator│        │ R = xhigh_po+high_po │──────▶│  REF follower from DREF, Cc across it  │├─▶ OUT3
 │ + injector│        │ self-cascode PMOS lvt│       │  cascode bias: replica diode on        │└─▶ OUT4
 └───────────┘        └─────────▲────────────┘       │  replica bottoms; 4 x 10 output stacks │
                           PGB  │ (9 IBIAS units'    └───────▲──────────────▲─────────────────┘
 RANGE ─▶ ┌───────────┐─────────┘  sources)             REF9 │          REF │
          │ range_sel │──────────────────────────────────────┴──────────────┘
          └───────────┘  RANGE=0: REF9 joined to REF, PGB at VSS (IBIAS x1)
                         RANGE=1: REF9 at VSS,         PGB at VDD (IBIAS x10)
```

A stack is a DT cascode unit over a DT bottom unit; each output is 10 stacks. IREF is the same in
both ranges, so an output carries IREF x 10/10 (low range) or IREF x 10/1 (high range). Ranges
switch gates, wells and bias sources, never a drain.

| block | file | what it does |
|---|---|---|
| ptat_core | netlist/ptat_core.spice | subthreshold beta multiplier, DT nfet_01v8_lvt pair 1:8 in one p-well, R = res_xhigh_po + res_high_po (1 : 4.6, first-order TC near 0), self-cascode pfet_01v8_lvt mirror; IREF, IBIAS |
| startup | netlist/startup.spice | PMOS copy of the core current against an NMOS on NG; while the core is dead it pulls PG down |
| range_sel | netlist/range_sel.spice | RANGE inverter; REF-REF9 pass gate and REF9 pull-down; PGB driver (sources of the nine switched IBIAS units) |
| mirror_array | netlist/mirror_array.spice | reference leg, REF line driver (DT follower, compensated), replica cascode bias, 4 x 10 output stacks |
| biasgen (top) | netlist/biasgen.spice | wires the blocks, with wire loads and well junctions on the nets between them |

## Results

Every figure below is from the schematic netlists (no block is drawn yet), from the sign-off
run of CI (`signoff run signoff/biasgen.toml`, whole: four corners, the `at` grids, 40 and 10
fixed-seed mismatch samples at typical) on this commit. "Worst" is the worst over all runs of
the row; "margin" is against the specification's limit.

| row | limit | worst (schematic) | where | margin | status |
|---|---|---|---|---|---|
| function_tt: output error from nominal, low, high, low range | <= 35 % | 7.21 % | tt | 27.8 points | met |
| function_all: the same at every corner | <= 35 % | 26.9 % | slow_cold | 8.1 points | met |
| iout_lo: 200 nA, across supply, temperature, corner | <= 35 % | 26.3 % | slow_cold, 0 C, 0.7 V | 8.7 points | met |
| iout_hi: 2 uA, across supply, temperature, corner | <= 35 % | 26.9 % | slow_cold, 0 C, 0.7 V | 8.1 points | met |
| compliance_lo: I(250 mV) against I(0.5 V) | <= 3 % | 0.47 % | slow_hot | 2.5 points | met |
| compliance_hi | <= 3 % | 0.44 % | slow_hot | 2.6 points | met |
| rout_hi at 0.4 V | >= 20 MOhm | 41.0 MOhm | slow_hot | x 2.0 | met |
| mismatch_lo: output pair sigma, 40 samples | <= 2 % | 1.12 % | tt | 0.88 points | met |
| line_lo: 0.7 to 0.9 V | <= 5 % | 3.39 % | slow_cold | 1.6 points | met |
| line_hi | <= 5 % | 4.04 % | slow_cold | 0.96 points | met |
| startup_settle: 20 us after 10 us and 1 ms ramps | <= 2 % | 18.7 % | slow_cold, high, 10 us | -16.7 points | **unmet** (pending) |
| startup_dead: outputs left below 10 % | 0 | 0 | all 16 runs | - | met |
| stability: REF driver loop phase margin | >= 45 deg | 61.4 deg | fast_hot, high | 16.4 deg | met |
| iq_lo: quiescent current, low range, typical | <= 1 uA | 0.534 uA | tt | 0.47 uA | met |
| model_lo, model_hi: model against transistors | <= 3 % | - | - | - | not built (pending) |
| vdd_0v6 (stretch): function at 0.6 V | <= 35 % | 11.8 % | tt, 0.6 V | 23 points | met |
| rout_lo (stretch) at 0.4 V | >= 200 MOhm | 359 MOhm | slow_hot | x 1.8 | met |
| compliance_lo_mismatch (own row), 10 samples | <= 3 % | 0.33 % | tt | 2.7 points | met |
| compliance_hi_mismatch (own row), 10 samples | <= 3 % | 0.19 % | tt | 2.8 points | met |
| rout_hi_mismatch (own row), 10 samples | >= 20 MOhm | 79.2 MOhm | tt | x 4.0 | met |

startup_settle per run (10 us ramp, low / high range): tt 7.9 / 7.9 %, slow_cold 10.2 / 18.7 %,
slow_hot 13.9 / 14.1 %, fast_hot 3.6 / 3.7 %; every 1 ms ramp 0.04 to 0.18 %.

At typical (function bench, tt): each output 186.2 nA in the low range and 1855.8 nA in the high
range (0.93 x nominal, by design, to centre the corners); outputs settle within 12 to 15 us of a
RANGE edge. Quiescent current 0.53 uA. Design-review runs: doc/design_review.rst and doc/runs/.

## Commands

Tools the project needs: ngspice 45, Python 3 with numpy and pytest, GNU make, the SKY130 kit
under `$PDK_ROOT`, and **`signoff`**, the sign-off tool of this workplace. Only the last line
`SIGNOFF PASS` of `signoff run` signs the design off; `SIGNOFF OPEN` means that everything that
failed is on the open list in `signoff/pending`.

The main job, the whole generator at the typical corner (function bench: the four output
currents in the low range, the high range and the low range again, in nA):

    make sim-tt

The project's tests (measurement code and loop-gain arithmetic):

    make test

The sign-off, whole (CI runs it, then the tests, then prints `signoff/pending`):

    make signoff

Design-review runs, each recorded in `doc/runs/` (see `doc/design_review.rst`): `make review`
(`review-core`, `review-lines`, `res-tc`); gm/ID tables: `make gmid` (`doc/gmid.md`).

## Run times

Wall time of one ngspice run of each bench at tt (this machine, one thread a run), and the
number of runs that one `signoff run` makes of it (design review R11). The whole sign-off took
40 s on 8 cores in CI's last run (the whole CI run, tests included: 45 s).

| bench | one run (s) | runs in signoff run |
|---|---|---|
| function | 4.7 | 5 |
| accuracy (both ranges) | 4.1 | 27 |
| compliance (with its post script) | 1.6 | 14 |
| rout (with its post script) | 3.5 | 14 |
| mismatch | 2.3 | 40 |
| line | 6.1 | 4 |
| startup (1 ms ramp) | 7.1 | 16 |
| stability (transient, op, two .ac, script) | 2.2 | 8 |
| iq | 2.5 | 1 |
| total | | 129 |

## Files

```
netlist/   ptat_core, startup, range_sel, mirror_array (the four leaf blocks), biasgen (top),
           wire_loads, well_parasitics, kit_fixes (res_xhigh_po with its TC restored)
benches/   one ngspice deck a bench; stability.py (loop probe); gmid/ (sweeps, tables, generator)
measure/   raw-file reader, I-V extraction, settled steps, loop gain (product code)
signoff/   biasgen.toml (configuration), biasgen.limits.toml (locked copy), pending
doc/      design-notes.md (failures, causes, fixes), review.md (design review, each finding's run),
           gmid.md, runs/ (recorded review runs)
tests/     pytest tests; cases/ (inputs written here)
```

## What is open

Everything not yet met or not yet built stands in `signoff/pending`, which CI prints. Not built
yet: the mirror array's layout (gdstk), its DRC, LVS and extraction and its configuration of kind
analog; the Python model and its agreement rows (model_lo, model_hi); the datasheet; the
crossings run (design review R10, R12); the planted faults. RANGE must be driven to a rail: a
floating or mid-level RANGE is undefined. Tie an unused output to VDD: left open it floats to
0 V and forward-biases its cascodes' drains into the cascode bias line.
