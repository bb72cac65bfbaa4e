* SYLNA notch: sections 1 and 3, the resonator and the OTA bias lines

* The input stage drives i1 and a1 with equal copies of the mixer current.
* The output is the sum of the INT3 and DIF3 copies into the TIA's virtual ground.
.subckt notch vdd vss i1 a1 out c2 vcm itail test_en iptat
xbias vdd vss vcm test_en run itail vbp vbn_s vbp_s vbpc vbpf vbnc ota_bias
xsection1 vdd vss i1 a1 c1 i2 a2 vcm1 vbn_s1 vbp_s vbpc vbpf vbnc section1
xresonator vdd vss i2 a2 c2 i1 a1 i3 a3 vcm itail vbp vbpc vbpf vbnc run test_en iptat resonator
xsection3 vdd vss i3 a3 c3 i2 a2 out vcm3 vbn_s3 vbp_s vbpc vbpf vbnc section3

* section VCM filters
* The INT and RES pairs kick their input swing into their VCM gate, and on the shared line
* that reaches every other OTA and splits the stopband at ss_cold. Each end section therefore
* takes VCM through 100 kOhm onto its own 20 pF.
xrv1 vcm1 vcm vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcv1 vcm1 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xrv3 vcm3 vcm vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcv3 vcm3 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1

* section tail lines
* The tail nodes of INT1, RES1 and DIF1 follow the full input swing, and the gate-drain
* capacitance of their tail devices pushes it into vbn_s. On one shared line that split the
* stopband at ss_cold from code 10 up. Each end section therefore takes vbn_s through
* 100 kOhm onto its own 20 pF. Section 1 alone was not enough at tt, where it tipped the
* deepest null from 2.00 to 2.05 MHz.
xrn1 vbn_s1 vbn_s vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcn1 vbn_s1 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xrn3 vbn_s3 vbn_s vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcn3 vbn_s3 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
.ends
