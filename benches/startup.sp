bodytied-biasgen start-up bench: supply ramp of tramp, RANGE fixed, distance from final 20 us on
* Rows startup_settle, startup_dead (at tramp x hi_range); figures: Design notes, Bench harness.

.include netlist/biasgen.spice

* ---- the at grid's parameters (sign-off sets them; these defaults serve a run by hand)
.param tramp=10u hi_range=0
* ---- times (tune to the circuit's settling; every window is a parameter)
.param t_judge=20u               $ the row's instant, after the end of the ramp
.param t_tail=100u               $ run on past tramp + t_judge, to show the final value (I_final)
.param t_end={tramp+t_judge+t_tail}
.param t_avg=2u                  $ averaging window at the end
.param t_chk=10u                 $ settledness: the same window this much earlier
.param t_cc=5u                   $ the REF driver's state is read at the ramp's end and this much later
.param t_ref=8u                  $ REF's error is read this long after the kick's release (design review R29)
* ---- slope factors that turn a gate's distance from its final value into n UT (the chain's budget,
* Design notes): the PMOS mirror on PG, and the DT lvt follower and bottoms on DREF and REF (gm/ID
* tables: 1 / (1.14 UT) for a DT nfet_01v8_lvt at 20 nA, 27 C)
.param n_pg=1.3 n_dt=1.15
.param vout=0.5                  $ compliance source, V
.param inom={200n*(1+9*hi_range)}  $ an output outside 0.5 to 1.5 x fails (design review R8)

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* ---- RANGE follows the supply when high (never above VDD), through 1 kOhm
Erng rsrc 0 vsrc 0 {hi_range}
Rrng rsrc rng 1k

Xdut vdd 0 rng out1 out2 out3 out4 biasgen

* ---- each output: 1 pF on the pin, compliance source through 1 kOhm; sink current = -i(Vck)
Co1 out1 0 1p
Ro1 out1 c1 1k
Vc1 c1 0 {vout}
Co2 out2 0 1p
Ro2 out2 c2 1k
Vc2 c2 0 {vout}
Co3 out3 0 1p
Ro3 out3 c3 1k
Vc3 c3 0 {vout}
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 {vout}

.csparam tramp={tramp} t_judge={t_judge} t_end={t_end} t_avg={t_avg} t_chk={t_chk} t_cc={t_cc}
.csparam inom={inom} t_ref={t_ref} n_pg={n_pg} n_dt={n_dt} vdd_set={vdd}
* gear against point-to-point ringing; reltol 1e-4 resolves the 0.1 % settled check; uic: power-up from 0 V;
* tmax 100 ns: the instant judged is a sample of the waveform, not an average
.options method=gear reltol=1e-4
.save i(vc1) i(vc2) i(vc3) i(vc4) v(vdd) v(xdut.iref) v(xdut.ref) v(xdut.pg) v(xdut.xsu.k)
.tran 100n {t_end} 0 100n uic

.control
run
* a run cut short gives no figure
let tlast = time[length(time) - 1]
if tlast < t_end * 0.999
  echo "startup: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
let tj = tramp + t_judge
let ta = t_end - t_avg
let tb = t_end - t_chk - t_avg
let tc = t_end - t_chk
let t5 = tramp + t_cc
let ok = 1
let guard = 0
let dead = 0
let settle = 0
let k = 1
while k < 5
  set kk = "$&k"
  meas tran mj_{$kk} find ik{$kk} at=$&tj > /dev/null
  meas tran mf_{$kk} avg ik{$kk} from=$&ta to=$&t_end > /dev/null
  meas tran mc_{$kk} avg ik{$kk} from=$&tb to=$&tc > /dev/null
  meas tran mp_{$kk} max ik{$kk} from=$&tramp to=$&t_end > /dev/null
  let ij = mj_{$kk}
  let ifin = mf_{$kk}
  let ichk = mc_{$kk}
  let ipk = mp_{$kk}
  let v = ij * 1e9
  echo "i{$kk}_t20_na = $&v"
  let v = ifin * 1e9
  echo "i{$kk}_final_na = $&v"
  if ifin > 0
    let v = ipk / ifin
    echo "i{$kk}_peak_over_final = $&v"
  end
  if abs(ifin - ichk) > 1e-3 * abs(ifin)
    let ok = 0
    echo "startup: output {$kk} reads $&ifin against $&ichk A t_chk earlier: not settled"
  end
  if ifin < 0.1 * inom
    let dead = dead + 1
  end
  if (ifin < 0.5 * inom) | (ifin > 1.5 * inom)
    let guard = 1
  else
    let d = 100 * abs(ij - ifin) / ifin
    if d > settle
      let settle = d
    end
  end
  let k = k + 1
end
* the REF driver's state (design review R21): V(DREF) - V(REF), DREF being the IREF net,
* at the ramp's end, t_cc later and settled (the end window's average)
let vcc = v(xdut.iref) - v(xdut.ref)
meas tran mv_end find vcc at=$&tramp > /dev/null
meas tran mv_5 find vcc at=$&t5 > /dev/null
meas tran mv_fin avg vcc from=$&ta to=$&t_end > /dev/null
let v = mv_end * 1e3
echo "vcc_end_mv = $&v"
let v = mv_5 * 1e3
echo "vcc_5us_mv = $&v"
let v = mv_fin * 1e3
echo "vcc_final_mv = $&v"
* each stage of the chain (design review R29), in n UT at the run's temperature ($temp, from .temp):
* the kick's release is K's last fall through half the final supply (the start-up's kick signal);
* a negative PG figure is a mirror carrying more than its final current
let ut = 8.617333e-5 * ($temp + 273.15)
let v = (mv_end - mv_fin) / (n_dt * ut)
echo "vcc_end_nut = $&v"
meas tran mk_max max v(xdut.xsu.k) from=0 to=$&t_end > /dev/null
meas tran mk_end avg v(xdut.xsu.k) from=$&ta to=$&t_end > /dev/null
let khalf = 0.5 * vdd_set
* a kick that never ended (K still high at the end) has no release: no release figures, and the
* outputs' figures below judge the run
if (mk_max > khalf) & (mk_end < khalf)
  meas tran mt_rel when v(xdut.xsu.k)=$&khalf fall=last > /dev/null
  let trel = mt_rel
  let v = (trel - tramp) * 1e6
  echo "release_after_ramp_us = $&v"
  * PG against VDD (its VSG sets the mirror's current; the supply may still be ramping)
  let pgs = v(xdut.pg) - v(vdd)
  meas tran mpg_rel find pgs at=$&trel > /dev/null
  meas tran mpg_fin avg pgs from=$&ta to=$&t_end > /dev/null
  let v = (mpg_rel - mpg_fin) * 1e3
  echo "pg_release_mv = $&v"
  let v = (mpg_rel - mpg_fin) / (n_pg * ut)
  echo "pg_release_nut = $&v"
  * read after the ramp's end only: in a slow ramp the kick ends while the supply still rises, and
  * REF then follows the supply, not the chain
  let t8 = trel + t_ref
  if (t8 < ta) & (t8 > tramp)
    meas tran mref_8 find v(xdut.ref) at=$&t8 > /dev/null
    meas tran mref_fin avg v(xdut.ref) from=$&ta to=$&t_end > /dev/null
    let v = (mref_8 - mref_fin) / (n_dt * ut)
    echo "ref_8us_nut = $&v"
  else
    echo "startup: 8 us after the kick's release lies before the ramp's end: no REF figure"
  end
else
  echo "startup: the kick signal K never rose above half the supply, or never fell back: no release figures"
end
if guard = 1
  let settle = 100
  let dead = 4
end
if (ok = 1) | (guard = 1)
  echo "settle_pct = $&settle"
  echo "dead_outputs = $&dead"
else
  echo "startup: the outputs did not settle by the end; no figure is printed"
end
.endc
