* startup: start-up of the PTAT core: a thresholded current comparator that pulls PG down and lifts
* NG while the core is below 0.60 to 0.76 of its current (Design notes, Start-up).
* Ports: VDD VSS NG PG

.subckt startup VDD VSS NG PG
* ---- power-on node X: follows a ramp through XCX; the comparator runs while X is up
XCX X VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 200 fF, X on its top plate (the bottom plate's capacitance to the substrate would divide the coupling): holds X near 0.9 VDD through a ramp while the core is dead
XSN X NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ empties X some 10 to 60 us after the core runs: turns the comparator off (no static current)
XSP X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ a fortieth of a side: against XSN's leakage while the core is dead (1 ms ramps)
* ---- threshold (design review R22): a degenerated DT replica on NG against a PMOS copy of a side
XDR W NG RD NG sky130_fd_pr__nfet_01v8_lvt w=54 l=2 nf=6 as=10.44 ad=7.83 ps=74.32 pd=55.74  $ W/L 27 against XM1's 4: the DC trip at 0.60 to 0.76 of the core current (make detector; 0.71 at most before XDC was drawn as three fingers), low in R22's window, so that W's delay ends the kick near the final current; W/L 33 released 1 to 1.9 n UT past it
XRD RD RS VSS sky130_fd_pr__res_high_po w=0.35 l=318  $ R' = R (295 kOhm) in high_po, 82 % of R's kind: TC +5e-4/K moves the trip 2 % over 0 to 70 C
XSW RS X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ powers the replica from X: nothing once X is empty
XDC W PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=3 as=4.64 ad=4.64 ps=33.16 pd=33.16  $ copy of one side (W/L 12) at L = 2: 48 um2 on PG; full scale, so W swings in 0.1 to 0.3 us at the trip; three fingers of 8 um, as drawn: the kit's PMOS bins split at W = 7 um (fingers of 6 um tripped at 0.47, tt)
* ---- K = not W: high while the core is below the threshold; KB = not K
XKP K W VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum inverter: few fF on W; L = 1: 0.9 nA of leakage at ff, 70 C once W sits at VDD
XKN K W VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XKP
XK2P KB K VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ second inverter: KB drives the NG lift to a rail
XK2N KB K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ as XK2P
* ---- the kick (design review R23, R30): PG down and NG up together, both ended by the threshold;
* ---- sized for PG's 7 pF (the core's three PMOS units), not the 10 to 12 pF before
XI PG K VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ L = 4, not 0.7: PG moves some 0.1 V/us, so W's 0.1 to 0.3 us delay leaves PG within 0.5 n UT of final at slow corners (1 to 2 n UT at L = 0.7)
XIN NG KB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ lifts NG with PG (NG lags at low current); L = 16 with XI's L = 4: NG within 15 mV of final at the release at hot (leads 20 to 25 mV at L = 8)
* ---- re-arm after a supply dropout (design review R32, R37). A dropout couples X below VSS through
* ---- XCX, and no passive clamp brings it back within a threshold of VSS with the supply gone: on the
* ---- return X reached 0.40 V against 0.66 V from a cold start and K stayed low (slow_cold). HOLD keeps
* ---- the supply's last level through the dropout and powers a detector that ties X to VDD once the
* ---- supply has fallen below HOLD and the core has stopped, so XCX is as empty as at a cold start.
* ---- No static current: LOSS sits at VSS and XLN in triode at no drain voltage while the core runs
XHC VDD VDD HOLD VDD sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ DT diode in a p-well at VDD: charges HOLD to 0.09 to 0.15 V under VDD 100 us after a ramp (nearer later), blocks when VDD falls below HOLD (source junction reversed, VGS 0); W/L 1 left it 0.18 V under
XCH HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ about 130 fF: HOLD droops some 50 mV as the fall couples through XHC's and XLP's gates, and holds for tens of us
XLP LOSS VDD HOLD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ powered from HOLD, gate on VDD: conducts once VDD falls below HOLD; DT (n-well at VDD): HOLD above VDD forward-biases it and lowers its threshold
XLN LOSS NG VSS NG sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ DT on NG, a quarter of XM1's W/L: sinks a copy of the core current, so LOSS rises only where the core has stopped: with HOLD 50 mV under VDD it needs NG 0.12 (fast_hot) to 0.3 V under its running level, with VDD at 0.3 V only 0 to 0.1 V (DC sweep, six corners); a pull-down on VDD tripped 0.02 to 0.27 V below HOLD over the corners
XRA VDD LOSS X VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ ties X to VDD while LOSS is up: X below VSS after the fall is lifted within 0.1 us; on the return X follows VDD until LOSS falls, then rises through XCX as from a cold start
.ends startup
