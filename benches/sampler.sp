SYLNA ADC sampler alone: track error over the whole TIA swing
.param vmid=1.1 amp=0.3

vdd vdd 0 {vdd}

* TIA output stand-in, 700 kHz and 0.3 V peak behind 1 kOhm
vsig sig 0 dc {vmid} sin({vmid} {amp} 700k)
rsig sig in 1k

* clk32 through 50 Ohm with 1 ns edges, track while high
vclk clkdrv 0 pulse(0 {vdd} 10n 1n 1n 14.625n 31.25n)
rclk clkdrv clk 50

xdut vdd 0 in clk hold adc_sampler

.control
tran 0.05n 4.1u
linearize v(hold) v(in) v(xdut.boost)

* hold against in 50 ps before the clock starts to fall, at the end of each track phase
let difference = v(hold) - v(in)
let instants = 25.6n + (vector(124) + 4)*31.25n
let steps = floor(instants/0.05n + 0.5)
let worst = 0
let cycle = 0
while cycle < 124
  let error = abs(difference[steps[cycle]])
  if error > worst
    let worst = error
  end
  let cycle = cycle + 1
end
let track_error_mv = worst*1000
let boost_max_v = vecmax(v(xdut.boost))
print track_error_mv boost_max_v
.endc
.end
