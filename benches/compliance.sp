compliance: worst output change at a 250 mV pin against 0.5 V, low range then high, settled steps
* Rows compliance_lo, compliance_hi: measure.compliance reads compliance.raw (Design notes).
.include netlist/biasgen.spice

* settle times (s): after the supply ramp (low range), after the RANGE edge (high range), and on
* each 0.25 V step; the script checks the last 10 us of each plateau for settling
.param tramp=10u tset_lo=100u tset_hi=60u tplat_lo=50u tplat_hi=30u tedge=100n
.param t1={tramp+tset_lo}
.param t2={t1+tedge+tplat_lo}
.param t3={t2+tedge+tset_hi}
.param tstop={t3+tedge+tplat_hi}
.param vref=0.5 vlow=0.25

* supply ramp from 0 through a real source impedance
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* RANGE low, then high at t2 (10 ns edge), through 1 kOhm
Vrng rsrc 0 PWL(0 0 {t2} 0 {t2+10n} {vdd})
Rrng rsrc rng 1k

Xdut vdd 0 rng out1 out2 out3 out4 biasgen

* each output: 1 pF at the pin, 1 kOhm to its compliance source, stepped 0.5 -> 0.25 V per range
Co1 out1 0 1p
Ro1 out1 c1 1k
Vc1 c1 0 PWL(0 {vref} {t1} {vref} {t1+tedge} {vlow} {t2} {vlow} {t2+tedge} {vref} {t3} {vref} {t3+tedge} {vlow})
Co2 out2 0 1p
Ro2 out2 c2 1k
Vc2 c2 0 PWL(0 {vref} {t1} {vref} {t1+tedge} {vlow} {t2} {vlow} {t2+tedge} {vref} {t3} {vref} {t3+tedge} {vlow})
Co3 out3 0 1p
Ro3 out3 c3 1k
Vc3 c3 0 PWL(0 {vref} {t1} {vref} {t1+tedge} {vlow} {t2} {vlow} {t2+tedge} {vref} {t3} {vref} {t3+tedge} {vlow})
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 PWL(0 {vref} {t1} {vref} {t1+tedge} {vlow} {t2} {vlow} {t2+tedge} {vref} {t3} {vref} {t3+tedge} {vlow})

* currents to 1e-5 (the row is 3 %), at least 20 samples a 10 us check; gear against ringing
.options reltol=1e-5 abstol=1e-15 method=gear
.save v(vsrc) v(rsrc) v(c1) v(c2) v(c3) v(c4) v(out1) v(out2) v(out3) v(out4)
+ i(vc1) i(vc2) i(vc3) i(vc4)
* drain of the first bottom unit of each output (VDS of a bottom, design review R4)
.save v(xdut.xarr.n1_0) v(xdut.xarr.n2_0) v(xdut.xarr.n3_0) v(xdut.xarr.n4_0)
* uic: power-up from all nodes at 0, as every bench of the harness; without it the operating point
* at 0 V supply fell on res_xhigh_po's false solution at ss, low resistors, 70 C (613 V on its body,
* NG at -6 V) and the run started the generator at 57 x its current (Design notes, note 52)
.tran 100n {tstop} 0 500n uic

.control
shell rm -f compliance.raw
run
write compliance.raw
.endc
.end
