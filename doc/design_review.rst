# Design review: each finding, the file and run that cover it, and the result

The findings are those of the design review of the plan (R1 to R14) and of its second review
(cases 1 and 2 below). Each row names the file that implements the fix, the run that shows it,
and what that run printed. All figures are from the schematic netlists (nothing is drawn yet).
"signoff run" is the whole sign-off run of CI (`make signoff`); `make review` makes the
recorded runs in doc/runs/.

| R | finding (short) | fix, in | covered by | result |
|---|---|---|---|---|
| R1 | pfet_01v8 cannot bias the core at 0.7 V | every bias PMOS pfet_01v8_lvt (netlist/ptat_core.spice) | benches/core.sp, `make review-core` (doc/runs/core.txt) | slow_cold, 0.7 V: K side VDS 166 mV, IREF VSD 208 mV (low) and 145 mV (high), against 4 UT = 94 mV: met |
| R2 | REF pays the junction current of ~56 units | DT devices lvt; REF driven from VDD by a DT follower (netlist/mirror_array.spice) | benches/line_current.sp, `make review-lines` (doc/runs/line_current.txt); iout_hi in signoff run | REF well junctions 125 nA = 73 % of IREF at slow_hot, high range, all fed by the follower (206 nA); 29 % at fast_hot; the outputs keep 10 x IREF (see iout_hi) |
| R3 | floating idle drains; drain switch | REF9 well for the nine switched bottoms, joined to REF or held at VSS (netlist/range_sel.spice) | benches/line_current.sp; function_all in signoff run | REF9 at 210 mV (= REF) in the low range and 4 uV in the high range at slow_hot; drains are hard-wired |
| R4 | cascode bias cannot hold VDS(bottom) in both ranges | replica diode at about 50 x the cascodes' density on eight replica bottoms in triode; IBIAS x10 with RANGE | benches/line_current.sp; benches/compliance.sp (signoff run) | VDS(bottom) 104 to 158 mV over tt, slow_hot, fast_hot, both ranges; CB junctions take 25 to 26 % of IBIAS at slow_hot (at most 50 %) |
| R5 | DT pair not free of the slope factor; pays its junctions | lvt pair of 8 + 1 units of one bin; current centred from simulation | benches/core.sp (doc/runs/core.txt); line_current (jng_pct) | VR / (UT ln 8) = n_eff 1.04 to 1.10 over the corners; the pair's junctions are 4.9 % of the 1x side's current at slow_hot, above the 3 % budget; the accuracy rows carry it |
| R6 | start-up budget at nominal current | start-up by PMOS-copy comparator and a held kick (netlist/startup.spice) | startup_settle, startup_dead at all four corners, both ramps, both ranges (signoff run) | see README, Results; the crossings (ff at 0 C, 0.7 V) are closed by a later issue |
| R7 | accuracy budget hid its binding cell | budget per cell; supply term equal to the line budget | iout_lo, iout_hi over the vdd x temp grid at tt, slow_cold, fast_hot (signoff run) | see README, Results; the signed budget table is revisited with the model (later issue) |
| R8 | benches could pass a dead circuit | every bench starts from a supply ramp, prints the four currents and fails any output outside 0.5 to 1.5 x nominal | tests/test_measure_*.py (all-zero, wrong-range, NaN, truncated raw file, missing file); each bench's guard | the tests pass (make test); a planted circuit fault that disables the start-up comes with the fault work (later issue, pending) |
| R9 | rout below the solver's resolution | rout from settled +-50 mV steps with reltol 1e-6, abstol 1e-15, gear; measure/iv.py | tests/test_measure_iv.py (known slope; 1e-3 noise refused); rout bench prints +-50 and +-25 mV | the two step sizes agree within 1 % at every corner (691 / 694 MOhm low, 86.6 / 87.8 high at tt) |
| R10 | no crossings planned | slow_hot corner in the locked limits | crossings make target | not built: a later issue closes it (pending) |
| R11 | no CI-time budget | short decks, one accuracy run for both ranges | run-time table in the README; CI time | see README, Run times |
| R12 | an open output forward-biases its cascode drains | the README and datasheet say to tie unused outputs to VDD | crossings run (one output at 0 V, 70 C) | the note is in the README; the run comes with the crossings (later issue) |
| R13 | vertical NPN under each DT source | K side's NPN in ptat_core's netlist (kit npn_05v5, m = 56 um2 of emitter) | direct ngspice estimate at slow_hot; signoff run with the device in place | 0.07 nA at VBE = 0.18 V, under 0.1 % of the core current; bottoms' and cascodes' NPNs (collector at VDD) estimated at 1 nA and under 0.3 % of a unit: below 1 % of any budget, not added; a later issue rechecks it with the layout's areas |
| R14 | res_xhigh_po drops its TC in ngspice | netlist/kit_fixes.spice (res_xhigh_po_tc), part of ptat_core's schematic | benches/res_tc.sp, `make res-tc` (doc/runs/res_tc.txt) | R(T)/R(27 C) within 0.0008 % of the card's formula at 0 and 70 C at every corner (worst_dev_pct); thermal noise within 0.0006 % of 4kT/R (noise_dev_pct; the kit's own device: 0.002 of it) |

## Second review of the plan

Two cases found by reading the plan (nothing simulated). Each was run on the first-cut netlists.

1. **The cascode bias replica sets IBIAS against IREF, so REF or CB runs to a rail.** Held for
   the plan: with saturated devices the replica and the reference leg share REF and CB, and the
   two currents agree only by chance. Fixed: the replica's bottoms sit in triode by design.
   The first cut had five replica bottoms, which IBIAS (3.2 to 4.1 units' current over the
   corners, as built) filled to 65 to 82 %; there are now eight, about twice what IBIAS fills, so
   they sit near UT ln 2 (9 to 16 mV), and the diode cascode runs at some 50 times the output
   cascodes' current density, so the output bottoms' VDS is about 4.5 UT more, whatever the two
   currents do (VDS(bottom) 104 to 158 mV over corners and ranges, doc/runs/line_current.txt). The case stays as three rows of the
   project's own configuration: compliance_lo_mismatch, compliance_hi_mismatch and
   rout_hi_mismatch hold compliance and rout in each of 10 fixed-seed mismatch samples (every
   device mismatched, the PMOS mirror and the IBIAS units included) at typical.
2. **The K side's vertical NPN cannot be modelled on port nets.** Held for the plan: the NPN's
   emitter is the K side's source, on top of R, which is not a port. Fixed: the NPN is inside
   ptat_core's simulation netlist (XQK: collector VDD, base NG, emitter RK; the kit's npn_05v5
   W1L1 times 56, the K side's source area). Its current is 0.07 nA at slow_hot (VBE = 0.18 V),
   under 0.1 % of the core current, not the 30 % the case feared for a gain of 25: the pair's
   source junction sits at 0.18 V, not at a unit's full VGS, since R lifts the source.
