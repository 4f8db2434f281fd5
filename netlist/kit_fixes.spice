* kit_fixes: sky130_fd_pr__res_xhigh_po with its temperature coefficient and thermal noise restored.
* res_xhigh_po_tc, the kit's subckt with only its body changed (Design notes, Resistor fix).

.subckt res_xhigh_po_tc r0 r1 sub mult=1
+ w=1 l=1
* Effective length and width
.param leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
* Resistor voltco fitting parameters
+ bp2 = -0.1228
+ bq2 = 1.304
+ bp22 = -0.2874
+ bp23 = 0.5252
* Substrate voltco fitting parameters
+ sub1 = 1.2
+ sub2 = 41.26e-3
+ sub3 = 8.697e-3
+ sub4 = 24
+ sub5 = 39.86
* Resistor head and body scalable equation (the last term for w < 0.69 current crowding)
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+ Efac = {1/leff*(1+bp22/w+bp23*min(0.2,leff-0.5)*log(leff/w))}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5

* the kit's body, times the card's TC polynomial (temper is live in the B-source ngspice makes)
rbody t1 t2 resbody r = {rbody*(1+(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25)+2.7e-6*(temper-25)**2)*
+ (1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*
+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }

* the body's 4kT/R: rnoise, shorted by vnoise, carries no current; fnoise copies its noise across
rnoise nz sub resbody r = {rbody}
vnoise nz sub 0
fnoise t1 t2 vnoise 1

.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends res_xhigh_po_tc
