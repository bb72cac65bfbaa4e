SYLNA bias and trim DC check

.param code=6 test=0
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}

vdd vdd 0 {vdd}

xbias vdd 0 vcm itrim isq iptat bias
vir itrim ir 0
xtrim vdd 0 t0 t1 t2 t3 te ir t_ota t_in t_tia trim

* static trim code and test mode
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vte te 0 {test*vdd}

* consumer diodes, replicas of the OTA tail and pair devices
vota t_ota nota 0
xdota nota nota 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vin t_in nin 0
xdin nin nin 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtia t_tia ntia 0
xdtia ntia ntia 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsq isq nsq 0
xdsq nsq nsq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vptat iptat nptat 0
xdptat nptat nptat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcm vcm 0 1p

.control
op
let iref_ua = i(vir)*1e6
let vcm_v = v(vcm)
let t_ota_ua = i(vota)*1e6
let t_in_ua = i(vin)*1e6
let t_tia_ua = i(vtia)*1e6
let isq_ua = i(vsq)*1e6
let iptat_ua = i(vptat)*1e6
* supply current of bias and trim, less what they deliver
let own_ua = -i(vdd)*1e6 - t_ota_ua - t_in_ua - t_tia_ua - isq_ua - iptat_ua
print iref_ua vcm_v t_ota_ua t_in_ua t_tia_ua isq_ua iptat_ua own_ua
.endc

.end
