* copies of RES1 and DIF1 for the model's copy count: RES1's copy is doubled
.subckt section1 vdd vss i1 a1 c1 i2 a2 vcm vbn vbp vbpc vbnc
xres1_a1 vdd vss a1 res1_gp1 res1_gn2 vbpc vbnc ota_output
xres1_a1b vdd vss a1 res1_gp1 res1_gn2 vbpc vbnc ota_output
xdif1_c1 vdd vss c1 dif1_gp2 dif1_gn1 vbpc vbnc ota_output
xdif1_i1 vdd vss i1 dif1_gp1 dif1_gn2 vbpc vbnc ota_output
xdif1_i2 vdd vss i2 dif1_gp2 dif1_gn1 vbpc vbnc ota_output
.ends
