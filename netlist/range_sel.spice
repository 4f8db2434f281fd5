* range_sel: RANGE decoder of bodytied-biasgen. Ports: VDD VSS RANGE PGB REF REF9
* RANGE = 0: REF9 joined to REF, PGB at VSS (IBIAS x1); RANGE = 1: REF9 at VSS, PGB at VDD (IBIAS x10).

.subckt range_sel VDD VSS RANGE PGB REF REF9
* as, ad, ps, pd: the drawn diffusion of each terminal (layout/range_sel.py), every 0.29 um contact
* column whole, its gate edges in the perimeter, as Magic extracts it
* ---- inverter RB = not RANGE; lvt: a standard-Vt pair at 0.7 V, ss, 0 C took 30 us to raise RB
XIN RB RANGE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ drives RB low into the lvt PMOS gates
XIP RB RANGE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ raises RB (about 0.2 pF of gates) in under 1 us at ss, 0 C
* ---- PGB = RANGE, driven: the sources of ptat_core's nine switched IBIAS units (up to 1 uA)
XBN PGB RB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=0.58 ps=9.16 pd=4.58  $ empties PGB within 1 us of a falling RANGE at 0.7 V, 0 C; 2 fingers of 2, drain shared
XBP PGB RB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 as=5.8 ad=2.9 ps=41.16 pd=20.58  $ W/L 40: under 2 mV drop at 1 uA, ss, 0 C (2 % of IBIAS); 2 fingers of 10, drain shared
* ---- REF - REF9 pass gate, on in the low range; it passes 0.2 to 0.35 V from 0.7 V, so lvt both ways
* XTP earns its junction: without it (schematics, drawn junctions, 0.7 V) the phase margins gain only
* 0.14 to 0.29 deg, and the falling edge settles later: 11.03 against 10.93 us (slow_cold), 9.40 against
* 9.31 us (sf_cold), and 24.9 against 18.2 us at 0.6 V, slow_cold, past the 20 us of range_settle
XTN REF RB REF9 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 as=31.9 ad=29 ps=226.38 pd=205.8  $ 20 fingers of 10, REF9 on the 11 outer columns; W/L 570: REF9's 2 pF (13 DT units) behind 0.27 MOhm at W/L 57 was a pole near 0.3 MHz (0.18 at ss_rlow_0c) in the REF loop; ten times that now
XTP REF RANGE REF9 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 as=31.9 ad=29 ps=226.38 pd=205.8  $ as XTN (nearly off at 0.7 V: VSG is REF's 0.27 V); kept, see above
* ---- REF9 pull-down, on in the high range: holds the nine idle bottoms and four sink units off
XPD REF9 RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ gate from the pin, VGS = VDD; standard-Vt leaks least from REF9 in the low range
.ends range_sel
