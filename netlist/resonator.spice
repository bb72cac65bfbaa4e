* SYLNA middle resonator: INT2, RES2, DIF2, C_L2, C_C2 and the test-mode cells

* In test mode DIF2's outputs to c2 and A2 are parked and two test outputs are switched in,
* INT2 to c2 and DIF2 to i2, so C_L2 and C_C2 close a two-integrator loop at gm/sqrt(C_L2*C_C2).
* Gating acts on mirror gates only. No switch sits in a normal-mode signal path.
.subckt resonator vdd vss i2 a2 c2 i1 a1 i3 a3 vcm vbn vbp vbpc vbnc run test_en iptat

* INT2: -i1 -A1 +i3 +A3, test +c2
xint2 vdd vss i2 vcm vbn vbp vbpc vbnc int2_gn1 int2_gn2 int2_gp1 int2_gp2 ota
xint2_i1 vdd vss i1 int2_gp1 int2_gn2 vbpc vbnc ota_output
xint2_a1 vdd vss a1 int2_gp1 int2_gn2 vbpc vbnc ota_output
xint2_i3 vdd vss i3 int2_gp2 int2_gn1 vbpc vbnc ota_output
xint2_a3 vdd vss a3 int2_gp2 int2_gn1 vbpc vbnc ota_output
xint2_c2 vdd vss c2 int2_gp2 int2_gn1 vbpc vbnc test_en run ota_output_gated

* RES2: -A2
xres2 vdd vss a2 vcm vbn vbp vbpc vbnc res2_gn1 res2_gn2 res2_gp1 res2_gp2 ota
xres2_a2 vdd vss a2 res2_gp1 res2_gn2 vbpc vbnc ota_output

* DIF2: +c2 +A2 (normal mode only) -i1 -A1 +i3 +A3, test +i2
xdif2 vdd vss a2 c2 vbn vbp vbpc vbnc dif2_gn1 dif2_gn2 dif2_gp1 dif2_gp2 ota
xdif2_c2 vdd vss c2 dif2_gp2 dif2_gn1 vbpc vbnc run test_en ota_output_gated
xdif2_a2 vdd vss a2 dif2_gp2 dif2_gn1 vbpc vbnc run test_en ota_output_gated
xdif2_i1 vdd vss i1 dif2_gp1 dif2_gn2 vbpc vbnc ota_output
xdif2_a1 vdd vss a1 dif2_gp1 dif2_gn2 vbpc vbnc ota_output
xdif2_i3 vdd vss i3 dif2_gp2 dif2_gn1 vbpc vbnc ota_output
xdif2_a3 vdd vss a3 dif2_gp2 dif2_gn1 vbpc vbnc ota_output
xdif2_i2 vdd vss i2 dif2_gp2 dif2_gn1 vbpc vbnc test_en run ota_output_gated

* resonator capacitors, scaled as in the sections
xcl2 i2 vss sky130_fd_pr__cap_mim_m3_1 W=83.18 L=83.18 MF=1 m=1
xcc2 c2 vss sky130_fd_pr__cap_mim_m3_1 W=28.89 L=28.89 MF=1 m=1

* A-node damper
xrd2 a2 ad2 vss sky130_fd_pr__res_high_po W=0.35 L=17.2 mult=1 m=1
xcd2 ad2 vss sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1 m=1

* loss and negative gm on c2
xtest vdd vss c2 vcmt iptat test_en run c2_test

* test cell VCM filter, so its pair does not pump VCM under INT2 and RES2 while oscillating
xrvt vcmt vcm vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcvt vcmt vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.ends
