* SYLNA lossy end sections of the notch ladder

* Section 1: INT1, RES1, DIF1 with C_C1 on i1 and C_L1 on c1.
* A -1 output takes gp1 and gn2 of its OTA, a +1 output gp2 and gn1.
.subckt section1 vdd vss i1 a1 c1 i2 a2 vcm vbn vbp vbpc vbpf vbnc

* INT1: -i1 -A1 +i2 +A2
xint1 vdd vss i1 vcm vbn vbp vbpc vbpf vbnc int1_gn1 int1_gn2 int1_gp1 int1_gp2 ota
xint1_i1 vdd vss i1 int1_gp1 int1_gn2 vbpc vbnc ota_output
xint1_a1 vdd vss a1 int1_gp1 int1_gn2 vbpc vbnc ota_output
xint1_i2 vdd vss i2 int1_gp2 int1_gn1 vbpc vbnc ota_output
xint1_a2 vdd vss a2 int1_gp2 int1_gn1 vbpc vbnc ota_output

* RES1: -A1
xres1 vdd vss a1 vcm vbn vbp vbpc vbpf vbnc res1_gn1 res1_gn2 res1_gp1 res1_gp2 ota
xres1_a1 vdd vss a1 res1_gp1 res1_gn2 vbpc vbnc ota_output

* DIF1: +c1 -i1 +i2 +A2
xdif1 vdd vss a1 c1 vbn vbp vbpc vbpf vbnc dif1_gn1 dif1_gn2 dif1_gp1 dif1_gp2 ota
xdif1_c1 vdd vss c1 dif1_gp2 dif1_gn1 vbpc vbnc ota_output
xdif1_i1 vdd vss i1 dif1_gp1 dif1_gn2 vbpc vbnc ota_output
xdif1_i2 vdd vss i2 dif1_gp2 dif1_gn1 vbpc vbnc ota_output
xdif1_a2 vdd vss a2 dif1_gp2 dif1_gn1 vbpc vbnc ota_output

* ladder capacitors, predistorted from the model's zeros so that each section's zero sits on the resonator's
* C = 2 fF/um2 * (W + 0.15)^2 on the kit's model
xcc1 i1 vss sky130_fd_pr__cap_mim_m3_1 W=80.04 L=80.04 MF=1 m=1
xcl1 c1 vss sky130_fd_pr__cap_mim_m3_1 W=30.89 L=30.89 MF=1 m=1

* A-node damper
* 16 kOhm and 66 fF damp the A-node loops near their ringing frequency
* and cost about 0.2 dB at 8 MHz. 50 fF with 30 kOhm let them ring.
xrd1 a1 ad1 vss sky130_fd_pr__res_high_po W=0.35 L=17.2 mult=1 m=1
xcd1 ad1 vss sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1 m=1
.ends

* Section 3: INT3, RES3, DIF3 with C_C3 on i3 and C_L3 on c3
.subckt section3 vdd vss i3 a3 c3 i2 a2 out vcm vbn vbp vbpc vbpf vbnc

* INT3: -i3 -A3 -i2 -A2 +out
xint3 vdd vss i3 vcm vbn vbp vbpc vbpf vbnc int3_gn1 int3_gn2 int3_gp1 int3_gp2 ota
xint3_i3 vdd vss i3 int3_gp1 int3_gn2 vbpc vbnc ota_output
xint3_a3 vdd vss a3 int3_gp1 int3_gn2 vbpc vbnc ota_output
xint3_i2 vdd vss i2 int3_gp1 int3_gn2 vbpc vbnc ota_output
xint3_a2 vdd vss a2 int3_gp1 int3_gn2 vbpc vbnc ota_output
xint3_out vdd vss out int3_gp2 int3_gn1 vbpc vbnc ota_output

* RES3: -A3
xres3 vdd vss a3 vcm vbn vbp vbpc vbpf vbnc res3_gn1 res3_gn2 res3_gp1 res3_gp2 ota
xres3_a3 vdd vss a3 res3_gp1 res3_gn2 vbpc vbnc ota_output

* DIF3: +c3 -i3 -i2 -A2 +out
xdif3 vdd vss a3 c3 vbn vbp vbpc vbpf vbnc dif3_gn1 dif3_gn2 dif3_gp1 dif3_gp2 ota
xdif3_c3 vdd vss c3 dif3_gp2 dif3_gn1 vbpc vbnc ota_output
xdif3_i3 vdd vss i3 dif3_gp1 dif3_gn2 vbpc vbnc ota_output
xdif3_i2 vdd vss i2 dif3_gp1 dif3_gn2 vbpc vbnc ota_output
xdif3_a2 vdd vss a2 dif3_gp1 dif3_gn2 vbpc vbnc ota_output
xdif3_out vdd vss out dif3_gp2 dif3_gn1 vbpc vbnc ota_output

* ladder capacitors
xcc3 i3 vss sky130_fd_pr__cap_mim_m3_1 W=80.02 L=80.02 MF=1 m=1
xcl3 c3 vss sky130_fd_pr__cap_mim_m3_1 W=30.88 L=30.88 MF=1 m=1

* A-node damper
xrd3 a3 ad3 vss sky130_fd_pr__res_high_po W=0.35 L=17.2 mult=1 m=1
xcd3 ad3 vss sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1 m=1
.ends
