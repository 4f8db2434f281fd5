* linear_biasgen: behavioural top cell with known answers, for the measurement tests only
* (read by tests/cases/make_raw_cases.py and tests/test_measure_benches.py in place of the
* top netlist). Ports as the top: VDD VSS RANGE OUT1 OUT2 OUT3 OUT4.
* Output k sinks I = en x m x i0 x a_k x (1 + g_k (V(OUTk) - 0.5)), i0 = 183 nA, m = 1 (RANGE
* low) or 10 (RANGE high), en rising 0 -> 1 over a few us once VDD passes 0.6 V. So
* 100 |I(0.25) - I(0.5)| / I(0.5) = 25 g_k % and rout = 1 / (m i0 a_k g_k) at the pins.
* g_k in the low range 0.02 0.03 0.04 0.08 /V (worst out4), in the high range 0.10 0.06 0.04
* 0.02 /V (worst out1). With wrong = 1, out3 stays at the low-range current in the high range.
* The deck sets wrong (0) and cen (1p: en settles in a few us; 100p leaves it unsettled); flip = 1
* swaps the two ranges' g_k (worst then 25 x 0.10 % in the low range, 25 x 0.08 % in the high).
* Xarr stands for the mirror array's bottom-unit drains n1_0 .. n4_0 (xdut.xarr.nK_0 in a deck):
* VDS = 0.12 - 0.01 k + 0.05 (V(OUTk) - 0.5) V in the low range (least out4), plus
* 0.02 + 0.02 k V in the high range (least out1).
.subckt biasgen VDD VSS RANGE OUT1 OUT2 OUT3 OUT4
Ben0 en0 VSS V = 0.5 * (1 + tanh((V(VDD,VSS) - 0.6) / 0.01))
Ren en0 en 1meg
Cen en VSS {cen}
Bhi0 hi0 VSS V = 0.5 * (1 + tanh((V(RANGE,VSS) - V(VDD,VSS) / 2) / 0.01))
Rhi hi0 hi 1meg
Chi hi VSS 1p
Bh h VSS V = (1 - flip) * V(hi) + flip * (1 - V(hi))
B1 OUT1 VSS I = V(en) * (1 + 9 * V(hi)) * 183n * 1.000 * (1 + (0.02 + 0.08 * V(h)) * (V(OUT1,VSS) - 0.5))
B2 OUT2 VSS I = V(en) * (1 + 9 * V(hi)) * 183n * 1.004 * (1 + (0.03 + 0.03 * V(h)) * (V(OUT2,VSS) - 0.5))
B3 OUT3 VSS I = V(en) * (1 + 9 * (1 - wrong) * V(hi)) * 183n * 0.997 * (1 + 0.04 * (V(OUT3,VSS) - 0.5))
B4 OUT4 VSS I = V(en) * (1 + 9 * V(hi)) * 183n * 1.002 * (1 + (0.08 - 0.06 * V(h)) * (V(OUT4,VSS) - 0.5))
Xarr VSS OUT1 OUT2 OUT3 OUT4 hi bottoms
.ends biasgen

.subckt bottoms VSS OUT1 OUT2 OUT3 OUT4 HI
Bn1 n1_0 VSS V = 0.11 + 0.05 * (V(OUT1,VSS) - 0.5) + 0.04 * V(HI,VSS)
Bn2 n2_0 VSS V = 0.10 + 0.05 * (V(OUT2,VSS) - 0.5) + 0.06 * V(HI,VSS)
Bn3 n3_0 VSS V = 0.09 + 0.05 * (V(OUT3,VSS) - 0.5) + 0.08 * V(HI,VSS)
Bn4 n4_0 VSS V = 0.08 + 0.05 * (V(OUT4,VSS) - 0.5) + 0.10 * V(HI,VSS)
.ends bottoms
