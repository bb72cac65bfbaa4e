SYLNA input stage: regulation loop, input impedance, copy gains and noise, at every trim code
.param code=6
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}

vdd vdd 0 {vdd}

* bias cell and trim mirror as in the channel, test mode off
xbias vdd 0 vcm itrim isq iptat bias
xtrim vdd 0 t0 t1 t2 t3 te itrim t_ota bias t_tia trim
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
vte te 0 0
cvcm vcm 0 1p

* the other consumers, as diode replicas
xdota t_ota t_ota 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtia t_tia t_tia 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdsq isq isq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdptat iptat iptat 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mixer: Norton source, noiseless so that in_noise_pa is the stage alone
isrc 0 mix dc 0 ac 1
rsrc mix 0 20k noisy=0
csrc mix 0 2p
vcpl mix cpl 0
ccpl cpl in 10n

* ladder nodes held at vcm, where the OTA inputs sit
vla oa la 0
ela la 0 vcm 0 1
vlb ob lb 0
elb lb 0 vcm 0 1
hout nout 0 vla 1

xin vdd 0 in oa ob bias input_stage

* Loop probes at the series gate resistor RAG (in to xin.ag). A floating
* current across RAG equals a series voltage of i*RAG, so the loop is broken
* without touching the cell. RAG itself is read at 10 Hz, where the gate
* draws no current.
ifloat in xin.ag dc 0 ac 0
ishunt 0 xin.ag dc 0 ac 0

.control
* Each corner trims to its own code, so the loop is judged at all sixteen.
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim
  reset
  let trim_code = $trim
  print trim_code
  op

  * copy gains and input impedance
  ac dec 20 10 1g
  let ga = i(vla)/i(vcpl)
  let gb = i(vlb)/i(vcpl)
  let zin = mag(v(in)/i(vcpl))
  let gar = real(ga)
  let gbr = real(gb)
  meas ac gain_a find gar at=100k
  meas ac gain_b find gbr at=100k
  meas ac zin_8m_ohm find zin at=8meg
  set plot_gain = $curplot

  * series injection
  alter isrc acmag=0
  alter ifloat acmag=1
  ac dec 20 10 1g
  let vb = v(xin.ag)
  let rag = real(vb[0] - v(in)[0])
  let tv = rag/vb - 1
  set plot_tv = $curplot

  * shunt injection
  alter ifloat acmag=0
  alter ishunt acmag=1
  ac dec 20 10 1g
  let iret = (v(xin.ag) - v(in))/{$plot_tv}.rag
  let ti = iret/(1 - iret)
  let tv = {$plot_tv}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac f_cross when tmag=1 fall=1
  meas ac ph_cross find tph when tmag=1 fall=1
  let pm_deg = 180 + ph_cross
  print pm_deg

  * input-referred noise
  alter ishunt acmag=0
  alter isrc acmag=1
  noise v(nout) isrc lin 1 700k 700k
  let in_noise_pa = inoise_spectrum*1e12
  print in_noise_pa
end
.endc

.end
