well_cap: p-well to deep n-well capacitance of the REF, REF9 and NG wells (kit diode_pw2dn, .ac)
* Design review R18, R35; make well-caps passes the islands' areas (um2) and perimeters (um): the
* array's REF and REF9, the start-up's NG island (ngs), the core's NG well (ng, an estimate)
.param a_ref=4280 p_ref=268 a_r9=757 p_r9=131 a_ng=2176 p_ng=320 a_ngs=172 p_ngs=54
.param vrev=0.45                 $ reverse bias: VDD less a gate line's 0.25 to 0.35 V at 0.7 to 0.8 V
Vdn dn 0 DC {vdd} AC 1
Vref wref 0 DC {vdd-vrev}
Xref wref dn sky130_fd_pr__model__parasitic__diode_pw2dn area={a_ref} perim={p_ref}
Vr9 wr9 0 DC {vdd-vrev}
Xr9 wr9 dn sky130_fd_pr__model__parasitic__diode_pw2dn area={a_r9} perim={p_r9}
Vng wng 0 DC {vdd-vrev}
Xng wng dn sky130_fd_pr__model__parasitic__diode_pw2dn area={a_ng} perim={p_ng}
Vngs wngs 0 DC {vdd-vrev}
Xngs wngs dn sky130_fd_pr__model__parasitic__diode_pw2dn area={a_ngs} perim={p_ngs}
.ac lin 1 1k 1k
.control
run
let w = 2 * pi * 1e3
let c_ref_ff = 1e15 * abs(imag(i(vref))) / w
let c_ref9_ff = 1e15 * abs(imag(i(vr9))) / w
let c_ng_ff = 1e15 * abs(imag(i(vng))) / w
let c_ngs_ff = 1e15 * abs(imag(i(vngs))) / w
echo "c_ref_ff = $&c_ref_ff"
echo "c_ref9_ff = $&c_ref9_ff"
echo "c_ng_ff = $&c_ng_ff"
echo "c_ngs_ff = $&c_ngs_ff"
.endc
.end
