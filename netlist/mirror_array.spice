* mirror_array: DT low-voltage cascode mirror, four outputs of ten stacks (Design notes).
* Ports: VDD VSS IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4

.subckt mirror_array VDD VSS IREF IBIAS REF REF9 OUT1 OUT2 OUT3 OUT4
* reference leg, drains on DREF (IREF): stack 0 in REF, 1..9 with bottoms in REF9; sized as output 1
XBL0 NL0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL0 IREF IBIAS NL0 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL1 NL1 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL1 IREF IBIAS NL1 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL2 NL2 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL2 IREF IBIAS NL2 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL3 NL3 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL3 IREF IBIAS NL3 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL4 NL4 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL4 IREF IBIAS NL4 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL5 NL5 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL5 IREF IBIAS NL5 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL6 NL6 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL6 IREF IBIAS NL6 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL7 NL7 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL7 IREF IBIAS NL7 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL8 NL8 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL8 IREF IBIAS NL8 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XBL9 NL9 REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XCL9 IREF IBIAS NL9 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output 1: ten stacks, as every stack: bottom W/L 12/3 (36 um2, pair sigma near 1.1 %; W/L 4 keeps
* REF and DREF low for the IREF PMOS), cascode W/L 2/0.5 (small: only bottoms carry matching area)
XB1_0 N1_0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_0 OUT1 IBIAS N1_0 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_1 N1_1 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_1 OUT1 IBIAS N1_1 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_2 N1_2 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_2 OUT1 IBIAS N1_2 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_3 N1_3 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_3 OUT1 IBIAS N1_3 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_4 N1_4 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_4 OUT1 IBIAS N1_4 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_5 N1_5 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_5 OUT1 IBIAS N1_5 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_6 N1_6 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_6 OUT1 IBIAS N1_6 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_7 N1_7 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_7 OUT1 IBIAS N1_7 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_8 N1_8 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_8 OUT1 IBIAS N1_8 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB1_9 N1_9 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC1_9 OUT1 IBIAS N1_9 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output 2: ten stacks, sized as output 1
XB2_0 N2_0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_0 OUT2 IBIAS N2_0 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_1 N2_1 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_1 OUT2 IBIAS N2_1 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_2 N2_2 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_2 OUT2 IBIAS N2_2 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_3 N2_3 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_3 OUT2 IBIAS N2_3 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_4 N2_4 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_4 OUT2 IBIAS N2_4 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_5 N2_5 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_5 OUT2 IBIAS N2_5 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_6 N2_6 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_6 OUT2 IBIAS N2_6 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_7 N2_7 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_7 OUT2 IBIAS N2_7 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_8 N2_8 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_8 OUT2 IBIAS N2_8 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB2_9 N2_9 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC2_9 OUT2 IBIAS N2_9 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output 3: ten stacks, sized as output 1
XB3_0 N3_0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_0 OUT3 IBIAS N3_0 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_1 N3_1 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_1 OUT3 IBIAS N3_1 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_2 N3_2 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_2 OUT3 IBIAS N3_2 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_3 N3_3 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_3 OUT3 IBIAS N3_3 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_4 N3_4 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_4 OUT3 IBIAS N3_4 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_5 N3_5 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_5 OUT3 IBIAS N3_5 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_6 N3_6 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_6 OUT3 IBIAS N3_6 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_7 N3_7 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_7 OUT3 IBIAS N3_7 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_8 N3_8 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_8 OUT3 IBIAS N3_8 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3_9 N3_9 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC3_9 OUT3 IBIAS N3_9 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output 4: ten stacks, sized as output 1
XB4_0 N4_0 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_0 OUT4 IBIAS N4_0 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_1 N4_1 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_1 OUT4 IBIAS N4_1 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_2 N4_2 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_2 OUT4 IBIAS N4_2 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_3 N4_3 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_3 OUT4 IBIAS N4_3 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_4 N4_4 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_4 OUT4 IBIAS N4_4 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_5 N4_5 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_5 OUT4 IBIAS N4_5 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_6 N4_6 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_6 OUT4 IBIAS N4_6 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_7 N4_7 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_7 OUT4 IBIAS N4_7 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_8 N4_8 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_8 OUT4 IBIAS N4_8 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4_9 N4_9 REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XC4_9 OUT4 IBIAS N4_9 IBIAS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* ---- replica bottoms: eight units (about twice the saturation current that IBIAS needs)
XBR0 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR1 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR2 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR3 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR4 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR5 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR6 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
XBR7 NR REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58
* ---- REF line driver: DT follower from DREF (= IREF) in its own well, with its sink
XMF VDD IREF REF IREF sky130_fd_pr__nfet_01v8_lvt w=200 l=1 as=58 ad=58 ps=400.6 pd=400.6  $ W/L 200: VGS 0.25 V at 70 nA (ss, 0 C): DREF <= VDD - 5 UT; L = 0.5 reads 20 mV more
XMS0 REF REF VSS REF sky130_fd_pr__nfet_01v8_lvt w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ half a unit on REF: IREF/20 low, IREF/2 high; follower near 85 nA low, 95 nA high (tt)
XMS1 REF REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ sink unit 1 of 4, a full unit on REF9: IREF/10 each, low range only
XMS2 REF REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ sink unit 2 of 4, a full unit on REF9: IREF/10 each, low range only
XMS3 REF REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ sink unit 3 of 4, a full unit on REF9: IREF/10 each, low range only
XMS4 REF REF9 VSS REF9 sky130_fd_pr__nfet_01v8_lvt w=12 l=3 as=3.48 ad=3.48 ps=24.58 pd=24.58  $ sink unit 4 of 4, a full unit on REF9: IREF/10 each, low range only
* ---- loop compensation across the follower, DREF to REF: Cc with a nulling resistor Rz in series.
* ---- REF carries about 10 pF (each DT unit of 12/3 is some 0.13 pF from gate and body to its source
* ---- and drain), so REF's own pole, not Cc, sets the loop's speed. Without Rz, Cc feeds REF into
* ---- DREF ahead of the leg: a right-half-plane zero at gm(leg)/Cc. Rz > 1/gm(leg) moves it into the
* ---- left half plane, and above 1/(Rz Cc) the follower holds REF through Rz with gm(F) gm(leg) Rz
* ---- of extra conductance, for no current. 1/gm(leg) goes as the core's R, so Rz is of R's kind.
XCC IREF CCX sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6  $ 1.75 pF (1.56 to 1.95): UGF 130 to 231 kHz, margin 52 to 62 deg over the corners and 45.6 at ss_rlow_0c, low range (whole loop cut); closed-loop poles 98 kHz and up at slow_cold; 1.5 pF read 54 deg at ss_rlow_0c with the follower alone cut (Design notes, note 53), 2 pF a real pole at 88 kHz
XRZ CCX REF VSS sky130_fd_pr__res_high_po w=0.35 l=640  $ about 620 kOhm (2 R of the core) in high_po: zero 1/(Cc (Rz - 1/gm(leg))) near 150 kHz; 0.83 and 1.07 MOhm left a slow real pole at 72 and 54 kHz
* ---- cascode bias: replica diode cascode on the replica bottoms; drain and gate are CB (IBIAS)
XCR IBIAS IBIAS NR IBIAS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ W/L 0.28 at about 3.8 units: 50 x an output cascode's density
.ends mirror_array