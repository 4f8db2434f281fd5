bodytied-biasgen function bench: supply ramp, RANGE low, high, low; worst output error
* Rows function_tt, function_all, vdd_0v6; figures and harness: Design notes, Bench harness.

.include netlist/biasgen.spice

* ---- times (tune to the circuit's settling; every window is a parameter)
.param tramp=10u                $ supply ramp, 0 to vdd
.param t_up=110u                $ RANGE rising edge (end of the first low phase)
.param t_dn=180u                $ RANGE falling edge (end of the high phase)
.param t_end=270u               $ end of the second low phase
.param t_avg=2u                 $ averaging window at the end of each phase
.param t_chk=10u                $ settledness: the same window this much earlier
.param vout=0.5                 $ compliance source, V
.param inom_lo=200n inom_hi=2u   $ an output outside 0.5 to 1.5 x fails (design review R8)

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* ---- RANGE: 10 ns edges between 0 and vdd, through 1 kOhm
Vrng rsrc 0 PWL(0 0 {t_up} 0 {t_up+10n} {vdd} {t_dn} {vdd} {t_dn+10n} 0)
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

.csparam t_up={t_up} t_dn={t_dn} t_end={t_end} t_avg={t_avg} t_chk={t_chk}
.csparam inom_lo={inom_lo} inom_hi={inom_hi}
* gear against point-to-point ringing; reltol 1e-4 resolves the 0.1 % settled check; uic: power-up from 0 V
.options method=gear reltol=1e-4
.save i(vc1) i(vc2) i(vc3) i(vc4)
.tran 50n {t_end} uic

.control
run
* a run cut short gives no figure
let tlast = time[length(time) - 1]
if tlast < t_end * 0.999
  echo "function: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
let tend1 = t_up
let tend2 = t_dn
let tend3 = t_end
let inomp = vector(3)
let inomp[0] = inom_lo
let inomp[1] = inom_hi
let inomp[2] = inom_lo
let isett = vector(12)
let ok = 1
let err = 0
let guard = 0
let p = 0
* ---- settled value of each output in each phase, with its settledness check
while p < 3
  if p = 0
    let te = tend1
    set ph = lo
  end
  if p = 1
    let te = tend2
    set ph = hi
  end
  if p = 2
    let te = tend3
    set ph = lo2
  end
  let ta = te - t_avg
  let tb = te - t_chk - t_avg
  let tc = te - t_chk
  let k = 1
  while k < 5
    set kk = "$&k"
    meas tran mf_{$ph}_{$kk} avg ik{$kk} from=$&ta to=$&te > /dev/null
    meas tran mc_{$ph}_{$kk} avg ik{$kk} from=$&tb to=$&tc > /dev/null
    let ifin = mf_{$ph}_{$kk}
    let ichk = mc_{$ph}_{$kk}
    let isett[4*p + k - 1] = ifin
    if abs(ifin - ichk) > 1e-3 * abs(ifin)
      let ok = 0
      echo "function: output {$kk} of phase $ph reads $&ifin against $&ichk A t_chk earlier: not settled"
    end
    let rel = abs(ifin / inomp[p] - 1) * 100
    if rel > err
      let err = rel
    end
    if (ifin < 0.5 * inomp[p]) | (ifin > 1.5 * inomp[p])
      let guard = 1
    end
    let k = k + 1
  end
  let p = p + 1
end
if guard = 1
  let err = 100
end
* ---- settling after each RANGE edge: last instant outside 2 % of the phase's settled value
let sup = 0
let sdn = 0
let k = 1
while k < 5
  let ihi = isett[4 + k - 1]
  let ilo2 = isett[8 + k - 1]
  set kk = "$&k"
  let outhi = (abs(ik{$kk} / ihi - 1) gt 0.02) * (time gt t_up) * (time le t_dn)
  let outlo = (abs(ik{$kk} / ilo2 - 1) gt 0.02) * (time gt t_dn) * (time le t_end)
  let lastup = vecmax(outhi * time) - t_up
  let lastdn = vecmax(outlo * time) - t_dn
  if lastup > sup
    let sup = lastup
  end
  if lastdn > sdn
    let sdn = lastdn
  end
  let k = k + 1
end
* ---- report
let k = 1
while k < 5
  set kk = "$&k"
  let v = isett[k - 1] * 1e9
  echo "i{$kk}_lo_na = $&v"
  let v = isett[4 + k - 1] * 1e9
  echo "i{$kk}_hi_na = $&v"
  let v = isett[8 + k - 1] * 1e9
  echo "i{$kk}_lo2_na = $&v"
  let k = k + 1
end
let sup_us = sup * 1e6
let sdn_us = sdn * 1e6
echo "range_up_settle_us = $&sup_us"
echo "range_dn_settle_us = $&sdn_us"
if (ok = 1) | (guard = 1)
  echo "err_pct = $&err"
else
  echo "function: a phase did not settle; err_pct is not printed"
end
.endc
