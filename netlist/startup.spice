* startup: start-up of the PTAT core, a comparator on X driving an injector (Design notes).
* Ports: VDD VSS NG PG

.subckt startup VDD VSS NG PG
XCX VDD X sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ about 200 fF: X follows a ramp at 0.6 VDD while the core is dead; 50 fF ran out (Design notes 10)
XSN X NG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ plain lvt on NG, W/L 8: several times XSP's current at a running core's NG (0.25 to 0.31 V)
XSP X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ copy of the core current, W/L 2/8: a fortieth of a core side, 2 to 3 nA (the static current)
XI PG X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ injector pulling PG down: lvt to start at ss, 0 C, 0.7 V; W/L 8, not 2 (Design notes 9, 10)
.ends startup
