SYLNA TIA loop gain into the ADC sampler, from the two-port admittances of the closed TIA
.param ib=10.5u vcm=1.1

vdd vdd 0 {vdd}
vsense vdd vdd_tia 0

* bias current from a PMOS mirror, as the trim block delivers it
iref pref 0 {ib}
xref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xsrc bias pref vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

* vcm behind the bias cell's RC filter
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 100k
cvcm vcm 0 10p

* ladder outputs, two cascoded copies
cs in 0 20f
iin 0 in dc 0 ac 0

xdut vdd_tia 0 in out vcm bias tia

* sampler held in track through 50 Ohm
vclk clkdrv 0 {vdd}
rclk clkdrv clk 50
xload vdd 0 out clk hold adc_sampler

* The boost node has no DC path in track, so the operating point would leave the switch
* nearly off. A 1 GOhm source holds it at vcm + vdd, where the boot capacitor keeps it.
vboost boostdrv 0 {vcm + vdd}
rboost boostdrv xload.boost 1g

* port sources, disconnected until the admittance runs
rport1 in port1 1e15
vport1 port1 0 dc 0 ac 0
rport2 out port2 1e15
vport2 port2 0 dc 0 ac 0

.control
op
let idd_ua = (i(vsense) + @iref[dc])*1e6
let vin_dc = v(in)
let vout_dc = v(out)
let offset_mv = (v(out) - v(vcm))*1000
print idd_ua offset_mv
set vin_text = "$&vin_dc"
set vout_text = "$&vout_dc"

* closed-loop transimpedance
alter iin ac = 1
ac dec 50 10k 1g
let zdb = vdb(out)
meas ac z100k find zdb at=100k
meas ac z8m find zdb at=8meg
let dev_8m_db = z8m - z100k
print dev_8m_db

* ports held at their own operating point, then one AC drive at each
alter iin ac = 0
alter vport1 dc = $vin_text
alter vport2 dc = $vout_text
alter rport1 = 1e-6
alter rport2 = 1e-6
alter vport1 ac = 1
ac dec 50 10k 1g
alter vport1 ac = 0
alter vport2 ac = 1
ac dec 50 10k 1g

* Y11 and Y22 include the source and the sampler, so T = -Y12 Y21 / (Y11 Y22)
let y11 = -ac2.i(vport1)
let y21 = -ac2.i(vport2)
let y12 = -ac3.i(vport1)
let y22 = -ac3.i(vport2)
let loop = -y12*y21/(y11*y22)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
meas ac loop_700k_db find loop_db at=700k
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg loop_700k_db

* the closed loop rebuilt from the admittances must match the direct run
let zrebuilt = db(-y21/(y11*y22 - y12*y21))
meas ac zr8m find zrebuilt at=8meg
let rebuild_error_db = zr8m - ac1.z8m
print rebuild_error_db
.endc
.end
