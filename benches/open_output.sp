bodytied-biasgen open-output bench: OUT4 at 0 V, the other outputs' shift, low range then high
* Design review R12; no row (make crossings, 70 C corners); figures: Design notes, Bench harness.

.include netlist/biasgen.spice

* ---- times (every window is a parameter)
.param tramp=10u                $ supply ramp, 0 to vdd
.param tset_lo=100u             $ low range, all at 0.5 V, after the ramp
.param topen_lo=60u             $ low range, OUT4 at 0 V
.param tset_hi=60u              $ high range, all at 0.5 V, after the RANGE edge
.param topen_hi=40u             $ high range, OUT4 at 0 V
.param tedge=100n               $ edge of OUT4's source
.param t1={tramp+tset_lo}       $ OUT4 to 0 V, low range
.param t2={t1+tedge+topen_lo}   $ RANGE high, OUT4 back to 0.5 V
.param t3={t2+tedge+tset_hi}    $ OUT4 to 0 V, high range
.param t_end={t3+tedge+topen_hi}
.param t_avg=2u                 $ averaging window at the end of each phase
.param t_chk=10u                $ settledness: the same window this much earlier
.param vout=0.5 vopen=0         $ compliance source; OUT4's source when left at ground
.param inom_lo=200n inom_hi=2u

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* ---- RANGE low, then high at t2 (10 ns edge), through 1 kOhm
Vrng rsrc 0 PWL(0 0 {t2} 0 {t2+10n} {vdd})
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
* OUT4: 0.5 V, 0 V from t1, 0.5 V again from t2, 0 V from t3
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 PWL(0 {vout} {t1} {vout} {t1+tedge} {vopen} {t2} {vopen} {t2+tedge} {vout}
+ {t3} {vout} {t3+tedge} {vopen})

.csparam t1={t1} t2={t2} t3={t3} t_end={t_end} t_avg={t_avg} t_chk={t_chk}
.csparam inom_lo={inom_lo} inom_hi={inom_hi}
* gear: the trapezoidal rule rings point to point in the pin currents; reltol 1e-5 resolves the
* 0.1 % settledness check and shifts of 0.01 %. uic: the run starts from the discharged circuit
* at 0 V supply.
.options method=gear reltol=1e-5
.save i(vc1) i(vc2) i(vc3) i(vc4) v(out4)
.tran 50n {t_end} uic

.control
run
* a run cut short gives no figure
let tlast = time[length(time) - 1]
if tlast < t_end * 0.999
  echo "open_output: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
* phases: 0 low all at 0.5 V, 1 low OUT4 at 0 V, 2 high all at 0.5 V, 3 high OUT4 at 0 V
let tendp = vector(4)
let tendp[0] = t1
let tendp[1] = t2
let tendp[2] = t3
let tendp[3] = t_end
let inomp = vector(4)
let inomp[0] = inom_lo
let inomp[1] = inom_lo
let inomp[2] = inom_hi
let inomp[3] = inom_hi
let isett = vector(16)
let okr = vector(2)
let okr[0] = 1
let okr[1] = 1
let guardr = vector(2)
let guardr[0] = 0
let guardr[1] = 0
let p = 0
while p < 4
  if p = 0
    set ph = lo
  end
  if p = 1
    set ph = lo_open
  end
  if p = 2
    set ph = hi
  end
  if p = 3
    set ph = hi_open
  end
  let r = floor(p / 2)
  let te = tendp[p]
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
    let v = ifin * 1e9
    echo "i{$kk}_{$ph}_na = $&v"
* OUT4 at 0 V is printed only: it is neither judged nor checked for settling
    if (k < 4) | (p = 0) | (p = 2)
      if abs(ifin - ichk) > 1e-3 * abs(ifin)
        let okr[r] = 0
        echo "open_output: output {$kk} of phase $ph reads $&ifin against $&ichk A t_chk earlier: not settled"
      end
      if (ifin < 0.5 * inomp[p]) | (ifin > 1.5 * inomp[p])
        let guardr[r] = 1
        echo "open_output: output {$kk} of phase $ph reads $&ifin A, outside 0.5 to 1.5 x nominal"
      end
    end
    let k = k + 1
  end
  let p = p + 1
end
* ---- the pin of OUT4 at ground: its level at the end of each open phase, mV
let ta = t2 - t_avg
meas tran mv4_lo avg v(out4) from=$&ta to=$&t2 > /dev/null
let ta = t_end - t_avg
meas tran mv4_hi avg v(out4) from=$&ta to=$&t_end > /dev/null
let v = mv4_lo * 1e3
echo "v4_lo_open_mv = $&v"
let v = mv4_hi * 1e3
echo "v4_hi_open_mv = $&v"
* ---- shift of outputs 1 to 3, per range
let r = 0
while r < 2
  if r = 0
    set rn = lo
  end
  if r = 1
    set rn = hi
  end
  let shift = 0
  let k = 1
  while k < 4
    let iall = isett[8*r + k - 1]
    let iopen = isett[8*r + 4 + k - 1]
    let d = 100 * abs(iopen / iall - 1)
    if d > shift
      let shift = d
    end
    let k = k + 1
  end
  if guardr[r] = 1
    let shift = 100
  end
  if (okr[r] = 1) | (guardr[r] = 1)
    echo "shift_{$rn}_pct = $&shift"
  else
    echo "open_output: a phase of the $rn range did not settle; shift_{$rn}_pct is not printed"
  end
  let r = r + 1
end
.endc
