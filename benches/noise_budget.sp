SYLNA noise budget at 700 kHz: every device's share of the channel noise, referred to the mixer current
.include ../netlist/section.spice
.include ../netlist/resonator.spice
.include ../netlist/notch.spice
.include ../netlist/channel.spice

vdd vdd 0 {vdd}

* mixer, Norton source with a 10 nF coupling
rmixer mixer 0 20k
cmixer mixer 0 2p
imixer 0 mixer dc 0 ac 1
ccouple mixer iin 10n

* sampler held, test mode off, trim 6
vclk clkdrv 0 0
rclk clkdrv clk32 50
vtest testdrv 0 0
rtest testdrv test_en 50
vt0 trim0 0 0
vt1 trim1 0 {vdd}
vt2 trim2 0 {vdd}
vt3 trim3 0 0

xdut vdd 0 iin out hold clk32 test_en trim0 trim1 trim2 trim3 clk_osc c2probe channel

.control
noise v(out) imixer lin 1 700k 700k 1
setplot noise1
print all > noise_budget.txt
let in_pa_rthz = 1e12*inoise_spectrum
print in_pa_rthz
.endc
.end
