* ptat_core: subthreshold beta-multiplier, DT NMOS pair 1:8, PTAT (Design notes, Core).
* Ports: VDD VSS NG PG PGB IREF IBIAS

.subckt ptat_core VDD VSS NG PG PGB IREF IBIAS
* ---- DT NMOS pair, well NG: I = n UT ln K / R with K = 8
XM1 NG NG VSS NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ 1x side, DT diode: W/L 24/6, 144 um2 for offset, L = 6 against DIBL
XM2_0 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 1 of 8, sized as XM1 (one bin)
XM2_1 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 2 of 8
XM2_2 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 3 of 8
XM2_3 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 4 of 8
XM2_4 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 5 of 8
XM2_5 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 6 of 8
XM2_6 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 7 of 8
XM2_7 PG NG RK NG sky130_fd_pr__nfet_01v8_lvt w=24 l=6 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ K side unit 8 of 8
XCN NG VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF: with the well junction (0.69 pF to VDD) it halves what a supply ramp couples onto NG (Design notes 24)
* ---- R = xhigh_po + high_po, 1 : 4.8 for a first-order TC near zero; substrates at VSS
XRX RK RM VSS res_xhigh_po_tc w=0.35 l=7.75  $ about 53 kOhm at 2000 ohm/sq (half of R for a core at IREF), TC restored (netlist/kit_fixes.spice; design review R14)
XRH RM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=261.5  $ about 242 kOhm at 325 ohm/sq, serpentine: 4.6 x XRX zeroes the 0 to 70 C slope at tt
* ---- vertical NPN under the K side's sources: simulation only, never drawn, left out of LVS
XQK VDD NG RK VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=56  $ m = 8 x 6.96 um2 of emitter (the W1L1 device ignores mult): 0.07 nA at slow_hot (design review R13)
* ---- PMOS lvt mirror on PG: three identical self-cascode units, a (at VDD) under b (same gate):
* one a side, one the IREF leg, so IREF = a side's current by construction. PG carries 1701 um2 of
* gate (4752 before), and its closed-loop constant is 3.4 us at slow_cold and sf_cold, 5.9 us before
* (core bench, pg_tau_us: budget 3.5 us, architecture, Start-up closure)
XP1_0a XP1_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=63 l=5 as=18.27 ad=18.27 ps=126.58 pd=126.58  $ feeds the 1x side: composite W/L 12 as the old side's two units, at 567 um2 against 1200
XP1_0b NG PG XP1_0m VDD sky130_fd_pr__pfet_01v8_lvt w=252 l=1 as=73.08 ad=73.08 ps=504.58 pd=504.58  $ 20 x its a's W/L: shields a, whose VSD then hardly moves with VDD (line); L = 1, not 0.5, for its DIBL
XP2_0a XP2_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=63 l=5 as=18.27 ad=18.27 ps=126.58 pd=126.58  $ diode on the K side, as XP1_0a: W/L as before, so PG (the K side's VDS at sf, 0 C) stays put
XP2_0b PG PG XP2_0m VDD sky130_fd_pr__pfet_01v8_lvt w=252 l=1 as=73.08 ad=73.08 ps=504.58 pd=504.58  $ as XP1_0b
XPR_0a XPR_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=63 l=5 as=18.27 ad=18.27 ps=126.58 pd=126.58  $ IREF = the core current, a side's unit; b holds this a 97 mV (4 UT) from VDD at slow_cold, high range, 0.7 V
XPR_0b IREF PG XPR_0m VDD sky130_fd_pr__pfet_01v8_lvt w=252 l=1 as=73.08 ad=73.08 ps=504.58 pd=504.58  $ as XP1_0b. A strong b, not a long a, buys line at this area (with the old sides, line_hi 3.8 % at slow_cold for 75/6 over 300/1, 4.8 % for 2 x 42/6 over 42/1)
XPB0 IBIAS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 0, always on: W/L 2/1, about IREF/2.5 (short L carries more); biases cascodes only
XPB1 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 1 of 9, source on PGB (VDD high, VSS low): x10 in the high range
XPB2 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 2 of 9, source on PGB
XPB3 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 3 of 9, source on PGB
XPB4 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 4 of 9, source on PGB
XPB5 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 5 of 9, source on PGB
XPB6 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 6 of 9, source on PGB
XPB7 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 7 of 9, source on PGB
XPB8 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 8 of 9, source on PGB
XPB9 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ IBIAS leg 9 of 9, source on PGB; switched at the source, not the gate (Design notes 11)
.ends ptat_core
