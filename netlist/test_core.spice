* SYLNA test-mode core for trim reads: bias, trim, the resonator with its test cells and the squarer

* The ladder's other sections, the input stage and the TIA are off in test mode and are left
* out. The resonator's copies into sections 1 and 3 end on those nodes' ladder capacitors,
* and these and the trim's idle outputs to the input stage and TIA go to ground through 1 MOhm.
* None of them may end on VCM, whose 3.7 MOhm filter would move it.
.subckt test_core vdd vss test_en trim0 trim1 trim2 trim3 clk_osc c2probe
xbias vdd vss vcm itrim isq iptat bias
xtrim vdd vss trim0 trim1 trim2 trim3 test_en itrim t_ota t_in t_tia trim
xotabias vdd vss vcm test_en run t_ota vbp vbn_s vbp_s vbpc vbpf vbnc ota_bias
xresonator vdd vss i2 a2 c2probe i1 a1 i3 a3 vcm t_ota vbp vbpc vbpf vbnc run test_en iptat resonator
xsquarer vdd vss c2probe vcmq test_en isq clk_osc squarer

* squarer VCM filter, as in the channel
xrvq vcmq vcm vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcvq vcmq vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* ends of the resonator's outer copies
xcc1 i1 vss sky130_fd_pr__cap_mim_m3_1 W=80.04 L=80.04 MF=1 m=1
xcc3 i3 vss sky130_fd_pr__cap_mim_m3_1 W=80.02 L=80.02 MF=1 m=1
ri1 i1 vss 1meg
ra1 a1 vss 1meg
ri3 i3 vss 1meg
ra3 a3 vss 1meg
rin t_in vss 1meg
rtia t_tia vss 1meg
.ends
