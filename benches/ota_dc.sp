SYLNA OTA cell DC margins: vds - vdsat of every device at both ends of the trim range, with the real bias, trim and vcm
.param low=0 high=15
.csparam low={low}
.csparam high={high}

vdd vdd 0 {vdd}

* static trim code, set per end below
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0

xbias vdd 0 vcm itrim isq iptat bias
xtrim vdd 0 trim0 trim1 trim2 trim3 0 itrim itail t_in t_tia trim
xlines vdd 0 vcm 0 run itail vbp vbn_s vbp_s vbpc vbpf vbnc ota_bias

* one OTA with a +1 and a -1 copy, inputs and outputs held at vcm
xota vdd 0 vcm vcm itail vbp vbpc vbpf vbnc gn1 gn2 gp1 gp2 ota
xplus vdd 0 oplus gp2 gn1 vbpc vbnc ota_output
xminus vdd 0 ominus gp1 gn2 vbpc vbnc ota_output
eplus oplus 0 vcm 0 1
eminus ominus 0 vcm 0 1

* loads for the other trim outputs
xload_in t_in t_in 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xload_tia t_tia t_tia 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
op
let supply = v(vdd)
set supply = "$&supply"
set low = "$&low"
set high = "$&high"
foreach code $low $high
  let v0 = $supply*($code - 2*floor($code/2))
  let v1 = $supply*(floor($code/2) - 2*floor($code/4))
  let v2 = $supply*(floor($code/4) - 2*floor($code/8))
  let v3 = $supply*floor($code/8)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  op

  let vcm_v = v(vcm)
  let tail_ua = 1e6*@m.xota.xm5.msky130_fd_pr__nfet_01v8[id]
  echo "vcm_code{$code}_v = $&vcm_v"
  echo "itail_code{$code}_ua = $&tail_ua"

  * margin of every device, and of the bias-line devices
  let worst = 1e4
  foreach instance xota xplus xminus xlines
    set pdevices = ( xm1 xm2 )
    set ndevices = ( xm3 xm4 )
    strcmp same $instance xota
    if $same = 0
      set pdevices = ( xm1 xm2 xm6 xm7 xm12 xm15 xm18 xm19 )
      set ndevices = ( xm3 xm4 xm5 xm8 xm9 xm10 xm11 xm13 xm14 xm16 xm17 )
    end
    strcmp same $instance xlines
    if $same = 0
      set pdevices = ( xm3 xm4 xm5 xm21 xm22 xm24 )
      set ndevices = ( xm2 xm6 xm13 xm14 xm20 xm23 xmv1 xmv2 )
    end
    foreach model pfet nfet
      strcmp same $model pfet
      if $same = 0
        set devices = ( $pdevices )
      else
        set devices = ( $ndevices )
      end
      foreach device $devices
        let m = 1000*(abs(@m.{$instance}.{$device}.msky130_fd_pr__{$model}_01v8[vds]) - abs(@m.{$instance}.{$device}.msky130_fd_pr__{$model}_01v8[vdsat]))
        if m < worst
          let worst = m
        end
        echo "{$instance}_{$device}_code{$code}_mv = $&m"
      end
    end
  end
  echo "min_margin_code{$code}_mv = $&worst"
end
.endc
.end
