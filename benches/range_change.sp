range_change: the whole generator through both RANGE edges; settling of every output after each
* Row range_settle (signoff/range_sel.toml): range_sel drawn and extracted, its neighbours as
* schematics. The deck includes every block's schematic itself; the sign-off drops its own copy
* of range_sel and supplies the extracted one.

.include netlist/kit_fixes.spice
.include netlist/ptat_core.spice
.include netlist/startup.spice
.include netlist/range_sel.spice
.include netlist/mirror_array.spice
.include netlist/biasgen.spice

* ---- times (every window is a parameter)
.param tramp=10u                $ supply ramp, 0 to vdd
.param t_up=110u                $ RANGE rising edge (end of the first low phase)
.param t_dn=180u                $ RANGE falling edge (end of the high phase)
.param t_end=270u               $ end of the second low phase
.param t_avg=2u                 $ settled value: the average over this window at the end of a phase
.param t_chk=10u                $ settledness: the same window this much earlier, within 0.1 %
.param band=0.02                $ the row: within 2 % of the new settled value
.param vout=0.5                 $ compliance source, V
.param inom_lo=200n inom_hi=2u  $ an output outside 0.5 to 1.5 x nominal fails at once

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

.csparam t_up={t_up} t_dn={t_dn} t_end={t_end} t_avg={t_avg} t_chk={t_chk} band={band}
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
  echo "range_change: the transient stopped at $&tlast s"
  quit 1
end
let ik1 = -i(vc1)
let ik2 = -i(vc2)
let ik3 = -i(vc3)
let ik4 = -i(vc4)
* phase 1: high range after the rising edge; phase 2: low range after the falling edge
let tedge = vector(2)
let tedge[0] = t_up
let tedge[1] = t_dn
let tstop = vector(2)
let tstop[0] = t_dn
let tstop[1] = t_end
let inomp = vector(2)
let inomp[0] = inom_hi
let inomp[1] = inom_lo
let settle = vector(2)
let failed = 0
let p = 0
while p < 2
  let te = tstop[p]
  let ta = te - t_avg
  let tb = te - t_chk - t_avg
  let tc = te - t_chk
  * both windows inside the phase, or no figure: ngspice's meas reads 0 from a window off the run
  if (t_avg <= 0) | (tb <= tedge[p])
    echo "range_change: the averaging windows do not fit phase $&p"
    let failed = 1
  end
  let worst = 0
  let k = 1
  while k < 5
    set kk = "$&k"
    * a failed meas keeps its old value: preset a value no current can have, and refuse it
    let mf = -1
    let mc = -1
    meas tran mf avg ik{$kk} from=$&ta to=$&te > /dev/null
    meas tran mc avg ik{$kk} from=$&tb to=$&tc > /dev/null
    if (mf < 0) | (mc < 0)
      echo "range_change: the average of output {$kk} failed in phase $&p"
      let failed = 1
    end
    let ifin = mf
    let ichk = mc
    if (ifin < 0.5 * inomp[p]) | (ifin > 1.5 * inomp[p])
      * out of 0.5 to 1.5 x nominal: it never reached its range; the whole phase is the figure
      echo "range_change: output {$kk} settles at $&ifin A in phase $&p, outside 0.5 to 1.5 x nominal"
      let last = te - tedge[p]
    else
      if abs(ifin - ichk) > 1e-3 * abs(ifin)
        * not settled at the phase's end: no settled value to settle to; the whole phase is the figure
        echo "range_change: output {$kk} reads $&ifin A against $&ichk A t_chk earlier in phase $&p: not settled"
        let last = te - tedge[p]
      else
        * the last instant after the edge at which the output lies outside its band
        let outb = (abs(ik{$kk} / ifin - 1) gt band) * (time gt tedge[p]) * (time le te)
        let last = vecmax(outb * time) - tedge[p]
        if last < 0
          let last = 0
        end
      end
    end
    if last > worst
      let worst = last
    end
    let k = k + 1
  end
  let settle[p] = worst
  let p = p + 1
end
if failed = 1
  echo "range_change: a window or a measure failed; no figure is printed"
  quit 1
end
let up_us = settle[0] * 1e6
let dn_us = settle[1] * 1e6
let worst_us = up_us
if dn_us > up_us
  let worst_us = dn_us
end
echo "range_up_settle_us = $&up_us"
echo "range_dn_settle_us = $&dn_us"
echo "range_settle_us = $&worst_us"
.endc
