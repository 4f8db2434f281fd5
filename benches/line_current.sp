bodytied-biasgen line-current bench: junction current on each gate line against its feed
* Design review R2 to R4 (make review-lines; probes need --schematic); Design notes, Bench harness.

.include netlist/biasgen.spice
.param t_lo=120u t_end=220u
Vsup vsrc 0 PWL(0 0 10u {vdd})
Rsup vsrc vdd 1
Vrng rsrc 0 PWL(0 0 {t_lo} 0 {t_lo+10n} {vdd})
Rrng rsrc rng 1k
Xdut vdd 0 rng out1 out2 out3 out4 biasgen
Co1 out1 0 1p
Ro1 out1 c1 1k
Vc1 c1 0 0.5
Co2 out2 0 1p
Ro2 out2 c2 1k
Vc2 c2 0 0.5
Co3 out3 0 1p
Ro3 out3 c3 1k
Vc3 c3 0 0.5
Co4 out4 0 1p
Ro4 out4 c4 1k
Vc4 c4 0 0.5
.csparam t_lo={t_lo} t_end={t_end}
.save i(vc1) v(xdut.ref9) v(xdut.xarr.n1_0)
.save @m.xdut.xarr.xmf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xarr.xcr.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xarr.xbl0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb1_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb1_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb2_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb2_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb3_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb3_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xb4_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xb4_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbr7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbr7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xms0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xms0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xbl9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xbl9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xms1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xms1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xms2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xms2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xms3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xms3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xms4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xms4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcl9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcl9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc1_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc1_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc2_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc2_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc3_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc3_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_8.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xc4_9.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xc4_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xarr.xcr.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xarr.xcr.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_1.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_2.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_3.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_4.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_5.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_6.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
.save @m.xdut.xcore.xm2_7.msky130_fd_pr__nfet_01v8_lvt[ibs] @m.xdut.xcore.xm2_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
.tran 100n {t_end} uic

.control
run
let jref = 0 * time
let jref = jref + @m.xdut.xarr.xbl0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb1_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb1_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb2_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb2_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb3_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb3_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xb4_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xb4_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xbr7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbr7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref = jref + @m.xdut.xarr.xms0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xms0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = 0 * time
let jref9 = jref9 + @m.xdut.xarr.xbl1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xbl9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xbl9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xms1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xms1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xms2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xms2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xms3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xms3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jref9 = jref9 + @m.xdut.xarr.xms4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xms4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = 0 * time
let jcb = jcb + @m.xdut.xarr.xcl0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcl9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcl9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc1_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc1_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc2_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc2_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc3_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc3_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_8.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_8.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xc4_9.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xc4_9.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jcb = jcb + @m.xdut.xarr.xcr.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xarr.xcr.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = 0 * time
let jng = jng + @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_2.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_3.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_3.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_4.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_4.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_5.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_5.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_6.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_6.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jng = jng + @m.xdut.xcore.xm2_7.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xdut.xcore.xm2_7.msky130_fd_pr__nfet_01v8_lvt[ibd]
let ifol = @m.xdut.xarr.xmf.msky130_fd_pr__nfet_01v8_lvt[id]
let icr = @m.xdut.xarr.xcr.msky130_fd_pr__nfet_01v8_lvt[id]
let icore = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = -i(vc1)
let vref9 = v(xdut.ref9)
let vdsb = v(xdut.xarr.n1_0)
* ---- low range, settled
let tm = t_lo - 1u
let nu = 10
meas tran a_jref find jref at=tm
meas tran a_ifol find ifol at=tm
meas tran a_jref9 find jref9 at=tm
meas tran a_jcb find jcb at=tm
meas tran a_icr find icr at=tm
meas tran a_jng find jng at=tm
meas tran a_icore find icore at=tm
meas tran a_iout find iout at=tm
meas tran a_vref9 find vref9 at=tm
meas tran a_vdsb find vdsb at=tm
let jref_na = 1e9 * a_jref
let ifol_na = 1e9 * a_ifol
let jref_pct = 100 * a_jref / (a_iout / 10 * nu)
let jref9_na = 1e9 * a_jref9
let v_ref9_mv = 1000 * a_vref9
let jcb_na = 1e9 * a_jcb
let icr_na = 1e9 * a_icr
let jcb_pct = 100 * a_jcb / (a_jcb + a_icr)
let jng_na = 1e9 * a_jng
let jng_pct = 100 * a_jng / a_icore
let vds_bottom_mv = 1000 * a_vdsb
echo "jref_na_lo = $&jref_na"
echo "ifol_na_lo = $&ifol_na"
echo "jref_pct_lo = $&jref_pct"
echo "jref9_na_lo = $&jref9_na"
echo "v_ref9_mv_lo = $&v_ref9_mv"
echo "jcb_na_lo = $&jcb_na"
echo "icr_na_lo = $&icr_na"
echo "jcb_pct_lo = $&jcb_pct"
echo "jng_na_lo = $&jng_na"
echo "jng_pct_lo = $&jng_pct"
echo "vds_bottom_mv_lo = $&vds_bottom_mv"
* ---- high range, settled
let tm = t_end - 1u
let nu = 1
meas tran a_jref find jref at=tm
meas tran a_ifol find ifol at=tm
meas tran a_jref9 find jref9 at=tm
meas tran a_jcb find jcb at=tm
meas tran a_icr find icr at=tm
meas tran a_jng find jng at=tm
meas tran a_icore find icore at=tm
meas tran a_iout find iout at=tm
meas tran a_vref9 find vref9 at=tm
meas tran a_vdsb find vdsb at=tm
let jref_na = 1e9 * a_jref
let ifol_na = 1e9 * a_ifol
let jref_pct = 100 * a_jref / (a_iout / 10 * nu)
let jref9_na = 1e9 * a_jref9
let v_ref9_mv = 1000 * a_vref9
let jcb_na = 1e9 * a_jcb
let icr_na = 1e9 * a_icr
let jcb_pct = 100 * a_jcb / (a_jcb + a_icr)
let jng_na = 1e9 * a_jng
let jng_pct = 100 * a_jng / a_icore
let vds_bottom_mv = 1000 * a_vdsb
echo "jref_na_hi = $&jref_na"
echo "ifol_na_hi = $&ifol_na"
echo "jref_pct_hi = $&jref_pct"
echo "jref9_na_hi = $&jref9_na"
echo "v_ref9_mv_hi = $&v_ref9_mv"
echo "jcb_na_hi = $&jcb_na"
echo "icr_na_hi = $&icr_na"
echo "jcb_pct_hi = $&jcb_pct"
echo "jng_na_hi = $&jng_na"
echo "jng_pct_hi = $&jng_pct"
echo "vds_bottom_mv_hi = $&vds_bottom_mv"
.endc
.end
