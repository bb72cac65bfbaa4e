SYLNA OTA cell noise at 700 kHz: output current noise split into thermal and flicker by device
vdd vdd 0 {vdd}
itail vdd itail 10.5u
vcm vcm 0 1.05
vin inp 0 1.05 ac 1
xlines vdd 0 vcm 0 run itail vbp vbn_s vbp_s vbpc vbpf vbnc ota_bias
xota vdd 0 inp vcm itail vbp vbpc vbpf vbnc gn1 gn2 gp1 gp2 ota
xplus vdd 0 oplus gp2 gn1 vbpc vbnc ota_output

* the output current through vsense, read as a noiseless 1 V/A voltage
vsense oplus vcmout 0
ecm vcmout 0 vcm 0 1
hsense nout 0 vsense 1

.control
noise v(nout) vin lin 1 700k 700k 1
setplot noise1
print all > ota_noise_split.txt
let out_pa_rthz = 1e12*onoise_spectrum
let in_nv_rthz = 1e9*inoise_spectrum
print out_pa_rthz in_nv_rthz
.endc
.end
