Counter co-simulation at 2.0 MHz clk_osc and 32 MHz clk32

* The image path is relative to the folder ngspice starts in, so run the deck
* from the project root after `make rtl`. A missing image leaves ngspice hanging
* with a warning of 0 co-simulator inputs instead of an error.
.model counter_rtl d_cosim simulation="ivlng" sim_args=["build/rtl/counter.vvp"]

* stimulus, 50 ohm sources with 1 ns edges
vclk32 clk32_src 0 pulse(0 1.8 0 1n 1n 14.625n 31.25n)
vrst rst_src 0 pwl(0 0 200n 0 201n 1.8)
vtest test_src 0 pwl(0 0 1u 0 1.001u 1.8)
vosc osc_src 0 pulse(0 1.8 7n 1n 1n 249n 500n)

rclk32 clk32_src clk32 50
rrst rst_src rst_n 50
rtest test_src test_en 50
rosc osc_src clk_osc 50

* pin load estimates
cclk32 clk32 0 50f
crst rst_n 0 50f
ctest test_en 0 50f
cosc clk_osc 0 50f

* Both thresholds sit at mid-supply so that no input is ever X, because Icarus
* takes 0 to X and X to 1 as two separate rising edges.
ain [clk32 rst_n test_en clk_osc] [dclk32 drst_n dtest_en dclk_osc] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9

* d_cosim maps the module's ports in declaration order, each vector MSB first.
adut [dclk32 drst_n dtest_en dclk_osc]
+ [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] counter_rtl

aout [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] to_volts
.model to_volts dac_bridge out_low=0 out_high=1 out_undef=0.5

bcode code 0 v=512*v(c9)+256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)
+ +16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)

.tran 5n 32u
.save v(code) v(done)

.meas tran t_done WHEN v(done)=0.5 RISE=1
.meas tran code FIND v(code) AT=31.5u
.meas tran done FIND v(done) AT=31.5u
.meas tran code_error PARAM='abs(code-256)'

.end
