SYLNA bias start-up from a supply ramp

.param ramp_us=1

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

xbias vdd 0 vcm itrim isq iptat bias

* consumer diodes, one for each output
vtrim itrim ntrim 0
xdtrim ntrim ntrim 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsq isq nsq 0
xdsq nsq nsq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vptat iptat nptat 0
xdptat nptat nptat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gates on vcm
cvcm vcm 0 1p

.csparam tstop={ramp_us*1u + 30u}

* Gear integration, because trapezoidal steps ring on the 0 V source currents once the supply is flat
.options method=gear

.control
tran 20n $&tstop uic
let last = length(time) - 1
let iref_ua = i(vtrim)[last]*1e6
let iptat_ua = i(vptat)[last]*1e6
print iref_ua iptat_ua
.endc

.end
