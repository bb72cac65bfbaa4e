* SYLNA notch: sections 1 and 3, the resonator and the OTA bias lines

* The input stage drives i1 and a1 with equal copies of the mixer current.
* The output is the sum of the INT3 and DIF3 copies into the TIA's virtual ground.
.subckt notch vdd vss i1 a1 out c2 vcm itail test_en iptat
xbias vdd vss test_en run itail vbp vbn_s vbp_s vbpc vbnc ota_bias
xsection1 vdd vss i1 a1 c1 i2 a2 vcm vbn_s vbp_s vbpc vbnc section1
xresonator vdd vss i2 a2 c2 i1 a1 i3 a3 vcm itail vbp vbpc vbnc run test_en iptat resonator
xsection3 vdd vss i3 a3 c3 i2 a2 out vcm vbn_s vbp_s vbpc vbnc section3
.ends
