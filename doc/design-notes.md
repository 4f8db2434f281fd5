# Design notes: failures met, their causes and fixes

Each entry is a design failure seen in a simulation run, with what caused it and what changed.
Figures are from the schematic netlists (no layout exists yet), at the corner named.
The direct ngspice runs named here used the kit sections that `signoff sim` loads for the same
corner; later figures come from `signoff sim` itself.

## Simulator and kit

1. **The kit's well diodes stall the power-up transient.** With `diode_pw2dn` on the NG well the
   run stopped at 28 ns ("timestep too small", node vsup#branch); on the REF well, with the wire
   loads present, a 30 us run did not end in 5 minutes. The operating point at VDD = 0 with that
   diode also converged to NG = 0.44 V, which no passive circuit can do. The cause is the
   diode's series resistance (about 0.2 Ohm at 4200 um2), a stiff internal node: one such
   diode alone needed 15,612 time points (4,054 rejected), against 2,015 with it at zero. Fix:
   `netlist/well_parasitics.spice` carries each well junction as its capacitance at its operating
   reverse bias, taken from the same kit diode in an `.ac` run; the leakage it drops is below
   10 pA at 70 C. Every bench starts with all nodes at 0 (`uic`), as a real power-up does.
2. **res_xhigh_po loses its TC in ngspice** (design review R14): its body is a behavioural
   resistor. A corrected copy under the kit's own name, given in `[spice] include`, is ignored
   ("redefinition of .subckt"), after which numparam corrupts the kit's parameters and every run
   dies ("Formula() error"); a copy nested inside a listed cell's file is stripped by the
   sign-off tool, and the TC is then lost with no error. Fix: `netlist/kit_fixes.spice` defines
   `res_xhigh_po_tc` (the kit's subckt, body times 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 from the
   corner's sheet parameter, and the body's 4kT/R noise, which the behavioural body lacks) and is
   listed as part of ptat_core's schematic. The res_tc bench holds it to the card's formula
   within 0.0008 % at 0 and 70 C (make res-tc, doc/runs/res_tc.txt).
3. **Trapezoidal ringing.** The IREF branch current read 140 nA and 219 nA on alternate time
   points of a settled high-range run (typical, 0.9 V) while every node voltage stood still to
   four digits; the pin currents of the compliance and rout benches alternated by 2e-11 A. Fix:
   `method=gear` in the sign-off configuration's `[spice] options`.
4. **A BSIM4 bin that fails its own check.** pfet_01v8 at W/L 0.42/20 stops the ss runs with
   "Pclm = -0.001 is not positive". Fix: L = 10 for the start-up's weak device of that size.
5. **A loop probe at a port broke no loop.** The REF driver's loop (leg, DREF, follower, REF)
   lies inside mirror_array, so a probe between ptat_core's IREF and mirror_array's IREF measures
   only the core's output impedance. Fix: the stability bench is a script that moves the
   follower's source onto a new net in the netlist that it is given and puts the probe there
   (benches/stability.py); it also works on an extracted netlist.

## PTAT core and start-up

6. **Start-up detector on NG alone.** It shut the injector off when NG passed about 0.2 V; at
   typical a half-started core sits there for 30 us (it creeps up at a rate of I/C with nA and
   pF), and at ff, 70 C the running core's NG is 0.20 V itself, so no threshold serves both.
7. **Injector pushing NG latched on.** Pushing NG from VDD also raised the detector's pull-down,
   which held X low and the injector on: 2.5 times the nominal current at tt, sh and fh.
8. **PMOS pull-down of PG could not start the core at ss, 0 C, 0.7 V**: it stops at |VTP| above
   VSS, where the core's PMOS still conduct nanoamps; the low range stayed dead 95 us.
9. **Standard-Vt injector could not start the core at ss, 0 C**: X at 0.41 V against a 0.55 V
   threshold. Fix for 6 to 9: `netlist/startup.spice` compares a PMOS copy of the core current
   with a plain NMOS on NG (both grow with the core current, the NMOS slower), holds X at VDD by
   a MIM capacitor through any ramp, and pulls PG down with an lvt NMOS.
10. **Kick too short for a large PG.** With the mirror's units at L = 8 (3200 um2 of gate on PG)
    a 50 fF hold capacitor and a W/L 2 injector ran out before the core started; the run sat at
    3 nA. Fix: 200 fF and W/L 8.
11. **Switched IBIAS units leaked at ff, 70 C.** The lvt mirror there runs at VSG = 74 mV, so a
    unit with its gate pulled to VDD still carried a third of its on current: IBIAS was 2.6 times
    its low-range value, the replica bottoms saturated, CB rose to 0.66 V and the bottoms' VDS to
    0.43 V. Fix: the nine units are switched at their sources (PGB driven to VDD or VSS by
    range_sel), which turns them off by 0.4 V at every corner.
12. **Line regulation.** The output moved 18 % from 0.7 to 0.9 V with L = 1 mirror units, 6.5 %
    with L = 4, 5.3 % with L = 8 (slow, cold, high range). Fix: self-cascode units (W/L 50/8
    under 50/2), 4.0 % there and 2.9 % at typical; the pair went to W/L 24/6 against DIBL.

## Mirror array

13. **REF driver's loop rang in the low range at slow, cold** (output swinging 45 to 577 nA):
    the follower's sink scaled with the range (5 units: 0.9 uA in the high range), the REF9 pass
    gate's resistance with the REF9 well made a pole inside the loop, and a 3 pF capacitor on DREF
    alone damped too little. Fix: the sink is half a unit on REF and four units on REF9, the pass
    gates are 10 times wider, and a MIM capacitor across the follower (DREF to REF) adds
    gm(leg) x Cc to the damping; the stability bench reads 59 to 64 degrees at every corner.
14. **DREF too high at 0.7 V.** At slow, cold in the high range DREF reached 0.67 V, the IREF
    PMOS lost saturation and the output read 44 % low. Fix: bottoms at W/L 4 (12/3) for a lower
    REF, the follower at W/L 200 and its sink at half a unit: DREF 0.555 V, the IREF PMOS 145 mV
    (6 UT) from VDD (doc/runs/core.txt).
15. **The replica's ratio moved with the IBIAS units' length.** With the core's units at L = 8
    and the IBIAS units at L = 1, IBIAS came out at IREF/2 and more, past the five replica
    bottoms' capacity: CB rose and the bottoms' VDS reached 0.37 V at typical. Fix: W/L 4/1
    units, IBIAS 3.2 to 4.1 units' current over corners; that filled the five replica bottoms to
    82 % at fast_hot, so there are now eight (about twice IBIAS), with the diode cascode at W/L
    0.28 (bottoms' VDS 104 to 158 mV).

## Benches

16. **Plateaus too short.** The low range rings for about 20 us after a compliance step, and at
    slow_hot the generator starts about 40 us after the ramp ends; the settled-plateau check of
    measure/steps.py refused those runs. Fix: the plateaus are parameters at the top of each deck,
    lengthened until every corner settles.
17. **A dead corner voided the compliance run instead of failing it**: the unsettled bottom-VDS
    note stopped the script first. Fix: an output outside 0.5 to 1.5 x nominal gives the failing
    figure before any settle check; the VDS is a note only.
18. **A high-range rout plateau too short under mismatch.** With eight replica bottoms, four of
    the ten mismatch samples at typical still moved 1.2e-11 A over the last 10 us of a high-range
    step (1.07e-11 A allowed: 1 % of the step's current change), so rout_hi_mismatch gave no value
    there. Fix: 100 us after the RANGE edge and 80 us a step in the high range.

## Start-up settling: attempts so far (row startup_settle, open)

The row asks every output within 2 % of its final value 20 us after the supply ramp ends. The
start-up itself works at every corner, both ramps and both ranges (no dead output anywhere), and
every 1 ms ramp meets the row; every 10 us ramp misses it. Direct ngspice runs of the whole
generator's schematic, low range, 10 us ramp, output at 30 us against its value at 100 us:

| attempt | change | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| 1 (this netlist) | mirror units 50/8 over 50/2, injector W/L 4/0.5 | 7.9 % | 13.6 % | 14.1 % | 3.6 % |
| 2 | injector 1/1, 1/2 or 1/4 (weaker kick) | 8.8 to 11.7 % | 7 to 69 % | 50 to 87 % | 2 to 36 % |
| 3 | mirror units at half the width (25/8 over 25/2) | 1.8 % | latched: 2.1 uA | 5.3 % | 0.7 % |
| 4 | as 3, XSP 1/8, XSN 16/1 | 0.9 % | 3.6 % | 78 % (kick ends early) | 14 % |
| 5 | as 3, XSP 0.5/8, XSN 8/1, injector 2/1 | 1.7 % | 11.9 % | 3.9 % | 1.1 % |

Cause: after the kick the core relaxes to its operating point with a time constant near 7 us at
typical (C(PG) / gm, with about 4000 um2 of PMOS gate on PG and some 90 nA a side); the tail,
not the kick, misses the 20 us. Halving the mirror's gate area halves the time constant
(attempt 3), but the comparator then latches at slow, cold: the injector pulls PG far enough
down that the PMOS copy XSP enters strong inversion, and the plain NMOS on NG cannot outrun it.
A stronger XSN ends the kick too early at slow_hot. What is left to try: a kick limited in
current (so that XSP stays in weak inversion), or a start-up that releases on the core's VR
rather than on a current ratio; the line budget sets how small the mirror may be (the
half-width mirror gives 5.9 % line at slow_cold against 4.0 %).
