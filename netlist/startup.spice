* startup: start-up of the PTAT core: a thresholded current comparator that kicks PG and NG and
* pre-charges the REF driver's Cc while the core is below 0.66 to 0.82 of its current (Design notes, Start-up).
* Ports: VDD VSS NG PG DREF REF (DREF is the array's IREF net)

.subckt startup VDD VSS NG PG DREF REF
* ---- power-on node X: follows a ramp through XCX; the comparator runs while X is up
XCX VDD X sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 200 fF: holds X near 0.6 VDD through a ramp while the core is dead
XSN X NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ empties X some 10 to 60 us after the core runs: turns the comparator off (no static current)
XSP X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ a fortieth of a side: against XSN's leakage while the core is dead (1 ms ramps)
* ---- threshold (design review R22): a degenerated DT replica on NG against a PMOS copy of a side
XDR W NG RD NG sky130_fd_pr__nfet_01v8_lvt w=66 l=2 as=19.14 ad=19.14 ps=132.58 pd=132.58  $ W/L 33 against XM1's 4: at L = 2, beside the L = 2 copy, the kick ends at 0.66 to 0.82 of the core current (make detector)
XRD RD RS VSS sky130_fd_pr__res_high_po w=0.35 l=318  $ R' = R (295 kOhm) in high_po, 82 % of R's kind: TC +5e-4/K moves the trip 2 % over 0 to 70 C
XSW RS X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ powers the replica from X: 0.8 x IREF while the comparator runs, nothing once X is empty
XDC W PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58  $ copy of one side (W/L 12) at L = 2: 48 um2 on PG; full scale, so W swings in 0.1 us at the trip
* ---- K = not W: high while the core is below the threshold; KB = not K
XKP K W VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum inverter: few fF on W; L = 1: 0.9 nA of leakage at ff, 70 C once W sits at VDD
XKN K W VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XKP
XK2P KB K VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second inverter: KB drives the PMOS switches to a rail
XK2N KB K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XK2P
* ---- the kick (design review R23): PG down and NG up together, both ended by the threshold
XI PG K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ about 2.6 uA at slow_cold: PG's 18 pF moves 0.45 V in 3 us; the comparator ends it within 0.1 us
XIN NG KB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ lifts NG with PG (NG lags 1 to 4 us at low current): the core does not fall back at the release; L = 8, not 4: less overshoot at slow_hot
* ---- Cc's pre-charge (design review R21): REF held at VSS and DREF fed while K is high, so Cc
* ---- holds the follower's VGS at a few times its current when the core is released
XRC REF K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ holds REF (2.5 pF and the follower's current) at VSS during the kick: no output overshoot
XPCa PCm KB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ feeds DREF while the core is dead; XRC sinks what the follower passes
XPCb DREF KB PCm VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ stacked on XPCa: 0.44 nA of leakage into DREF at ff, 70 C, 0.9 V (0.2 % of IREF), against 1 nA for one device
.ends startup
