* SYLNA channel: bias and trim, input stage, notch, TIA, ADC sampler and the test-mode squarer

* clk32 clocks the sampler here and the counter beside the channel.
* c2probe brings out the resonator node c2 for the test-mode amplitude check.
.subckt channel vdd vss iin out hold clk32 test_en trim0 trim1 trim2 trim3 clk_osc c2probe
xbias vdd vss vcm itrim isq iptat bias
xtrim vdd vss trim0 trim1 trim2 trim3 test_en itrim t_ota t_in t_tia trim
xinput vdd vss iin i1 a1 t_in input_stage
xnotch vdd vss i1 a1 lout c2probe vcm t_ota test_en iptat notch
xtia vdd vss lout out vcm t_tia tia
xsampler vdd vss out clk32 hold adc_sampler
xsquarer vdd vss c2probe vcmq test_en isq clk_osc squarer

* squarer VCM filter against its switching kick
xrvq vcmq vcm vss sky130_fd_pr__res_high_po W=0.35 L=107.7 mult=1 m=1
xcvq vcmq vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
.ends
