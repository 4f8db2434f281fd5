bodytied-biasgen accuracy bench: settled output currents in both ranges, worst error from nominal
* Rows iout_lo, iout_hi; one run for both ranges; figures: Design notes, Bench harness.

.include netlist/biasgen.spice

* ---- times (tune to the circuit's settling; every window is a parameter)
.param tramp=10u                $ supply ramp, 0 to vdd
.param t_up=110u                $ RANGE rising edge (end of the low-range phase)
.param t_end=170u               $ end of the high-range phase
.param t_avg=2u                 $ averaging window at the end of each phase
.param t_chk=10u                $ settledness: the same window this much earlier
.param vout=0.5                 $ compliance source, V
.param inom_lo=200n inom_hi=2u   $ an output outside 0.5 to 1.5 x fails (design review R8)

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* ---- RANGE: low, then high with a 10 ns edge, through 1 kOhm
Vrng rsrc 0 PWL(0 0 {t_up} 0 {t_up+10n} {vdd})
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

.csparam t_up={t_up} t_end={t_end} t_avg={t_avg} t_chk={t_chk}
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
  echo "accuracy: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
let p = 0
* ---- phase 0: low range, ends at t_up; phase 1: high range, ends at t_end
while p < 2
  if p = 0
    let te = t_up
    let inom = inom_lo
    set ph = lo
  else
    let te = t_end
    let inom = inom_hi
    set ph = hi
  end
  let ta = te - t_avg
  let tb = te - t_chk - t_avg
  let tc = te - t_chk
  let err = 0
  let guard = 0
  let ok = 1
  let k = 1
  while k < 5
    set kk = "$&k"
    meas tran mf_{$ph}_{$kk} avg ik{$kk} from=$&ta to=$&te > /dev/null
    meas tran mc_{$ph}_{$kk} avg ik{$kk} from=$&tb to=$&tc > /dev/null
    let ifin = mf_{$ph}_{$kk}
    let ichk = mc_{$ph}_{$kk}
    let v = ifin * 1e9
    echo "i{$kk}_{$ph}_na = $&v"
    if abs(ifin - ichk) > 1e-3 * abs(ifin)
      let ok = 0
      echo "accuracy: output {$kk} of the $ph range reads $&ifin against $&ichk A t_chk earlier: not settled"
    end
    let rel = abs(ifin / inom - 1) * 100
    if rel > err
      let err = rel
    end
    if (ifin < 0.5 * inom) | (ifin > 1.5 * inom)
      let guard = 1
    end
    let k = k + 1
  end
  if guard = 1
    let err = 100
  end
  if (ok = 1) | (guard = 1)
    echo "err_{$ph}_pct = $&err"
  else
    echo "accuracy: the $ph range did not settle; err_{$ph}_pct is not printed"
  end
  let p = p + 1
end
.endc
