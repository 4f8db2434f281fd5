bodytied-biasgen line bench: output change for a supply step from 0.7 to 0.9 V, both ranges
* Rows line_lo, line_hi; phases A to D and figures: Design notes, Bench harness.

.include netlist/biasgen.spice

* ---- supply levels and times (tune to the circuit's settling; every window is a parameter)
.param vlo=0.7 vhi=0.9           $ the step's two supply levels, V
.param tramp=10u                 $ supply ramp, 0 to vdd (the only use of vdd: where it starts)
.param t_edge=10u                $ every later supply edge
.param t_a=120u                  $ end of phase A (low range, 0.7 V); B low 0.9, C high 0.7, D high 0.9
.param t_set_lo=80u              $ settling after the low-range step
.param t_set_hi=80u              $ settling after the range change, and after the high-range step
.param t_b={t_a+t_edge+t_set_lo}
.param t_c={t_b+t_edge+t_set_hi}
.param t_d={t_c+t_edge+t_set_hi}
.param t_avg=2u                  $ averaging window at the end of each phase
.param t_chk=10u                 $ settledness: the same window this much earlier
.param vout=0.5                  $ compliance source, V
.param inom_lo=200n inom_hi=2u  $ an output outside 0.5 to 1.5 x fails (design review R8)

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd} {tramp+t_edge} {vlo} {t_a} {vlo} {t_a+t_edge} {vhi}
+ {t_b} {vhi} {t_b+t_edge} {vlo} {t_c} {vlo} {t_c+t_edge} {vhi})
Rsup vsrc vdd 1
* ---- RANGE: the supply's level times a 0/1 control that rises at t_b (10 ns), through 1 kOhm
Vrctl rctl 0 PWL(0 0 {t_b} 0 {t_b+10n} 1)
Brng rsrc 0 V = V(vsrc) * V(rctl)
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

.csparam t_a={t_a} t_b={t_b} t_c={t_c} t_d={t_d} t_avg={t_avg} t_chk={t_chk}
.csparam inom_lo={inom_lo} inom_hi={inom_hi}
* gear against point-to-point ringing; reltol 1e-5 resolves changes of 1e-4; uic: power-up from 0 V
.options method=gear reltol=1e-5
.save i(vc1) i(vc2) i(vc3) i(vc4)
.tran 50n {t_d} uic

.control
run
* a run cut short gives no figure
let tlast = time[length(time) - 1]
if tlast < t_d * 0.999
  echo "line: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
* ---- settled value of each output at the end of each phase A, B, C, D
let isett = vector(16)
let okp = vector(4)
let gdp = vector(4)
let p = 0
while p < 4
  if p = 0
    let te = t_a
    let inom = inom_lo
    set ph = lo07
  end
  if p = 1
    let te = t_b
    let inom = inom_lo
    set ph = lo09
  end
  if p = 2
    let te = t_c
    let inom = inom_hi
    set ph = hi07
  end
  if p = 3
    let te = t_d
    let inom = inom_hi
    set ph = hi09
  end
  let ta = te - t_avg
  let tb = te - t_chk - t_avg
  let tc = te - t_chk
  let okp[p] = 1
  let gdp[p] = 0
  let k = 1
  while k < 5
    set kk = "$&k"
    meas tran mf_{$ph}_{$kk} avg ik{$kk} from=$&ta to=$&te > /dev/null
    meas tran mc_{$ph}_{$kk} avg ik{$kk} from=$&tb to=$&tc > /dev/null
    let ifin = mf_{$ph}_{$kk}
    let ichk = mc_{$ph}_{$kk}
    let isett[4*p + k - 1] = ifin
    let v = ifin * 1e9
    echo "i{$kk}_{$ph}_na = $&v"
    if abs(ifin - ichk) > 1e-3 * abs(ifin)
      let okp[p] = 0
      echo "line: output {$kk} of phase $ph reads $&ifin against $&ichk A t_chk earlier: not settled"
    end
    if (ifin < 0.5 * inom) | (ifin > 1.5 * inom)
      let gdp[p] = 1
    end
    let k = k + 1
  end
  let p = p + 1
end
* ---- worst change over the outputs for each range's up-step: A -> B (low), C -> D (high)
let r = 0
while r < 2
  if r = 0
    set rg = lo
  else
    set rg = hi
  end
  let dev = 0
  let k = 0
  while k < 4
    let i07 = isett[8*r + k]
    let i09 = isett[8*r + 4 + k]
    let d = 100 * abs(i09 - i07) / i07
    if d > dev
      let dev = d
    end
    let k = k + 1
  end
  if (gdp[2*r] > 0) | (gdp[2*r + 1] > 0)
    let dev = 100
  end
  if ((okp[2*r] > 0) & (okp[2*r + 1] > 0)) | (dev = 100)
    echo "dev_{$rg}_pct = $&dev"
  else
    echo "line: the $rg range did not settle; dev_{$rg}_pct is not printed"
  end
  let r = r + 1
end
.endc
