res_tc: poly resistor temperature coefficients and thermal noise against the kit's model cards
* Design review R14 (make res-tc), at 0, 27, 70 C whatever the corner; Design notes, Bench harness.

* sizes of the PTAT core's resistor: xhigh_po 0.35/15.5, high_po 0.35/523
.include netlist/kit_fixes.spice
.param wx = 0.35 lx = 15.5 wh = 0.35 lh = 523

* the corrected device, res_xhigh_po_tc from netlist/kit_fixes.spice (included above), in series
* with res_high_po as in the core
.subckt res_tc_fixed x1 x2 c1 c2 c3
XRX x1 x2 0 res_xhigh_po_tc w={wx} l={lx}
XCX c1 c2 0 res_xhigh_po_tc w={wx} l={lx}
XCH c2 c3 0 sky130_fd_pr__res_high_po w={wh} l={lh}
.ends res_tc_fixed

* DC: 0.1 V across each resistor (the voltage coefficient is below 1e-5 there)
Xfix ax 0 ac bc 0 res_tc_fixed
XKX ak 0 0 sky130_fd_pr__res_xhigh_po w={wx} l={lx}
XRH ah 0 0 sky130_fd_pr__res_high_po w={wh} l={lh}
vx ax 0 0.1
vc ac 0 0.1
vk ak 0 0.1
vh ah 0 0.1

* noise: each resistor alone from a node to ground, fed by a 1 nA current source (ac 1)
Xnfix nx 0 0 0 0 res_tc_fixed
XNK nk 0 0 sky130_fd_pr__res_xhigh_po w={wx} l={lx}
XNH nh 0 0 sky130_fd_pr__res_high_po w={wh} l={lh}
inx 0 nx dc 1n ac 1
ink 0 nk dc 1n ac 1
inh 0 nh dc 1n ac 1

* the model cards' formulas (kit models_resistors.spice), at this corner's sheet parameters
* res_xhigh_po: two heads 188.2/(we + 1.41), tc -4.3e-4, -1.3e-5; body Rs leff/we,
* tc1 = -1.47e-3 - 5e-7 Rs, tc2 = 2.7e-6; both at tnom 25
.csparam xrs = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam xhead = {188.2/(wx-0.056+2*sw_polycd-0.0672*max(0.69-wx,0)+1.41)*sw_poly_head_res}
.csparam xbody = {sw_sky130_fd_pr__res_xhigh_po_rs*(lx-0.0592)/(wx-0.056+2*sw_polycd-0.0672*max(0.69-wx,0))}
* res_high_po: head 345.8312/(weff + 0.1558) with no TC; body Rs (l + 0.247)/weff,
* tc1 = 5.14e-4, tc2 = 1.22e-6 at tnom 30
.csparam hhead = {345.8312*sw_poly_head_res/(wh-0.001+sw_polycd*2e6-0.0672*max(0.69-wh,0)+2*sw_polycd+0.1558)}
.csparam hbody = {sw_sky130_fd_pr__res_high_po_rs*(lh+0.247)/(wh-0.001+sw_polycd*2e6-0.0672*max(0.69-wh,0)+2*sw_polycd)}

.control
* ngspice keeps each analysis's vectors in its own plot: values carried between them are variables
let tc1x = -1.47e-3 - 5e-7*xrs
foreach t 0 27 70
  set temp = $t
  op
  * every operating point must be sane: the body ends lie between the 0.1 V that drives them and 0
  foreach n xfix.xrx.t1 xfix.xrx.t2 xkx.t1 xkx.t2 xfix.xch.rb
    if v($n) < 0 or v($n) > 0.1
      set insane = $n
    end
  end
  if $?insane
    echo "res_tc: insane operating point at $t C on $insane"
    quit 1
  end
  * simulated resistances
  let r = 0.1/(-i(vx))
  set rx{$t} = "$&r"
  let r = 0.1/(-i(vc))
  set rc{$t} = "$&r"
  let r = 0.1/(-i(vk))
  set rk{$t} = "$&r"
  let r = 0.1/(-i(vh))
  set rh{$t} = "$&r"
  * the cards' values
  let dx = $t - 25
  let dh = $t - 30
  let c = 2*xhead*(1 - 4.3e-4*dx - 1.3e-5*dx*dx) + xbody*(1 + tc1x*dx + 2.7e-6*dx*dx)
  set cx{$t} = "$&c"
  let c = hhead + hbody*(1 + 5.14e-4*dh + 1.22e-6*dh*dh)
  set ch{$t} = "$&c"
end
* figures at 0 and 70 C against 27 C; worst_dev_pct is the largest |dev_pct| of the six
let worst = 0
foreach t 0 70
  if $t = 0
    set r = ( $rx0 $rh0 $rc0 $rk0 )
    set c = ( $cx0 $ch0 $cx0 )
    set ch = $ch0
  else
    set r = ( $rx70 $rh70 $rc70 $rk70 )
    set c = ( $cx70 $ch70 $cx70 )
    set ch = $ch70
  end
  let q = $r[1]/$rx27
  let k = $c[1]/$cx27
  let d = 100*(q/k - 1)
  echo "xhigh_ratio_{$t}c = $&q"
  echo "xhigh_card_{$t}c = $&k"
  echo "xhigh_dev_pct_{$t}c = $&d"
  let worst = max(worst, abs(d))
  let q = $r[2]/$rh27
  let k = $c[2]/$ch27
  let d = 100*(q/k - 1)
  echo "highpo_ratio_{$t}c = $&q"
  echo "highpo_card_{$t}c = $&k"
  echo "highpo_dev_pct_{$t}c = $&d"
  let worst = max(worst, abs(d))
  let q = $r[3]/$rc27
  let k = ($c[3] + $ch)/($cx27 + $ch27)
  let d = 100*(q/k - 1)
  echo "comp_ratio_{$t}c = $&q"
  echo "comp_card_{$t}c = $&k"
  echo "comp_dev_pct_{$t}c = $&d"
  let worst = max(worst, abs(d))
  let q = $r[4]/$rk27
  echo "xhigh_kit_ratio_{$t}c = $&q"
end
echo "worst_dev_pct = $&worst"
let d = 100*($rx27/$cx27 - 1)
echo "xhigh_abs_dev_pct = $&d"
let d = 100*($rh27/$ch27 - 1)
echo "highpo_abs_dev_pct = $&d"
let d = 100*($rc27/($cx27 + $ch27) - 1)
echo "comp_abs_dev_pct = $&d"
let q = ($rc27 - $rx27)/$rx27
echo "comp_highpo_over_xhigh = $&q"
echo "xhigh_sheet_ohm = $&xrs"
let q = tc1x*1e6
echo "xhigh_tc1_ppm = $&q"
* noise at 27 C: input-referred current density against sqrt(4kT/R)
set temp = 27
set nodes = ( nx nk nh )
set srcs = ( inx ink inh )
set rrs = ( $rx27 $rk27 $rh27 )
set figs = ( xhigh xhigh_kit highpo )
* noise_dev_pct: the larger |noise_ratio - 1| of the corrected xhigh_po and of high_po, in %
set nworst = 0
foreach k 1 2 3
  noise v($nodes[$k]) $srcs[$k] dec 1 1k 10k
  * the spectrum is the plot before the integrated one
  setplot previous
  let fa = inoise_spectrum[0]*1e15
  let ta = sqrt(4*1.380649e-23*300.15/$rrs[$k])*1e15
  let q = (fa/ta)^2
  echo "$figs[$k]_noise_fa = $&fa"
  echo "$figs[$k]_4ktr_fa = $&ta"
  echo "$figs[$k]_noise_ratio = $&q"
  if $k <> 2
    let n = max($nworst, 100*abs(q - 1))
    set nworst = "$&n"
  end
end
echo "noise_dev_pct = $nworst"
.endc
.end
