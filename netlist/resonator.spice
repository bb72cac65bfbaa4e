* SYLNA middle resonator: the drawn core (INT2, DIF2, C_L2, C_C2), RES2, the A-node damper and the test-mode cells

* In test mode DIF2's outputs to c2 and A2 are parked and two test outputs are switched in,
* INT2 to c2 and DIF2 to i2, so C_L2 and C_C2 close a two-integrator loop at gm/sqrt(C_L2*C_C2).
* Gating acts on cascode gates and tails. No switch sits on a mirror gate or in a signal path.
.subckt resonator vdd vss i2 a2 c2 i1 a1 i3 a3 vcm vbn vbp vbpc vbpf vbnc run test_en iptat

* INT2 and DIF2 with every output copy, C_L2 and C_C2
xcore vdd vss i2 a2 c2 i1 a1 i3 a3 vcm vbn vbp vbpc vbpf vbnc run test_en resonator_core

* RES2: -A2
xres2 vdd vss a2 vcm vbn vbp vbpc vbpf vbnc res2_gn1 res2_gn2 res2_gp1 res2_gp2 ota
xres2_a2 vdd vss a2 res2_gp1 res2_gn2 vbpc vbnc ota_output

* A-node damper
xrd2 a2 ad2 vss sky130_fd_pr__res_high_po W=0.35 L=17.2 mult=1 m=1
xcd2 ad2 vss sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1 m=1

* loss and negative gm on c2
xtest vdd vss c2 vcmt iptat test_en run c2_test

* test cell VCM filter, so its pair does not pump VCM under INT2 and RES2 while oscillating
xrvt vcmt vcm vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcvt vcmt vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.ends
