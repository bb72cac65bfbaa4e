SYLNA OTA cell DC margins: vds - vdsat of every device, with the real bias, trim and vcm
.param code=6
vdd vdd 0 {vdd}

* static trim code
vt0 trim0 0 {vdd*(code-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*floor(code/8)}

xbias vdd 0 vcm itrim isq iptat bias
xtrim vdd 0 trim0 trim1 trim2 trim3 0 itrim itail t_in t_tia trim
xlines vdd 0 0 run itail vbp vbn_s vbp_s vbpc vbnc ota_bias

* one OTA with a +1 and a -1 copy, inputs and outputs held at vcm
xota vdd 0 vcm vcm itail vbp vbpc vbnc gn1 gn2 gp1 gp2 ota
xplus vdd 0 oplus gp2 gn1 vbpc vbnc ota_output
xminus vdd 0 ominus gp1 gn2 vbpc vbnc ota_output
eplus oplus 0 vcm 0 1
eminus ominus 0 vcm 0 1

* loads for the other trim outputs
xload_in t_in t_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xload_tia t_tia t_tia 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
op
print v(vcm) v(itail) v(vbp) v(vbpc) v(vbnc)
let xota_xm1_mv = 1000*(abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm2_mv = 1000*(abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm6_mv = 1000*(abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm7_mv = 1000*(abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm12_mv = 1000*(abs(@m.xota.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm12.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm15_mv = 1000*(abs(@m.xota.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm15.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm18_mv = 1000*(abs(@m.xota.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm18.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm19_mv = 1000*(abs(@m.xota.xm19.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm19.msky130_fd_pr__pfet_01v8[vdsat]))
let xplus_xm1_mv = 1000*(abs(@m.xplus.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xplus.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let xplus_xm2_mv = 1000*(abs(@m.xplus.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xplus.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let xminus_xm1_mv = 1000*(abs(@m.xminus.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xminus.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let xminus_xm2_mv = 1000*(abs(@m.xminus.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xminus.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let xota_xm3_mv = 1000*(abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm4_mv = 1000*(abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm5_mv = 1000*(abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm8_mv = 1000*(abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm9_mv = 1000*(abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm10_mv = 1000*(abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm11_mv = 1000*(abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm13_mv = 1000*(abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm14_mv = 1000*(abs(@m.xota.xm14.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm16_mv = 1000*(abs(@m.xota.xm16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm16.msky130_fd_pr__nfet_01v8[vdsat]))
let xota_xm17_mv = 1000*(abs(@m.xota.xm17.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm17.msky130_fd_pr__nfet_01v8[vdsat]))
let xplus_xm3_mv = 1000*(abs(@m.xplus.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xplus.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let xplus_xm4_mv = 1000*(abs(@m.xplus.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xplus.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
let xminus_xm3_mv = 1000*(abs(@m.xminus.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xminus.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let xminus_xm4_mv = 1000*(abs(@m.xminus.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xminus.xm4.msky130_fd_pr__nfet_01v8[vdsat]))
print xota_xm1_mv xota_xm2_mv xota_xm6_mv xota_xm7_mv xota_xm12_mv xota_xm15_mv xota_xm18_mv xota_xm19_mv xplus_xm1_mv xplus_xm2_mv xminus_xm1_mv xminus_xm2_mv xota_xm3_mv xota_xm4_mv xota_xm5_mv xota_xm8_mv xota_xm9_mv xota_xm10_mv xota_xm11_mv xota_xm13_mv xota_xm14_mv xota_xm16_mv xota_xm17_mv xplus_xm3_mv xplus_xm4_mv xminus_xm3_mv xminus_xm4_mv
compose margins values $&xota_xm1_mv $&xota_xm2_mv $&xota_xm6_mv $&xota_xm7_mv $&xota_xm12_mv $&xota_xm15_mv $&xota_xm18_mv $&xota_xm19_mv $&xplus_xm1_mv $&xplus_xm2_mv $&xminus_xm1_mv $&xminus_xm2_mv $&xota_xm3_mv $&xota_xm4_mv $&xota_xm5_mv $&xota_xm8_mv $&xota_xm9_mv $&xota_xm10_mv $&xota_xm11_mv $&xota_xm13_mv $&xota_xm14_mv $&xota_xm16_mv $&xota_xm17_mv $&xplus_xm3_mv $&xplus_xm4_mv $&xminus_xm3_mv $&xminus_xm4_mv
let min_margin_mv = vecmin(margins)
print min_margin_mv
.endc
.end
