SYLNA input stage: regulation loop, input impedance, copy gains and noise

.param ibias=10.5u

vdd vdd 0 {vdd}

* t_in from the trim mirror
ibias vdd bias {ibias}

* mixer: Norton source, noiseless so that in_noise_pa is the stage alone
isrc 0 mix dc 0 ac 1
rsrc mix 0 20k noisy=0
csrc mix 0 2p
vcpl mix cpl 0
* 1 nF keeps the coupling corner near 8 kHz, well below 100 kHz
ccpl cpl in 1n

* ladder nodes held at 1.1 V
vla oa 0 1.1
vlb ob 0 1.1
hout nout 0 vla 1

xin vdd 0 in oa ob bias input_stage

* Loop probes at the series gate resistor RAG (in to xin.ag). A floating
* current across RAG equals a series voltage of i*RAG, so the loop is broken
* without touching the cell. RAG itself is read at 10 Hz, where the gate
* draws no current.
ifloat in xin.ag dc 0 ac 0
ishunt 0 xin.ag dc 0 ac 0

.control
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
.endc

.end
