SYLNA ladder stability: 1 uA step at iin with the sampler held
.include ../netlist/section.spice
.include ../netlist/resonator.spice
.include ../netlist/notch.spice
.include ../netlist/channel.spice

vdd vdd 0 {vdd}

* mixer, AC-coupled
rmix mix 0 20k
cmix mix 0 2p
ccouple mix iin 100p

* step straight into iin, so it does not decay through the coupling capacitor
istep 0 iin pwl(0 0 0.5u 0 0.501u 1u)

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
tran 0.2n 25.5u 0 0.2n
meas tran ripple_v pp v(out) from=20.5u to=25.5u
let late_ripple_mv = ripple_v*1000
print late_ripple_mv
.endc
.end
