bodytied-biasgen dropout bench: powered and settled, the supply drops out and returns, five times
* Row dropout_settle (signoff/biasgen.toml, the project's own; architecture, Restart after a supply
* dropout; design review R32, R37). A ramp after a dropout is a supply ramp: every output within 2 %
* of its settled value 20 us after each return's end, whatever the dropout left on the nodes.

.include netlist/biasgen.spice

* ---- the at grid's parameters (sign-off sets them; these defaults serve a run by hand)
.param trise=10u hi_range=0      $ every ramp up (the cold start's and each return) takes trise
* ---- the cases, in order: fall time, time held at the bottom, bottom level
* 1: the review's case (1 us fall, 5 us at 0 V); 2: the shortest dropout, a fast fall (0.5 us at
* 0 V); 3: a slow fall and a long dropout; 4: a 50 us dip to 0.3 V; 5: a short dip to 0.4 V
.param tf1=1u   toff1=5u   vl1=0
.param tf2=0.1u toff2=0.5u vl2=0
.param tf3=10u  toff3=50u  vl3=0
.param tf4=1u   toff4=50u  vl4=0.3
.param tf5=1u   toff5=2u   vl5=0.4
* ---- times (every window is a parameter)
.param t_set=100u                $ settling after the cold start, before the first dropout
.param t_judge=20u               $ the row's instant, after a return's end
.param t_gap=80u                 $ after a case's instant, before the next dropout: settles again
.param t_avg=2u                  $ averaging window of a settled value
.param t_chk=10u                 $ settledness: the same window this much earlier
.param n_x=1.3                   $ X in n UT: it drives XSW's gate (lvt, n about 1.3)
.param n_dt=1.15                 $ the core's DT lvt 1x side on NG, as in the start-up bench
.param vout=0.5                  $ compliance source, V
.param inom={200n*(1+9*hi_range)}  $ an output outside 0.5 to 1.5 x fails (design review R8)
* ---- the supply's corners: cold ramp, then case k from td<k> (its fall) to tj<k> (its instant)
.param td1={trise+t_set}
.param tj1={td1+tf1+toff1+trise+t_judge}
.param td2={tj1+t_gap}
.param tj2={td2+tf2+toff2+trise+t_judge}
.param td3={tj2+t_gap}
.param tj3={td3+tf3+toff3+trise+t_judge}
.param td4={tj3+t_gap}
.param tj4={td4+tf4+toff4+trise+t_judge}
.param td5={tj4+t_gap}
.param tj5={td5+tf5+toff5+trise+t_judge}
.param t_end={tj5+t_gap}

* ---- supply through a real source impedance
Vsup vsrc 0 PWL(0 0 {trise} {vdd}
+ {td1} {vdd} {td1+tf1} {vl1} {td1+tf1+toff1} {vl1} {td1+tf1+toff1+trise} {vdd}
+ {td2} {vdd} {td2+tf2} {vl2} {td2+tf2+toff2} {vl2} {td2+tf2+toff2+trise} {vdd}
+ {td3} {vdd} {td3+tf3} {vl3} {td3+tf3+toff3} {vl3} {td3+tf3+toff3+trise} {vdd}
+ {td4} {vdd} {td4+tf4} {vl4} {td4+tf4+toff4} {vl4} {td4+tf4+toff4+trise} {vdd}
+ {td5} {vdd} {td5+tf5} {vl5} {td5+tf5+toff5} {vl5} {td5+tf5+toff5+trise} {vdd})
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

.csparam trise={trise} t_judge={t_judge} t_end={t_end} t_avg={t_avg} t_chk={t_chk} inom={inom}
.csparam n_x={n_x} n_dt={n_dt} vdd_set={vdd}
.csparam td1={td1} td2={td2} td3={td3} td4={td4} td5={td5}
.csparam tj1={tj1} tj2={tj2} tj3={tj3} tj4={tj4} tj5={tj5}
.csparam tf1={tf1} tf2={tf2} tf3={tf3} tf4={tf4} tf5={tf5}
.csparam toff1={toff1} toff2={toff2} toff3={toff3} toff4={toff4} toff5={toff5}
* as the start-up bench: gear, reltol 1e-4, power-up from 0 V, the instant judged is a sample (the
* step ceiling of a 1 ms return is 1 us, the supply moving 0.7 mV a step: settle_pct within 0.0005
* points of a 100 ns run at slow_cold and sf_cold, at a seventh of the time; X, read at an interpolated
* instant of a slow return, moves by some 3 n UT, and its budget is read on the 10 us returns)
.options method=gear reltol=1e-4
.save i(vc1) i(vc2) i(vc3) i(vc4) v(vdd) v(xdut.ng) v(xdut.xsu.x) v(xdut.xsu.k)
.param t_max={max(100n, trise/1000)}  $ step ceiling: 100 ns, or a thousandth of a slow return
.tran 100n {t_end} 0 {t_max} uic

.control
run
* a run cut short gives no figure
let tlast = time[length(time) - 1]
if tlast < t_end * 0.999
  echo "dropout: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
let ut = 8.617333e-5 * ($temp + 273.15)
let khalf = 0.5 * vdd_set
* X's level in the cold start as the supply rises through 0.6 of its set value, before the core
* wakes (the reference of design review R37), and X's highest point
let vx = 0.6 * vdd_set
meas tran mx_cold when v(vdd)=$&vx rise=1 > /dev/null
meas tran mxc find v(xdut.xsu.x) at=mx_cold > /dev/null
meas tran mxp_cold max v(xdut.xsu.x) from=0 to=$&td1 > /dev/null
let xcold = mxc
let v = xcold * 1e3
echo "x_cold_mv = $&v"
let v = mxp_cold * 1e3
echo "x_cold_peak_mv = $&v"
let ok = 1
let guard = 0
let dead = 0
let settle = 0
let xworst = 0
let nokick = 0
let c = 1
while c < 6
  set cc = "$&c"
  let tdown = td{$cc}
  let tj = tj{$cc}
  let tret = tdown + tf{$cc} + toff{$cc}
  let ta = tdown - t_avg
  let tb = tdown - t_chk - t_avg
  let tc = tdown - t_chk
  let wc = 0
  let k = 1
  while k < 5
    set kk = "$&k"
    * the settled value: the mean just before the dropout, moving under 0.1 % against t_chk earlier
    meas tran mpre_{$cc}_{$kk} avg ik{$kk} from=$&ta to=$&tdown > /dev/null
    meas tran mchk_{$cc}_{$kk} avg ik{$kk} from=$&tb to=$&tc > /dev/null
    meas tran mj_{$cc}_{$kk} find ik{$kk} at=$&tj > /dev/null
    let ipre = mpre_{$cc}_{$kk}
    let ichk = mchk_{$cc}_{$kk}
    let ij = mj_{$cc}_{$kk}
    if abs(ipre - ichk) > 1e-3 * abs(ipre)
      let ok = 0
      echo "dropout: case {$cc} output {$kk} reads $&ipre against $&ichk A t_chk earlier: not settled before the dropout"
    end
    if ipre < 0.1 * inom
      let dead = dead + 1
    end
    if (ipre < 0.5 * inom) | (ipre > 1.5 * inom)
      let guard = 1
    else
      let d = 100 * abs(ij - ipre) / ipre
      if d > wc
        let wc = d
      end
    end
    let k = k + 1
  end
  echo "d{$cc}_settle_pct = $&wc"
  if wc > settle
    let settle = wc
  end
  * the start-up on the return (design review R37): K above half the supply at any time from the
  * return's start to the instant judged (1: the kick ran), and X as the supply rises through 0.6 of
  * its set value against the cold start's, in n UT; both are held where the dropout stopped the
  * core: NG, the gate of its 1x side (a DT diode whose source is at VSS), more than n UT ln 100
  * below its settled value at the instant the supply starts to return, a hundredth of the core's
  * current (the re-arm fires there; a core left at a few per cent by a shallow dip restarts by itself)
  meas tran mng_{$cc} avg v(xdut.ng) from=$&ta to=$&tdown > /dev/null
  meas tran mlow_{$cc} find v(xdut.ng) at=$&tret > /dev/null
  meas tran mk_{$cc} max v(xdut.xsu.k) from=$&tret to=$&tj > /dev/null
  meas tran mx_{$cc} max v(xdut.xsu.x) from=$&tret to=$&tj > /dev/null
  meas tran mtx_{$cc} when v(vdd)=$&vx rise=1 td=$&tret > /dev/null
  let tx = mtx_{$cc}
  meas tran mxr_{$cc} find v(xdut.xsu.x) at=$&tx > /dev/null
  let ngpre = mng_{$cc}
  let nglow = mlow_{$cc}
  let kmax = mk_{$cc}
  let xmax = mx_{$cc}
  let xrise = mxr_{$cc}
  let v = (nglow - ngpre) / (n_dt * ut)
  echo "d{$cc}_core_nut = $&v"
  let stopped = 0
  if v < -4.60517
    let stopped = 1
  end
  let kick = 0
  if kmax > khalf
    let kick = 1
  end
  echo "d{$cc}_stopped = $&stopped"
  echo "d{$cc}_kick = $&kick"
  let v = xmax * 1e3
  echo "d{$cc}_x_peak_mv = $&v"
  let v = xrise * 1e3
  echo "d{$cc}_x_mv = $&v"
  let v = (xrise - xcold) / (n_x * ut)
  echo "d{$cc}_x_nut = $&v"
  if stopped = 1
    if kick = 0
      let nokick = nokick + 1
    end
    if abs(v) > abs(xworst)
      let xworst = v
    end
  end
  let c = c + 1
end
* the end: back at the last settled value (the tail after the last case)
let ta = t_end - t_avg
let k = 1
while k < 5
  set kk = "$&k"
  meas tran mend_{$kk} avg ik{$kk} from=$&ta to=$&t_end > /dev/null
  let iend = mend_{$kk}
  if (iend < 0.5 * inom) | (iend > 1.5 * inom)
    let guard = 1
  end
  if iend < 0.1 * inom
    let dead = dead + 1
  end
  let v = iend * 1e9
  echo "i{$kk}_end_na = $&v"
  let k = k + 1
end
* over the cases that stopped the core: X's worst distance from its cold-start level, and how
* many returned with no kick
echo "x_worst_nut = $&xworst"
echo "no_kick_cases = $&nokick"
if guard = 1
  let settle = 100
end
if (ok = 1) | (guard = 1)
  echo "settle_pct = $&settle"
  echo "dead_outputs = $&dead"
else
  echo "dropout: an output did not settle before a dropout; no figure is printed"
end
.endc
