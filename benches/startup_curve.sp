startup_curve: the whole generator powering up from a 10 us and a 1 ms supply ramp, low range, waveforms
* No row: the datasheet's start-up curve (make startup-curve). Two transients, one a ramp; each writes
* the four output currents and VDD to a raw file in the run's folder, read by benches/startup_curve.py.
* Harness as benches/startup.sp (Design notes, Bench harness): supply from 0 through 1 Ohm, every node
* at 0 (uic), RANGE through 1 kOhm, each output 1 pF and a 0.5 V compliance source through 1 kOhm.

.include netlist/biasgen.spice

* ---- times: the 10 us ramp first; the second run sets tramp to 1 ms (alterparam)
.param tramp=10u
.param t_tail=150u               $ run on past the ramp's end: the record checks the last 10 us settled
.param t_end={tramp+t_tail}
.param vout=0.5                  $ compliance source, V

* ---- supply through a real source impedance, ramped from 0
Vsup vsrc 0 PWL(0 0 {tramp} {vdd})
Rsup vsrc vdd 1
* ---- RANGE low (held at VSS) through 1 kOhm
Vrng rsrc 0 0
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

* gear against point-to-point ringing, reltol 1e-4 as the start-up bench; tmax 100 ns for the 10 us
* ramp (a 2 % entry time read to 0.1 us), 1 us for the 1 ms ramp (ten samples in each 10 us window
* of the record); the 1 ms run is 1.15 ms long, its ramp and the same 150 us tail
.options method=gear reltol=1e-4
.save v(vdd) i(vc1) i(vc2) i(vc3) i(vc4)
.csparam t_end_10us={t_end}
.tran 100n {t_end} 0 100n uic

.control
shell rm -f startup_curve_10us.raw startup_curve_1ms.raw
run
* a run cut short writes no raw file, and the run fails
let tlast = time[length(time) - 1]
if tlast < t_end_10us * 0.999
  echo "startup_curve: the 10 us ramp's transient stopped at $&tlast s"
  quit 1
end
write startup_curve_10us.raw v(vdd) i(vc1) i(vc2) i(vc3) i(vc4)
* OUT1 and OUT4 at the end, nA, for signoff sim to print (benches/startup_curve.py reads the raw files)
let v = -1e9 * i(vc1)[length(time) - 1]
echo "i1_end_10us_na = $&v"
let v = -1e9 * i(vc4)[length(time) - 1]
echo "i4_end_10us_na = $&v"
alterparam tramp=1m
reset
tran 1u 1.15m 0 1u uic
let tlast = time[length(time) - 1]
if tlast < 1.15e-3 * 0.999
  echo "startup_curve: the 1 ms ramp's transient stopped at $&tlast s"
  quit 1
end
write startup_curve_1ms.raw v(vdd) i(vc1) i(vc2) i(vc3) i(vc4)
let v = -1e9 * i(vc1)[length(time) - 1]
echo "i1_end_1ms_na = $&v"
let v = -1e9 * i(vc4)[length(time) - 1]
echo "i4_end_1ms_na = $&v"
.endc
.end
