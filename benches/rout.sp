rout: least output resistance at 0.4 V, low range then high, settled -+50 mV and -+25 mV steps
* Rows rout_hi, rout_lo: figures by measure.rout from rout.raw (Design notes, Bench harness).
.include netlist/biasgen.spice

* settle times (s): after the supply ramp (low range), after the RANGE edge (high range), and on
* each step; the script checks the last 10 us of each plateau for settling
.param tramp=10u tset_lo=100u tset_hi=100u tplat_lo=60u tplat_hi=80u tedge=100n
.param v0=0.4 d1=0.05 d2=0.025
.param t1={tramp+tset_lo}
.param t2={t1+tedge+tplat_lo}
.param t3={t2+tedge+tplat_lo}
.param t4={t3+tedge+tplat_lo}
.param t5={t4+tedge+tplat_lo}
.param t6={t5+tedge+tset_hi}
.param t7={t6+tedge+tplat_hi}
.param t8={t7+tedge+tplat_hi}
.param t9={t8+tedge+tplat_hi}
.param tstop={t9+tedge+tplat_hi}

* supply ramp from 0 through a real source impedance
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* RANGE low, then high at t5 (10 ns edge), through 1 kOhm
Vrng rsrc 0 PWL(0 0 {t5} 0 {t5+10n} {vdd})
Rrng rsrc rng 1k

Xdut vdd 0 rng out1 out2 out3 out4 biasgen

* each output: 1 pF at the pin, 1 kOhm to its source, stepped per range 0.4 (settle),
* 0.35, 0.45, 0.375, 0.425 V
Co1 out1 0 1p
Ro1 out1 c1 1k
Vc1 c1 0 PWL(0 {v0} {t1} {v0} {t1+tedge} {v0-d1} {t2} {v0-d1} {t2+tedge} {v0+d1} {t3} {v0+d1} {t3+tedge} {v0-d2} {t4} {v0-d2} {t4+tedge} {v0+d2} {t5} {v0+d2} {t5+tedge} {v0} {t6} {v0} {t6+tedge} {v0-d1} {t7} {v0-d1} {t7+tedge} {v0+d1} {t8} {v0+d1} {t8+tedge} {v0-d2} {t9} {v0-d2} {t9+tedge} {v0+d2})
Co2 out2 0 1p
Ro2 out2 c2 1k
Vc2 c2 0 PWL(0 {v0} {t1} {v0} {t1+tedge} {v0-d1} {t2} {v0-d1} {t2+tedge} {v0+d1} {t3} {v0+d1} {t3+tedge} {v0-d2} {t4} {v0-d2} {t4+tedge} {v0+d2} {t5} {v0+d2} {t5+tedge} {v0} {t6} {v0} {t6+tedge} {v0-d1} {t7} {v0-d1} {t7+tedge} {v0+d1} {t8} {v0+d1} {t8+tedge} {v0-d2} {t9} {v0-d2} {t9+tedge} {v0+d2})
Co3 out3 0 1p
Ro3 out3 c3 1k
Vc3 c3 0 PWL(0 {v0} {t1} {v0} {t1+tedge} {v0-d1} {t2} {v0-d1} {t2+tedge} {v0+d1} {t3} {v0+d1} {t3+tedge} {v0-d2} {t4} {v0-d2} {t4+tedge} {v0+d2} {t5} {v0+d2} {t5+tedge} {v0} {t6} {v0} {t6+tedge} {v0-d1} {t7} {v0-d1} {t7+tedge} {v0+d1} {t8} {v0+d1} {t8+tedge} {v0-d2} {t9} {v0-d2} {t9+tedge} {v0+d2})
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 PWL(0 {v0} {t1} {v0} {t1+tedge} {v0-d1} {t2} {v0-d1} {t2+tedge} {v0+d1} {t3} {v0+d1} {t3+tedge} {v0-d2} {t4} {v0-d2} {t4+tedge} {v0+d2} {t5} {v0+d2} {t5+tedge} {v0} {t6} {v0} {t6+tedge} {v0-d1} {t7} {v0-d1} {t7+tedge} {v0+d1} {t8} {v0+d1} {t8+tedge} {v0-d2} {t9} {v0-d2} {t9+tedge} {v0+d2})

* reltol, abstol: a 20 MOhm slope is below the defaults (design review R9); gear: the trapezoidal
* rule rings point to point in the pin currents (1 kOhm, 1 pF against microsecond steps) by more
* than that slope moves them
.options reltol=1e-6 abstol=1e-15 method=gear
.save v(vsrc) v(rsrc) v(c1) v(c2) v(c3) v(c4) v(out1) v(out2) v(out3) v(out4)
+ i(vc1) i(vc2) i(vc3) i(vc4)
* uic: power-up from all nodes at 0, as every bench of the harness; without it the operating point
* at 0 V supply fell on res_xhigh_po's false solution at ss, low resistors, 70 C (613 V on its body,
* NG at -6 V) and the run started the generator at 57 x its current (Design notes, note 52)
.tran 100n {tstop} 0 500n uic

.control
shell rm -f rout.raw
run
write rout.raw
.endc
.end
