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
XRX RK RM VSS res_xhigh_po_tc w=0.35 l=15.5  $ about 106 kOhm at 2000 ohm/sq, TC restored (netlist/kit_fixes.spice; design review R14)
XRH RM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=523  $ about 485 kOhm at 325 ohm/sq, serpentine: 4.6 x XRX zeroes the 0 to 70 C slope at tt
* ---- vertical NPN under the K side's sources: simulation only, never drawn, left out of LVS
XQK VDD NG RK VSS sky130_fd_pr__npn_05v5_W1p00L1p00 m=56  $ m = 8 x 6.96 um2 of emitter (the W1L1 device ignores mult): 0.07 nA at slow_hot (design review R13)
* ---- PMOS lvt mirror on PG: self-cascode units, a (50/8, at VDD) under b (50/2)
XP1_0a XP1_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ feeds the 1x side; L = 8 for line, W = 50 for headroom (PG's area sets settling)
XP1_0b NG PG XP1_0m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ 4 x stronger than its a: holds the a's drain UT ln 5 below VDD, some 40 mV headroom
XP1_1a XP1_1m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ feeds the 1x side: two units a side, composite W/L about 10 (VSG 0.48 V, ss, 0 C)
XP1_1b NG PG XP1_1m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XP2_0a XP2_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ diode on the K side, as XP1_0a
XP2_0b PG PG XP2_0m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XP2_1a XP2_1m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ diode on the K side, as XP1_0a
XP2_1b PG PG XP2_1m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XPR_0a XPR_0m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ IREF = 2 x the core current: four units, as XP1_0a
XPR_0b IREF PG XPR_0m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XPR_1a XPR_1m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ IREF = 2 x the core current
XPR_1b IREF PG XPR_1m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XPR_2a XPR_2m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ IREF = 2 x the core current
XPR_2b IREF PG XPR_2m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XPR_3a XPR_3m PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ IREF = 2 x the core current
XPR_3b IREF PG XPR_3m VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=2 as=14.5 ad=14.5 ps=100.6 pd=100.6  $ as XP1_0b
XPB0 IBIAS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 0, always on: W/L 4/1, about IREF/3 (short L carries more); biases cascodes only
XPB1 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 1 of 9, source on PGB (VDD high, VSS low): x10 in the high range
XPB2 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 2 of 9, source on PGB
XPB3 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 3 of 9, source on PGB
XPB4 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 4 of 9, source on PGB
XPB5 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 5 of 9, source on PGB
XPB6 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 6 of 9, source on PGB
XPB7 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 7 of 9, source on PGB
XPB8 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 8 of 9, source on PGB
XPB9 IBIAS PG PGB VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ IBIAS leg 9 of 9, source on PGB; switched at the source, not the gate (Design notes 11)
.ends ptat_core
