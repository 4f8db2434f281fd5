bodytied-biasgen core bench: PTAT core headroom and current against its formula
* Design review R1, R5 (make review-core; probes need --schematic); Design notes, Bench harness.

.include netlist/biasgen.spice
.param t_lo=120u t_end=220u
* PG's closed-loop constant (architecture, Start-up closure; design review R24, R25): after t_end, in the
* high range, di_pg is pulled out of PG for t_pg; the constant is read from the decay between 30 % and
* 3 % of PG's settled change (the core's slow pole), C(PG) as the loop sees it is the constant times
* the closed-loop conductance di_pg / dV(PG). The step moves PG by about 0.02 n UT: small signal
.param di_pg=1.5n t_pg=60u t_fin={t_end+t_pg+2u}
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vdd 1
Vrng rsrc 0 PWL(0 0 {t_lo} 0 {t_lo+10n} {vdd})
Rrng rsrc rng 1k
Xdut vdd 0 rng out1 out2 out3 out4 biasgen
Co1 out1 0 1p
Ro1 out1 c1 1k
Vc1 c1 0 0.5
Co2 out2 0 1p
Ro2 out2 c2 1k
Vc2 c2 0 0.5
Co3 out3 0 1p
Ro3 out3 c3 1k
Vc3 c3 0 0.5
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 0.5
Ipg xdut.pg 0 PWL(0 0 {t_end} 0 {t_end+10n} {di_pg} {t_end+t_pg} {di_pg} {t_end+t_pg+10n} 0)
.csparam t_lo={t_lo} t_end={t_end} t_pg={t_pg} di_pg={di_pg}
* reltol 1e-6: PG's step is some 0.7 mV on 0.2 to 0.7 V, its 3 % point 20 uV
.options reltol=1e-6
* the run's temperature, as a voltage (1 V a kelvin)
Btk tk 0 V = temper + 273.15
.save v(tk) v(vdd) v(xdut.pg) v(xdut.xcore.rk) v(xdut.iref) v(xdut.xcore.xpr_0m) i(vc1) @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 100n {t_fin} uic

.control
run
let t1 = t_lo - 1u
let t2 = t_end - 1u
meas tran pg1 find v(xdut.pg) at=t1
meas tran rk1 find v(xdut.xcore.rk) at=t1
meas tran ir1 find v(xdut.iref) at=t1
meas tran ir2 find v(xdut.iref) at=t2
meas tran vd1 find v(vdd) at=t1
meas tran tkel find v(tk) at=t1
meas tran ic1 find @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=t1
meas tran io1 find i(vc1) at=t1
meas tran irm2 find v(xdut.xcore.xpr_0m) at=t2
* PG's step: settled before and at its end, then the 30 % and 3 % points of the decay
let tpa = t_end - 2u
let tpb = t_end + t_pg - 2u
let tpc = t_end + t_pg
meas tran pga avg v(xdut.pg) from=tpa to=t_end
meas tran pgb avg v(xdut.pg) from=tpb to=tpc
let dpg = pgb - pga
let v30 = pgb - 0.3 * dpg
let v03 = pgb - 0.03 * dpg
meas tran t30 when v(xdut.pg)=$&v30 fall=1 td=$&t_end
meas tran t03 when v(xdut.pg)=$&v03 fall=1 td=$&t_end
let ut = 1.380649e-23 * tkel / 1.602177e-19
let kside_vds_mv = 1000 * (pg1 - rk1)
let iref_vsd_lo_mv = 1000 * (vd1 - ir1)
let iref_vsd_hi_mv = 1000 * (vd1 - ir2)
let four_ut_mv = 4000 * ut
let icore_na = 1e9 * ic1
let vr_mv = 1000 * rk1
let ut_lnk_mv = 1000 * ut * ln(8)
let n_eff = vr_mv / ut_lnk_mv
let iref_na = -1e9 * io1
let iref_a_vsd_hi_mv = 1000 * (vd1 - irm2)
let iref_b_vsd_hi_mv = 1000 * (irm2 - ir2)
let pg_tau_us = 1e6 * (t03 - t30) / ln(10)
let pg_g_us = 1e6 * di_pg / abs(dpg)
let pg_c_pf = pg_tau_us * pg_g_us
echo "kside_vds_mv = $&kside_vds_mv"
echo "iref_vsd_lo_mv = $&iref_vsd_lo_mv"
echo "iref_vsd_hi_mv = $&iref_vsd_hi_mv"
echo "four_ut_mv = $&four_ut_mv"
echo "icore_na = $&icore_na"
echo "vr_mv = $&vr_mv"
echo "ut_lnk_mv = $&ut_lnk_mv"
echo "n_eff = $&n_eff"
echo "iref_na = $&iref_na"
echo "iref_a_vsd_hi_mv = $&iref_a_vsd_hi_mv"
echo "iref_b_vsd_hi_mv = $&iref_b_vsd_hi_mv"
echo "pg_tau_us = $&pg_tau_us"
echo "pg_g_us = $&pg_g_us"
echo "pg_c_pf = $&pg_c_pf"
.endc
.end
