SYLNA test-mode squarer: 2 MHz, 50 mV on c2 into clk_osc, off for the first 2 us
.param vmid=1.1 amp=50m

vdd vdd 0 {vdd}
vsense vdd vdd_sq 0

* untrimmed 10 uA from a PMOS mirror
iref pref 0 10u
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xsrc biasdrv pref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
vbias biasdrv bias 0

* resonator node c2 and vcm behind their own impedances
vsig sig 0 dc {vmid} sin({vmid} {amp} 2meg)
rsig sig in 10k
csig in 0 2p
vvcm vcmdrv 0 {vmid}
rvcm vcmdrv vcm 100k
cvcm vcm 0 10p

* test_en through 50 Ohm with a 1 ns edge
ven endrv 0 pwl(0 0 2u 0 2.001u {vdd})
ren endrv en 50

xdut vdd_sq 0 in vcm en bias clk_osc squarer

* counter input
aclk [clk_osc] [clk_digital] counter_input
.model counter_input adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

.control
tran 0.2n 10u

* off state
meas tran idd_off avg i(vsense) from=1u to=2u
meas tran ibias_off avg i(vbias) from=1u to=2u
meas tran clk_osc_off_v max v(clk_osc) from=0.5u to=2u
let off_current_na = (idd_off + ibias_off)*1e9
print off_current_na

* eight periods after the start-up transient
let supply = v(vdd)[0]
let half = supply/2
meas tran first when v(clk_osc)=$&half rise=3
meas tran last when v(clk_osc)=$&half rise=11
meas tran high_average avg v(clk_osc) from=$&first to=$&last
let period_ns = (last - first)/8*1e9
let duty_pct = high_average/supply*100
print period_ns duty_pct
.endc
.end
