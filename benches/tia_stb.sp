SYLNA TIA loop gain into the ADC sampler, from the two-port admittances of the closed TIA, at every trim code
.param code=6
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}

vdd vdd 0 {vdd}
vsense vdd vdd_tia 0

* bias cell and trim mirror as in the channel, test mode off
xbias vdd 0 vcm itrim isq iptat bias
xtrim vdd 0 t0 t1 t2 t3 te itrim t_ota t_in bias trim
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vte te 0 0

* the other consumers, as diode replicas
xdota t_ota t_ota 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdin t_in t_in 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsq isq isq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdptat iptat iptat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
vboost boostdrv vcm {vdd}
rboost boostdrv xload.boost 1g

* port sources, disconnected until the admittance runs
rport1 in port1 1e15
vport1 port1 0 dc 0 ac 0
rport2 out port2 1e15
vport2 port2 0 dc 0 ac 0

.control
* Each corner trims to its own code, so the loop is judged at all sixteen.
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  op
  let trim_code = $trim
  let idd_ua = i(vsense)*1e6
  let vin_dc = v(in)
  let vout_dc = v(out)
  let offset_mv = (v(out) - v(vcm))*1000
  set vin_text = "$&vin_dc"
  set vout_text = "$&vout_dc"
  print trim_code idd_ua offset_mv

  * closed-loop transimpedance
  alter iin ac = 1
  ac dec 50 10k 1g
  set closed = $curplot
  let zdb = vdb(out)
  meas ac z100k find zdb at=100k
  meas ac z8m find zdb at=8meg
  let dev_8m_db = z8m - z100k

  * ports held at their own operating point, then one AC drive at each
  alter iin ac = 0
  alter vport1 dc = $vin_text
  alter vport2 dc = $vout_text
  alter rport1 = 1e-6
  alter rport2 = 1e-6
  alter vport1 ac = 1
  ac dec 50 10k 1g
  set drive1 = $curplot
  alter vport1 ac = 0
  alter vport2 ac = 1
  ac dec 50 10k 1g

  * Y11 and Y22 include the source and the sampler, so T = -Y12 Y21 / (Y11 Y22)
  let y11 = -{$drive1}.i(vport1)
  let y21 = -{$drive1}.i(vport2)
  let y12 = -i(vport1)
  let y22 = -i(vport2)
  let loop = -y12*y21/(y11*y22)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  meas ac loop_700k_db find loop_db at=700k
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + phase_ugf

  * the closed loop rebuilt from the admittances must match the direct run
  let zrebuilt = db(-y21/(y11*y22 - y12*y21))
  meas ac zr8m find zrebuilt at=8meg
  let rebuild_error_db = zr8m - {$closed}.z8m
  let dev_8m_db = {$closed}.dev_8m_db
  print dev_8m_db ugf_mhz pm_deg loop_700k_db rebuild_error_db

  alter vport1 ac = 0
  alter vport2 ac = 0
  alter rport1 = 1e15
  alter rport2 = 1e15
end
.endc
.end
