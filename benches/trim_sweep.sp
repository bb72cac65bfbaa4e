SYLNA trim sweep: notch against test-mode oscillator, OTA saturation margins and vcm per code
.include ../netlist/section.spice
.include ../netlist/resonator.spice
.include ../netlist/notch.spice
.include ../netlist/channel.spice

.param low=0 high=15
.csparam low={low}
.csparam high={high}

vdd vdd 0 {vdd}

* mixer, AC-coupled
rmix mix 0 20k
cmix mix 0 2p
iac 0 mix dc 0 ac 1
ccouple mix iin 100p

* sampler held, test_en low for op and AC and rising at 1 us in the transient
vclk clkdrv 0 0
rclk clkdrv clk32 50
vtest testdrv 0 pulse(0 {vdd} 1u 1n 1n 1 2)
rtest testdrv test_en 50
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0

xdut vdd 0 iin out hold clk32 test_en trim0 trim1 trim2 trim3 clk_osc c2probe channel

.control
set normalotas = ( xsection1.xint1 xsection1.xres1 xsection1.xdif1 xresonator.xcore.xint2 xresonator.xres2 xresonator.xcore.xdif2 xsection3.xint3 xsection3.xres3 xsection3.xdif3 )
set normalouts = ( xsection1.xint1_i1 xsection1.xint1_a1 xsection1.xint1_i2 xsection1.xint1_a2 xsection1.xres1_a1 xsection1.xdif1_c1 xsection1.xdif1_i1 xsection1.xdif1_i2 xsection1.xdif1_a2 xresonator.xcore.xint2_i1 xresonator.xcore.xint2_a1 xresonator.xcore.xint2_i3 xresonator.xcore.xint2_a3 xresonator.xres2_a2 xresonator.xcore.xdif2_c2 xresonator.xcore.xdif2_a2 xresonator.xcore.xdif2_i1 xresonator.xcore.xdif2_a1 xresonator.xcore.xdif2_i3 xresonator.xcore.xdif2_a3 xsection3.xint3_i3 xsection3.xint3_a3 xsection3.xint3_i2 xsection3.xint3_a2 xsection3.xint3_out xsection3.xres3_a3 xsection3.xdif3_c3 xsection3.xdif3_i3 xsection3.xdif3_i2 xsection3.xdif3_a2 xsection3.xdif3_out )
set testotas = ( xresonator.xcore.xint2 xresonator.xres2 xresonator.xcore.xdif2 )
set testouts = ( xresonator.xcore.xint2_c2 xresonator.xres2_a2 xresonator.xcore.xdif2_i2 )
set pcore = ( xm1 xm2 xm6 xm7 xm12 xm15 xm18 xm19 )
set ncore = ( xm3 xm4 xm5 xm8 xm9 xm10 xm11 xm13 xm14 xm16 xm17 )
set pout = ( xm1 xm2 )
set nout = ( xm3 xm4 )
set pfet = msky130_fd_pr__pfet_01v8
set nfet = msky130_fd_pr__nfet_01v8

* test-mode loop: gated copies, RES2, the bias lines and c2_test, printed one by one
set gated = ( xresonator.xcore.xint2_c2 xresonator.xcore.xdif2_i2 xresonator.xcore.xdif2_c2 xresonator.xcore.xdif2_a2 )
set looppfet = ( xbias.xm3 xbias.xm4 xbias.xm5 xbias.xm21 xbias.xm22 xbias.xm24 xresonator.xtest.xm3 xresonator.xtest.xm4 xresonator.xtest.xm18 xresonator.xtest.xm19 )
set loopnfet = ( xbias.xm1 xbias.xm2 xbias.xm6 xbias.xm13 xbias.xm14 xbias.xm20 xbias.xm23 xbias.xmv1 xbias.xmv2 xresonator.xres2_a2.xm3 xresonator.xres2_a2.xm4 xresonator.xtest.xm5 xresonator.xtest.xm6 xresonator.xtest.xm7 xresonator.xtest.xm8 xresonator.xtest.xm11 xresonator.xtest.xm12 xresonator.xtest.xm13 xresonator.xtest.xm14 xresonator.xtest.xm15 xresonator.xtest.xm16 xresonator.xtest.xm17 )
foreach copy $gated
  set looppfet = ( $looppfet {$copy}.xm1 {$copy}.xm2 )
  set loopnfet = ( $loopnfet {$copy}.xm3 {$copy}.xm4 )
end
foreach dev $pcore
  set looppfet = ( $looppfet xresonator.xres2.{$dev} )
end
foreach dev $ncore
  set loopnfet = ( $loopnfet xresonator.xres2.{$dev} )
end
set looppfet = ( $looppfet xresonator.xres2_a2.xm1 xresonator.xres2_a2.xm2 )

* switches, printed as vgs - vth, since a closed switch sits in triode by design
set switchpfet = ( xbias.xm10 xbias.xm11 xresonator.xtest.xm1 )
set switchnfet = ( xbias.xm7 xbias.xm8 xbias.xm9 xbias.xm12 xresonator.xtest.xm2 xresonator.xtest.xm9 xresonator.xtest.xm10 xresonator.xtest.xm20 )
foreach copy $gated
  set switchpfet = ( $switchpfet {$copy}.xm6 {$copy}.xm7 )
  set switchnfet = ( $switchnfet {$copy}.xm5 {$copy}.xm8 )
end

op
let supply = v(vdd)
set supply = "$&supply"
set code = "$&low"
set stop = "$&high"
while $code le $stop
  * static trim code
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  let v0 = b0*$supply
  let v1 = b1*$supply
  let v2 = b2*$supply
  let v3 = b3*$supply
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3

  * worst device of each kind, in normal mode over every active OTA and in test mode over the resonator
  foreach mode normal test
    strcmp same $mode normal
    if $same = 0
      alter @vtest[pulse] = [ 0 $supply 1u 1n 1n 1 2 ]
      set otas = ( $normalotas )
      set outs = ( $normalouts )
    else
      alter @vtest[pulse] = [ $supply $supply 0 1n 1n 1 2 ]
      set otas = ( $testotas )
      set outs = ( $testouts )
    end
    op
    let vcm_v = v(xdut.vcm)
    set vcm = "$&vcm_v"
    let worst = 1e4
    set worstname = none
    set line = ""
    foreach part core out
      strcmp same $part core
      if $same = 0
        set members = ( $otas )
        set devices = ( $pcore $ncore )
        set plist = ( $pcore )
        set prefix = ""
      else
        set members = ( $outs )
        set devices = ( $pout $nout )
        set plist = ( $pout )
        set prefix = "out."
      end
      foreach dev $devices
        set model = $nfet
        foreach p $plist
          strcmp same $dev $p
          if $same = 0
            set model = $pfet
          end
        end
        let kind = 1e4
        set kindname = none
        foreach member $members
          let m = 1000*(abs(@m.xdut.xnotch.{$member}.{$dev}.{$model}[vds]) - abs(@m.xdut.xnotch.{$member}.{$dev}.{$model}[vdsat]))
          if m < kind
            let kind = m
            set kindname = $member
          end
        end
        let kind = floor(kind + 0.5)
        set kindvalue = "$&kind"
        set line = "$line {$prefix}{$dev}=$kindvalue"
        if kind < worst
          let worst = kind
          set worstname = "{$kindname}.{$dev}"
        end
      end
    end
    set worstvalue = "$&worst"
    echo "code $code $mode vcm $vcm worst $worstvalue mV at $worstname :$line"

    * Each loop device's margin in mV, or off below 10 nA, and each switch's vgs - vth.
    * Normal mode is kept and printed beside test mode.
    set values = ( )
    foreach kind margin overdrive
      strcmp same $kind margin
      foreach type p n
        if $same = 0
          set members = ( $looppfet )
          strcmp isn $type n
          if $isn = 0
            set members = ( $loopnfet )
          end
        else
          set members = ( $switchpfet )
          strcmp isn $type n
          if $isn = 0
            set members = ( $switchnfet )
          end
        end
        set model = $pfet
        if $isn = 0
          set model = $nfet
        end
        foreach dev $members
          if $same = 0
            let m = 1000*(abs(@m.xdut.xnotch.{$dev}.{$model}[vds]) - abs(@m.xdut.xnotch.{$dev}.{$model}[vdsat]))
          else
            let m = 1000*(abs(@m.xdut.xnotch.{$dev}.{$model}[vgs]) - abs(@m.xdut.xnotch.{$dev}.{$model}[vth]))
          end
          let m = floor(m + 0.5)
          set value = "$&m"
          let current = abs(@m.xdut.xnotch.{$dev}.{$model}[id])
          if $same = 0
            if current < 1e-8
              set value = "off"
            end
          end
          set values = ( $values $value )
        end
      end
    end
    strcmp same $mode normal
    if $same = 0
      set normalvalues = ( $values )
    else
      let index = 0
      foreach kind margin overdrive
        set members = ( $looppfet $loopnfet )
        strcmp same $kind overdrive
        if $same = 0
          set members = ( $switchpfet $switchnfet )
        end
        foreach dev $members
          let index = index + 1
          set slot = "$&index"
          echo "code $code loop $kind $dev normal $normalvalues[$slot] test $values[$slot]"
        end
      end
    end
  end
  alter @vtest[pulse] = [ 0 $supply 1u 1n 1n 1 2 ]

  * notch of the whole channel
  ac lin 3001 1meg 4meg
  meas ac f_notch min_at vm(out)
  set notch = "$&f_notch"

  * every local minimum, because a split stopband makes the deepest point jump between nulls
  let gain = vdb(out)
  let points = length(gain)
  let index = 1
  set minima = ""
  while index < points - 1
    if gain[index] < gain[index - 1]
      if gain[index] <= gain[index + 1]
        let here = real(frequency[index])/1e6
        let depth = gain[0] - gain[index]
        set minima = "$minima $&here MHz $&depth dB,"
      end
    end
    let index = index + 1
  end

  * test-mode oscillator, 10 periods after 20 us
  tran 10n 40u 0 10n
  let half = $supply/2
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(clk_osc)=half rise=1 td=20u
  meas tran edge_b when v(clk_osc)=half rise=11 td=20u
  meas tran c2_pp pp v(c2probe) from=30u to=40u
  let amplitude = 500*c2_pp
  set amp = "$&amplitude"

  * A slow or dead oscillator leaves the edges at zero, so it prints none.
  set osc = none
  set ratiovalue = none
  if edge_b > edge_a
    let f_osc = 10/(edge_b - edge_a)
    set osc = "$&f_osc"
    let ratio = $notch/$osc
    set ratiovalue = "$&ratio"
  end
  echo "code $code notch $notch osc $osc ratio $ratiovalue c2 $amp mV minima, depth under 1 MHz:$minima"
  let next = $code + 1
  set code = "$&next"
  destroy all
end
.endc
.end
