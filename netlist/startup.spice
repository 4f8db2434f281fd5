* startup: start-up of the PTAT core: a thresholded current comparator that pulls PG down and lifts
* NG while the core is below 0.60 to 0.71 of its current (Design notes, Start-up).
* Ports: VDD VSS NG PG

.subckt startup VDD VSS NG PG
* ---- power-on node X: follows a ramp through XCX; the comparator runs while X is up
XCX VDD X sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 200 fF: holds X near 0.6 VDD through a ramp while the core is dead
XSN X NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ empties X some 10 to 60 us after the core runs: turns the comparator off (no static current)
XSP X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ a fortieth of a side: against XSN's leakage while the core is dead (1 ms ramps)
* ---- threshold (design review R22): a degenerated DT replica on NG against a PMOS copy of a side
XDR W NG RD NG sky130_fd_pr__nfet_01v8_lvt w=54 l=2 as=15.66 ad=15.66 ps=108.6 pd=108.6  $ W/L 27 against XM1's 4: the DC trip at 0.60 to 0.71 of the core current (make detector), low in R22's window, so that W's delay ends the kick near the final current; W/L 33 released 1 to 1.9 n UT past it
XRD RD RS VSS sky130_fd_pr__res_high_po w=0.35 l=318  $ R' = R (295 kOhm) in high_po, 82 % of R's kind: TC +5e-4/K moves the trip 2 % over 0 to 70 C
XSW RS X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ powers the replica from X: nothing once X is empty
XDC W PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ copy of one side (W/L 12) at L = 2: 48 um2 on PG; full scale, so W swings in 0.1 to 0.3 us at the trip
* ---- K = not W: high while the core is below the threshold; KB = not K
XKP K W VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum inverter: few fF on W; L = 1: 0.9 nA of leakage at ff, 70 C once W sits at VDD
XKN K W VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XKP
XK2P KB K VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second inverter: KB drives the NG lift to a rail
XK2N KB K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XK2P
* ---- the kick (design review R23, R30): PG down and NG up together, both ended by the threshold;
* ---- sized for PG's 7 pF (the core's three PMOS units), not the 10 to 12 pF before
XI PG K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ L = 4, not 0.7: PG moves some 0.1 V/us, so W's 0.1 to 0.3 us delay leaves PG within 0.5 n UT of final at slow corners (1 to 2 n UT at L = 0.7)
XIN NG KB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ lifts NG with PG (NG lags at low current); L = 16 with XI's L = 4: NG within 15 mV of final at the release at hot (leads 20 to 25 mV at L = 8)
.ends startup
