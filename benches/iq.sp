bodytied-biasgen quiescent-current bench: low range, supply current less delivered output current
* Row iq_lo: VSS return less the four outputs, checked against VDD; Design notes, Bench harness.

.include netlist/biasgen.spice

* ---- times (tune to the circuit's settling; every window is a parameter)
.param tramp=10u                $ supply ramp, 0 to vdd
.param t_end=100u               $ end of the run (low range throughout)
.param t_avg=5u                 $ averaging window at the end
.param t_chk=10u                $ settledness: the same window this much earlier
.param vout=0.5                 $ compliance source, V
.param inom_lo=200n            $ an output outside 0.5 to 1.5 x fails (design review R8)

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* ---- RANGE held low (0 V) through 1 kOhm
Vrng rsrc 0 0
Rrng rsrc rng 1k

Xdut vdd vss rng out1 out2 out3 out4 biasgen
* ---- the VSS pin's return current, measured: i(Vgnd) flows from vss to ground
Vgnd vss 0 0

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

.csparam t_end={t_end} t_avg={t_avg} t_chk={t_chk} inom_lo={inom_lo}
* gear against point-to-point ringing; reltol 1e-4 resolves the 0.1 % settled check; uic: power-up from 0 V
.options method=gear reltol=1e-4
.save i(vc1) i(vc2) i(vc3) i(vc4) i(vgnd) i(vsup)
.tran 50n {t_end} uic

.control
run
* a run cut short gives no figure
let tlast = time[length(time) - 1]
if tlast < t_end * 0.999
  echo "iq: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
let iqt = i(vgnd) - ik1 - ik2 - ik3 - ik4
let iddt = -i(vsup)
let ta = t_end - t_avg
let tb = t_end - t_chk - t_avg
let tc = t_end - t_chk
let ok = 1
let guard = 0
let k = 1
while k < 5
  set kk = "$&k"
  meas tran mf_{$kk} avg ik{$kk} from=$&ta to=$&t_end > /dev/null
  meas tran mc_{$kk} avg ik{$kk} from=$&tb to=$&tc > /dev/null
  let ifin = mf_{$kk}
  let ichk = mc_{$kk}
  let v = ifin * 1e9
  echo "i{$kk}_lo_na = $&v"
  if abs(ifin - ichk) > 1e-3 * abs(ifin)
    let ok = 0
    echo "iq: output {$kk} reads $&ifin against $&ichk A t_chk earlier: not settled"
  end
  if (ifin < 0.5 * inom_lo) | (ifin > 1.5 * inom_lo)
    let guard = 1
  end
  let k = k + 1
end
meas tran mf_iq avg iqt from=$&ta to=$&t_end > /dev/null
meas tran mc_iq avg iqt from=$&tb to=$&tc > /dev/null
meas tran mf_idd avg iddt from=$&ta to=$&t_end > /dev/null
let iq = mf_iq
let idd = mf_idd
if abs(iq - mc_iq) > 1e-3 * abs(iq)
  let ok = 0
  echo "iq: the quiescent current reads $&iq against $&mc_iq A t_chk earlier: not settled"
end
if abs(iq - idd) > 1e-2 * abs(iq) + 1e-9
  let ok = 0
  echo "iq: VSS return less outputs ($&iq A) and VDD current ($&idd A) disagree"
end
let iq_ua = iq * 1e6
let idd_ua = idd * 1e6
if guard = 1
  let iq_ua = 99
end
if (ok = 1) | (guard = 1)
  echo "iq_ua = $&iq_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "iq: no figure is printed"
end
.endc
