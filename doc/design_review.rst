Design review: each finding, its fix and the run that covers it
================================================================

The findings are those of the design review of the plan (R1 to R14), of its second review (S1 and
S2 below: the second review's cases 1 and 2) and of the review of the first build and of the plan
for the drawn array and the model (R15 to R20), and of the review of the start-up and REF driver
redesign plan (R21 to R24), of the start-up closure (R25 to R31), and of the review of the closure's
landing: the dropout and the drawing plan (R32 to R37), and a finding on the stability bench (R38). Severity: *high*, a row fails or the circuit does
not work; *medium*, a figure could be wrong or unguarded; *low*, a record or a document is missing.

Sources of the figures: "signoff run" is the whole sign-off of CI (``make signoff``), in which every
whole-generator row simulates Magic's extraction of the drawn mirror array with the other blocks as
schematics; ``make review`` (``review-core``, ``review-lines``, ``res-tc``) runs its benches on the
schematic netlists (its device probes need them), recorded in doc/runs/; ``make crossings``,
``make mismatch-200``, ``make well-caps`` and ``make stability-runs`` run with the extracted array,
recorded in doc/runs/. Each result names its run and netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 24 20 23

   * - R
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result
   * - R1
     - pfet_01v8 cannot bias the core at 0.7 V: a 100 nA PMOS diode needs VSG near 0.73 V (tt) and
       0.80 V (ss, 0 C) against 0.56 V of room
     - high
     - every bias PMOS is pfet_01v8_lvt (netlist/ptat_core.spice)
     - benches/core.sp, ``make review-core`` (doc/runs/core.txt)
     - schematic, slow_cold, 0.7 V: K side VDS 139 mV, IREF VSD 205 mV (low) and 143 mV (high),
       against 4 UT = 94 mV: met (since the start-up closure's PMOS units)
   * - R2
     - REF pays the junction current of every bottom on it; an undriven REF would lose 30 to 65 %
       of the high range at ss, 70 C
     - high
     - DT devices are lvt; REF is driven from VDD by a DT follower inside the array, a loop held
       by the row stability (netlist/mirror_array.spice)
     - benches/line_current.sp, ``make review-lines`` (doc/runs/line_current.txt); iout_hi in
       signoff run
     - schematic, slow_hot, high range: REF's junctions 72.0 % of IREF, all fed by the follower;
       iout_hi 24.0 % worst (slow_cold, extracted array), met
   * - R3
     - switched-out reference units with floating drains forward-bias their junctions; a drain
       switch carries 9/10 of IREF
     - high
     - the nine switched bottoms have their own well REF9, joined to REF or held at VSS by
       range_sel; drains hard-wired (netlist/range_sel.spice)
     - benches/line_current.sp; function_all in signoff run
     - schematic, slow_hot: REF9 at 210 mV (= REF) in the low range, 28 uV in the high;
       function_all 24.1 % worst (extracted array), met
   * - R4
     - the cascode bias diodes forward-bias their junctions by all of CB, and one bias size
       cannot hold VDS(bottom) in both ranges
     - high
     - a replica stack: a dense DT diode cascode on eight replica bottoms in triode; IBIAS x10
       with RANGE
     - benches/line_current.sp; benches/compliance.sp (signoff run)
     - schematic: VDS(bottom) 106 to 166 mV over tt, slow_hot, fast_hot and both ranges; CB's
       junctions take 24.1 to 25.0 % of IBIAS at slow_hot (at most 50 %); compliance 0.45 % worst
       (extracted array), met
   * - R5
     - the DT pair is not free of the slope factor in BSIM4, and pays its own junctions
     - medium
     - lvt pair of 8 + 1 units of one bin; the current centred from simulation
     - benches/core.sp (doc/runs/core.txt); line_current (jng_pct)
     - schematic: n_eff 1.07 to 1.13 over the corners (the pair at IREF since the start-up
       redesign); the pair's junctions are 4.4 % of the 1x side's current at slow_hot, over the
       3 % budget: the accuracy rows carry it (iout_lo 24.1 %, met)
   * - R6
     - the start-up budget was computed at nominal current; slow_cold runs at 0.73 x
     - high
     - start-up by a PMOS-copy comparator and a held kick (netlist/startup.spice); REF charged by
       its driver
     - startup_settle and startup_dead at all four corners, both ramps, both ranges (signoff run)
     - extracted array, six corners: startup_dead 0 in all 24 runs, met; startup_settle 0.40 %
       worst after a 10 us ramp and 0.004 % after a 1 ms ramp since the start-up closure, met (every
       10 us ramp missed it, 4.1 to 20.0 %, before the redesign; Design notes, Start-up settling)
   * - R7
     - the accuracy budget hid its binding cell and disagreed with the line budget
     - medium
     - budget per cell of the at grid, supply term equal to the line budget, leakage signed
     - iout_lo and iout_hi over the vdd x temp grid at tt, slow_cold, fast_hot (signoff run)
     - extracted array: iout_lo 24.1 % (fast_hot, 70 C, 0.9 V), iout_hi 24.0 % (slow_cold, 0 C,
       0.7 V), met; the model's grid over every corner (``make model-records``,
       doc/runs/model_grid.txt, model figures) puts the farthest points at fast_hot, 70 C, 0.9 V
       with outputs at 0.9 V, +24.7 % (low) and +24.6 % (high), 33.0 % and 36.4 % with 3 sigma of
       one output's mismatch spread (model yield 99.99 % and 99.63 % there), and at slow_cold,
       0 C, 0.7 V with outputs at 0.25 V, -23.3 % and -23.7 %
   * - R8
     - benches could pass a dead, zero-state or wrong-range circuit
     - high
     - every bench starts from a supply ramp, prints the four currents and fails any output
       outside 0.5 to 1.5 x nominal; unique measure names
     - tests/test_measure_*.py (all-zero, wrong-range, NaN, truncated and missing raw files);
       the planted fault tests/faults/startup_injector_on_ng.patch (signoff run, faults)
     - the tests pass (``make test``); the fault leaves every output dead after a 10 us ramp at
       every corner and is caught by startup_dead
   * - R9
     - rout as a DC slope is below ngspice's default resolution
     - medium
     - rout from settled +-50 mV steps with reltol 1e-6, abstol 1e-15 and gear (measure/iv.py,
       measure/rout.py)
     - tests/test_measure_iv.py (known slope; 1e-3 noise refused); the rout bench prints +-50 and
       +-25 mV
     - the two step sizes agree within 1 % at every corner; rout_hi 40.6 MOhm worst (slow_hot,
       extracted array), met
   * - R10
     - no crossings were planned: ss, 70 C was no corner for several rows, ff at 0 C and 0.7 V
       has the least injector margin
     - high
     - slow_hot in the locked limits; a crossings target (benches/crossings.toml)
     - ``make crossings`` (doc/runs/crossings.txt): function, startup (10 us), compliance and
       stability at ff, ss with res low, ff with res high, sf and fs, cold and hot, at 0.7 V
     - extracted array: every function, compliance, stability, startup_settle and startup_dead
       figure met at every crossing since the start-up closure (startup_settle 0.63 % worst; three
       of the 22 runs missed it before the closure); the runs found
       R15's case at sf, 0 C and a start-up released early at sf, 70 C (Design notes 24), both
       mended and kept as the corners sf_cold and sf_hot with the own row function_sf
   * - R11
     - no CI-time budget for about 115 whole-generator runs
     - low
     - short decks, one accuracy run for both ranges, faults aimed at short benches, the model's
       block runs once a corner in one command bench
     - run-time table in the README; the CI run's time
     - see the README, Run times
   * - R12
     - an unused output left open floats to 0 V and forward-biases its cascodes' drains into CB
     - medium
     - the README and the datasheet's usage rules say to tie unused outputs to VDD
     - benches/open_output.sp in ``make crossings`` at slow_hot, fast_hot and tt at 70 C
     - extracted array: with OUT4 at 0 V the other outputs move at most 0.19 % (slow_hot, low
       range), held to the compliance rows' 3 %
   * - R13
     - the vertical NPN under each DT source (n+ / p-well / deep n-well) draws current from VDD
     - low
     - the K side's NPN is in ptat_core's netlist; the array's were estimated from the drawn
       source areas and left out, below 1 % of any budget
     - kit npn_05v5 (W1L1, 70 C) per um2 of emitter at the VBE of a schematic slow_hot run
       (Design notes, note 23)
     - core: 0.07 nA, under 0.1 % of the core current; array: a cascode's NPN 4 pA (low range)
       and 58 pA (high) against a unit's 17.5 nA and 172 nA, under 0.04 %
   * - R14
     - res_xhigh_po drops its TC in ngspice
     - high
     - netlist/kit_fixes.spice (res_xhigh_po_tc), part of ptat_core's schematic
     - benches/res_tc.sp, ``make res-tc`` (doc/runs/res_tc.txt)
     - R(T)/R(27 C) within 0.0008 % of the card's formula at 0 and 70 C at every corner; thermal
       noise within 0.0006 % of 4kT/R, met
   * - S1
     - the cascode-bias replica balances IBIAS against IREF, so REF or CB runs to a rail when the
       two currents differ (second review of the plan, case 1)
     - high
     - the replica's eight bottoms sit in triode by design, and the diode cascode runs some 50
       times denser than an output cascode, so VDS(bottom) is set by the density ratio
     - the project's own rows compliance_lo_mismatch, compliance_hi_mismatch, rout_hi_mismatch
       (10 fixed-seed samples, every device mismatched; signoff run)
     - extracted array: 0.30 %, 0.18 %, 81.2 MOhm worst, met
   * - S2
     - the K side's vertical NPN cannot be modelled on port nets (second review of the plan,
       case 2)
     - medium
     - the NPN sits inside ptat_core's simulation netlist (collector VDD, base NG, emitter RK)
     - every signoff run simulates it
     - 0.07 nA at slow_hot (VBE 0.18 V), under 0.1 % of the core current: R lifts the source
   * - R15
     - a RANGE edge at cold: standard-Vt devices in range_sel at 0.7 V
     - medium
     - the inverter and PGB's pull-down are lvt (Design notes, note 19)
     - the function bench's range_up_settle_us and range_dn_settle_us at every corner (signoff
       run) and crossing (``make crossings``)
     - before: 38.8 us at slow_cold and 81.8 us at sf, 0 C (a phase unsettled); since the
       start-up closure's wider pass gate at most 10.5 us at the corners (signoff run) and 11.3 us
       at the crossings (``make crossings``), extracted array (16.4 and 15.9 us before it); the
       case is kept as the corner sf_cold with the own row function_sf (14.6 %, met)
   * - R16
     - a planted fault in a drawn block's schematic changes nothing simulated
     - medium
     - a fault lives in the form that is simulated: the start-up faults in netlist/startup.spice
       and the core's in netlist/ptat_core.spice (schematics), the layout fault in
       layout/mirror_array.py with ``build = "make layout"``
     - faults check of both configurations (signoff run)
     - startup_injector_on_ng caught by startup_dead; ref9_island_merged caught by LVS (REF and
       REF9 shorted); ptat_iref_unit_narrow (the IREF unit's lower device at W = 50, the first
       core's width, in ptat_core's netlist) caught by iout_lo at slow_cold, and it moves the
       model's fitted n_0 (``make fault-model``, doc/runs/fault_model.txt). The REF clamp's fault
       (startup_ref_clamp_on_kb) went with the clamp in the start-up closure
   * - R17
     - start-up settling is a budget for the chain (PG and the REF loop), not for each node
     - high
     - the start-up redesign budgets the chain (Design notes, Start-up settling): the core at IREF
       for PG's constant, a thresholded kick; the closure took PG's load off it (three identical
       PMOS units) and made the REF loop two to four times faster (R25 to R29)
     - ``make stability-runs`` (doc/runs/stability.txt): the REF loop's UGF and phase margin on
       the extracted array; startup_settle (signoff run)
     - extracted array, signoff run: UGF 130 to 231 kHz, phase margin 52.1 to 61.7 degrees, the
       whole loop cut (R38; UGF 23.7 to 45.8 kHz before the closure); startup_settle 0.40 % worst
       (slow_cold, high range, 10 us ramp; 3.00 % before the closure, 20.0 % before the
       redesign), met
   * - R18
     - well capacitance counted twice once the array is extracted
     - medium
     - the top keeps only what the extraction lacks: Magic extracts the p-well to deep n-well at a
       fixed 120 aF/um2, a third of the kit's junction model, so CDREF and CDR9 hold the
       remainder and CDNW only the core's part (Design notes, note 21)
     - ``make well-caps`` (doc/runs/well_caps.txt), which fails if the netlist's remainder is off
       by over 5 %
     - REF: kit 1436 fF, extracted REF-VDD 545 fF, remainder 891 fF against CDREF 890 fF; REF9:
       281, 96 and 185 against 180 fF; every extracted capacitor on REF 754 fF since the closure's
       redraw took the MIM's plate off REF (1202 fF before), against 1430 fF of explicit
       capacitance on REF in the schematic before the array was drawn
   * - R19
     - the array's locked row has no configuration until the array is drawn
     - low
     - signoff/mirror_array.limits.toml copied and signoff/mirror_array.toml added in one change,
       its items pending until the array was drawn
     - the lock check and the pending list in CI
     - lock passes in both configurations; array_compliance on the extracted array alone 0.68 %
       worst (slow_hot, high range), met, after the closure's redraw too
   * - R20
     - values.csv cannot name a figure's source
     - medium
     - doc/make_datasheet.py (``make datasheet``) labels each figure from the layout keys:
       schematic, schematic with the extracted array, extracted, model against the transistors;
       the start-up curve comes from a named, recorded run (``make startup-curve``,
       doc/runs/startup_curve.txt)
     - tests/test_datasheet.py: each label (no block drawn, some, all, command bench, model
       rows) and the project's own configurations' labels; the datasheet's source column
     - the tests pass; doc/datasheet.md, generated from the signoff run of both configurations
       and the model's parameters of that run, labels every whole-generator row "schematic with
       the extracted array", array_compliance "extracted", model_lo and model_hi "model against
       schematic with the extracted array", and the model's curves and yield "model"
   * - R21
     - the REF loop is limited by the charge on Cc, not by its UGF: the follower is off until Cc
       holds its VGS, and only the sinks' share of IREF charges it
     - high
     - the redesign held REF at VSS (XRC) and fed DREF (XPCa, XPCb) while the kick ran; the
       closure replaced that with a Cc of 1.75 pF behind a nulling resistor (R28), which IREF
       charges within some 2 to 3 us of the release, and no clamp (R26)
     - the start-up bench's vcc_end_mv, vcc_5us_mv, vcc_final_mv and vcc_end_nut, V(DREF) - V(REF)
       at the ramp's end, 5 us later and settled, every corner, both ranges (signoff run)
     - extracted array, 10 us ramp: at the ramp's end within 1.5 n UT of settled only at
       fast_hot's and tt's high range (-8.0 to -0.2 n UT elsewhere: at the slow corners the kick
       still runs then); 5 us later within 3 n UT (81 mV at 0 C) in 10 of the 12 runs, not at
       slow_cold and sf_cold in the low range (91 against 233 mV, 71 against 193 mV). Budget
       missed; the chain it served is met (startup_settle 0.40 % worst, R29)
   * - R22
     - the start-up detector had no threshold: its release was X's discharge, a timer
     - high
     - a comparator of a degenerated DT replica on NG (W/L 27 at L = 2 since the closure, 33
       before; R' = R in high_po) against a full-scale PMOS copy of a core side on PG, powered
       from X (netlist/startup.spice)
     - bench detector (``make detector``, doc/runs/detector.txt): the kick's gate K against a
       forced core current, 0.05 to 5 x, every corner of the sign-off
     - one crossing at every corner, at 0.65 (tt), 0.66 (slow_cold), 0.70 (slow_hot), 0.60
       (fast_hot), 0.71 (sf_cold) and 0.71 (sf_hot) of the settled core current: inside 0.6 to
       0.85, met (0.66 to 0.82 with W/L 33; a replica of W/L 8 crossed at 0.06 to 0.11 and was
       rejected, Design notes, note 37)
   * - R23
     - a smaller PG multiplies the kick's overshoot; the injector's drive spans two decades
     - high
     - the kick ends at the comparator's threshold; NG is lifted with PG so that the core does not
       fall back at the release; since the closure the kick is sized for the smaller PG (R30)
     - the start-up bench's i1_peak_over_final (each output's peak after the ramp's end over its
       final value), every corner and crossing (signoff run; ``make crossings``)
     - extracted array, 10 us ramp, since the closure: 1.00 to 1.03 x at the slow corners and
       sf_cold, 1.01 to 1.10 at sf_hot, 1.19 to 1.22 at tt, 1.47 to 1.50 at fast_hot; every 1 ms
       ramp 1.005 to 1.011; at the crossings 1.00 to 1.77 x (ff_rhigh_70c, low range). Within the
       closure's 2 x (R29); the redesign's 1.3 x is exceeded at fast_hot and at three crossings
       runs (1.2 to 20.9 x before the closure)
   * - R24
     - the plan's 2.5 us for PG had no lever within its allowances
     - high
     - the core at IREF with a one-to-one copy (R halved), core units W 60 and IREF units at
       L = 12 + 2 for line; PG's budget 4 us, iq_lo's allowance 0.75 uA, line_hi's margin at
       least 0.7 points
     - the line bench at slow_cold and sf_cold for each PMOS resize (Design notes, Start-up
       settling); iq and line rows (signoff run)
     - line_hi 4.15 % worst (sf_cold, margin 0.85 points; 4.27 % before), 3.87 % at slow_cold;
       line_lo 4.01 %; iq_lo 0.744 uA (0.535 before, allowance 0.75); PG's constant about 5.5 us at slow_cold from the
       core's relaxation, against the budget's 4 us: the 4 us resizes cost line_hi 0.4 to 1.1
       points more than the margin allows. Superseded by R25: PG 3.37 us, line_hi 3.88 %
   * - R25
     - the core's tail is set by a load that the core does not need: the IREF leg is half of PG's
       4752 um2
     - high
     - the core's PMOS as three identical self-cascode units, one a side and one IREF (63/5 under
       252/1): PG 1701 um2, 7.0 pF as the loop sees it; the IREF leg alone could not reach 3.5 us
       (3.87 us with its gates on an ideal copy of PG: Design notes, note 36)
     - the core bench's pg_tau_us, pg_g_us and pg_c_pf (a 1.5 nA step out of PG; ``make
       review-core``, doc/runs/core.txt, which now includes sf_cold); the start-up
       bench at the six corners (signoff run) and the crossings (``make crossings``); the line rows
     - PG's constant 3.31 us at slow_cold, 3.35 us at sf_cold, 2.24 to 3.20 us at the other corners
       (schematic, doc/runs/core.txt); 3.37 and 3.40 us on the extracted array (5.97 us before),
       within 3.5 us; line_hi 3.88 %, line_lo 3.59 % (sign-off run, allowance 4.7 %);
       startup_settle 0.40 % worst at the corners, 0.63 % at the crossings; met
   * - R26
     - REF starts from zero after the clamp
     - high
     - no clamp: REF follows the core through the faster REF loop (R28), and Cc charges from IREF;
       a resistor pre-charge without the clamp over-drove the low range and was dropped (Design
       notes, note 39)
     - the start-up bench's ref_8us_nut, REF 8 us after the kick's release against its settled
       value, every corner and crossing
     - extracted array: within 0.07 n UT in 10 of the 12 10 us runs of the sign-off; -0.52 n UT at
       slow_cold and -0.44 n UT at sf_cold, low range (REF starts low while Cc is uncharged);
       -0.44 to +0.05 at the crossings. The 0.1 n UT budget is missed in those runs; the chain is
       met (R29)
   * - R27
     - a true cascode on the IREF leg does not fit under DREF
     - medium
     - no cascode: the IREF unit is a self-cascode whose upper device b, twenty times its lower
       device a, holds a near VDD; area and b's strength were traded against line
     - the core bench's iref_vsd_hi_mv, iref_a_vsd_hi_mv and iref_b_vsd_hi_mv in the high range at
       slow_cold, sf_cold and slow_hot (``make review-core``, doc/runs/core.txt)
     - VSD of the IREF unit in the high range (schematic): 143 mV at slow_cold (a 100, b 43 mV),
       214 mV at sf_cold (a 108, b 106), 226 mV at slow_hot (a 120, b 107); on the extracted array
       134, 209 and 220 mV (136, 211 and 222 before the closure); the follower's current unchanged;
       met, with no gate window to show
   * - R28
     - the REF loop's margin is limited by a pole outside its two-node equation
     - high
     - found by loading the candidates one at a time: the right-half-plane zero of Cc at
       gm(leg) / Cc with REF's own pole (REF carries 10 to 12 pF); REF9 behind the pass gate a
       secondary pole. Cc 1.75 pF with a 620 kOhm nulling resistor in series (high_po, drawn in
       the array), the pass gate ten times wider (Design notes, note 35)
     - the stability bench at slow_cold and ss_rlow_0c, low range, for each candidate and attempt
       (Design notes, Start-up closure); the stability row (signoff run), ``make stability-runs``,
       ``make crossings``
     - extracted array, the whole loop cut (R38): 52.1 to 61.7 deg at 130 to 231 kHz at the six
       corners, 45.6 deg least at the crossings (ss_rlow_0c, low range), against 55 deg: missed in
       the low range (the row's 45 deg met)
   * - R29
     - the stage budgets, each met at its limit, missed the row
     - high
     - every stage derived back from the 1 % aim, and each printed beside settle_pct
     - the start-up bench's release_after_ramp_us, pg_release_nut, vcc_end_nut, ref_8us_nut and
       i<k>_peak_over_final, every corner and crossing
     - the chain: 0.40 % worst at the corners, 0.63 % at the crossings, against the 1 % aim: met.
       Stages: PG's constant and the outputs' peak within budget everywhere; PG at the release
       within n UT ln 2 except tt (-1.21 n UT); REF 8 us after the release and Cc at the ramp's end
       missed in some runs (R26, R21)
   * - R30
     - the fast-NMOS cold crossings were not aimed at, and a smaller PG worsens them
     - high
     - the kick sized for PG's 7 pF before the area came off: XI at L = 4 (some 0.1 V/us), the
       replica at W/L 27, XIN at L = 16 so that NG does not lead at hot; no pre-charge to
       over-charge Cc
     - the start-up bench's peak and V(DREF) - V(REF) at ff_rhigh_0c, fs_0c and ss_rlow_0c for
       each attempt, and ``make crossings``
     - ff_rhigh_0c 0.49 % (peak 1.07 x), fs_0c 0.63 % (peak 1.12 x) after 2.30 and 2.36 %
       (14.6 and 14.3 x) before; V(DREF) - V(REF) no longer above its settled value at the ramp's
       end (it is below: R21); met
   * - R31
     - the levers cost more quiescent current than their allowance
     - medium
     - the ledger of every attempt in the design notes (Start-up closure, What was spent); no
       sink units added, no bias branch
     - the iq row at each attempt; the signoff run
     - iq_lo 0.750 uA (0.744 before), against the 0.90 uA allowance and the 1 uA limit; met
   * - R32
     - a short supply dropout is not restarted within the row: slow_cold, low range, 1 us fall, 5 us
       at 0 V, 10 us return: X coupled below VSS returns to 0.40 V (0.66 V from a cold start), K
       stays low, the core starts by itself: 4.09 % 20 us after the return (3.66 % at sf_cold after a
       0.1 us fall)
     - high
     - the start-up's power-on node re-armed by any dropout that stops the core, at no static
       current: HOLD keeps the supply's last level and powers a detector (XLP from HOLD, XLN a DT
       copy of the core's 1x side on NG) that ties X to VDD through XRA once the supply has fallen
       and the core has stopped; X on XCX's top plate (netlist/startup.spice; Design notes, note 42)
     - the dropout bench (benches/dropout.sp), rows dropout_settle and dropout_dead of the project
       (signoff/biasgen.toml): five dropouts and dips, 10 us and 1 ms returns, both ranges, every
       corner
     - 0.74 % worst (slow_cold, low range, 10 us; signoff run, the start-up, range selector and
       array extracted) against 2 % and the 1 % aim; 1 ms returns 0.003 % worst; no dead output;
       4.09 % before the fix; met
   * - R33
     - the restored resistor TC disappears once the core is drawn (Magic names XRX the kit's
       res_xhigh_po, simulated with no TC and no noise)
     - high
     - with the core, next: the sign-off's ``extracted = "path"`` with a make step that renames XRX's
       device to the wrapper
     - with the core, next (res_xhigh_po's R(T) in the simulated netlist within 0.5 % at 0 and 70 C)
     - open: the core is a schematic, and res_tc holds the wrapper to the card (doc/runs/res_tc.txt)
   * - R34
     - benches and the model find the core's devices by schematic names
     - high
     - the start-up's comparator bench finds the core's devices by their connections
       (benches/detector.py: the PMOS diode units on PG, the DT diode on NG, shorted dummies
       skipped); the model bench and core.sp: with the core, next
     - tests/test_detector.py (a renamed, renumbered netlist with a shorted dummy on NG); the
       detector bench on the drawn start-up (signoff/startup.toml)
     - detector: met; model and core bench: with the core, next
   * - R35
     - a dummy ring and XDR's own island enlarge NG's well
     - medium
     - the start-up's NG island drawn as small as the rules allow and counted in NG's well budget;
       the core's pair with the core, next
     - ``make well-caps`` (doc/runs/well_caps.txt)
     - the start-up's NG island 172 um2 (XDR and XLN): kit junction 71.7 fF, 23.8 fF of it in
       Magic's extraction, 48 fF (CDNGS) in the top; the core's estimate 2176 um2 (790 fF, CDNG),
       the 24 um2 that it held for the replica taken out; the four agree within 5 %. PG's constant
       and the start-up at sf_hot on the drawn core: with the core, next
   * - R36
     - a fault moved into a layout is caught only by a crash: an unlabelled K has no name to probe
     - high
     - every inner net that a bench reads labelled on metal in the start-up's top cell (K, X, W, KB,
       HOLD, LOSS) and in range_sel's (RB); startup_injector_on_ng a patch of layout/startup.py
     - the faults check of signoff run signoff/biasgen.toml
     - the injector's drain drawn on NG (tests/faults/startup_injector_on_ng.patch, a patch of
       layout/startup.py): caught by startup_dead with 4 dead outputs, after the start-up bench
       stopped reading a release that never came (Design notes, note 51); range_sel's own fault
       caught by LVS; the core's RK and IREF midpoint labels: with the core, next
   * - R37
     - R32's first budget allowed the failure it was written for (X at 0.6 VDD is 0.42 V at
       slow_cold; the failure had X at 0.40 V with K low)
     - high
     - the budget as function: K rises and the kick runs after every dropout and dip that stops the
       core, X within about 2 n UT of the cold start's level; X on XCX's top plate; the fix's
       off-state leakage on X at ff, 70 C below XSP's hold
     - the dropout bench's d<k>_kick, d<k>_x_nut, x_worst_nut and no_kick_cases (10 us returns, every
       corner, both ranges); a DC operating point of the devices on X at ff, 70 C
     - the kick runs in every 10 us return that leaves the core under a hundredth of its current;
       X within -1.6 to +1.1 n UT of its cold-start level, except the 0.3 V dip at slow_cold,
       -2.97 n UT (the core, left at 0.8 %, recovers by itself first; its outputs 0.36 % at 20 us):
       about 2 n UT missed there by 1; XRA draws 0.4 to 0.8 pA from X against XSP's 85 pA least
       hold (signoff run, extracted start-up; Design notes, Restart after a supply dropout)
   * - R38
     - the stability probe left Cc-Rz closed: margins read 13 to 17 deg high
     - medium
     - every branch from DREF to REF cut
     - tests/test_stability_probe.py; stability row; ``make crossings``
     - 52.1 deg least (corners), 45.6 (crossings); met
