array: the mirror array alone, fed IREF and IBIAS through real source impedances, compliance in both ranges
* Row array_compliance: measure.array reads array.raw (Design notes, Bench harness).
.include netlist/range_sel.spice

* settle times (s): after the supply ramp (low range), after the RANGE edge (high range), and on
* each 0.25 V step; the script checks the last 10 us of each plateau for settling
.param tramp=10u tset_lo=60u tset_hi=60u tplat_lo=50u tplat_hi=30u tedge=100n
.param t1={tramp+tset_lo}
.param t2={t1+tedge+tplat_lo}
.param t3={t2+tedge+tset_hi}
.param tstop={t3+tedge+tplat_hi}
.param vref=0.5 vlow=0.25
* each feed a current source behind 1 GOhm and 50 fF, a PMOS mirror output's impedance
.param iref=200n ibias_lo=100n ibias_hi=1u  $ nominal feeds (architecture, Dynamic threshold)

* supply ramp from 0 through a real source impedance
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* RANGE low, then high at t2 (10 ns edge), through 1 kOhm; range_sel joins REF9 to REF or holds it
* at VSS, as in the generator (PG is not used there; PGB is loaded by the nine IBIAS units' sources)
Vrng rsrc 0 PWL(0 0 {t2} 0 {t2+10n} {vdd})
Rrng rsrc rng 1k
Xrs vdd 0 rng pgb ref ref9 range_sel
Cpgb pgb 0 50f
Rpg pg 0 1G

* IREF and IBIAS: current sources that ramp with the supply, each behind its source impedance;
* IBIAS steps to its high-range value with RANGE (1 us edge)
Iref vdd iref PWL(0 0 {tramp} {iref})
Rrf vdd iref 1G
Crf iref 0 50f
Ibl vdd ibias PWL(0 0 {tramp} {ibias_lo})
Ibh vdd ibias PWL(0 0 {t2} 0 {t2+1u} {ibias_hi-ibias_lo})
Rbs vdd ibias 1G
Cbs ibias 0 50f

Xarr vdd 0 iref ibias ref ref9 out1 out2 out3 out4 mirror_array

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

* currents to 1e-5 of their value (the row is 3 %); gear against point-to-point ringing
.options reltol=1e-5 abstol=1e-15 method=gear
.save v(vsrc) v(rsrc) v(c1) v(c2) v(c3) v(c4) v(out1) v(out2) v(out3) v(out4)
+ i(vc1) i(vc2) i(vc3) i(vc4)
.tran 100n {tstop} 0 500n uic

.control
shell rm -f array.raw
run
write array.raw
.endc
.end
