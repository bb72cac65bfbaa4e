SYLNA OTA saturation margins at the 700 kHz tone's peak, normal mode, fixed trim code
.include ../netlist/section.spice
.include ../netlist/resonator.spice
.include ../netlist/notch.spice
.include ../netlist/channel.spice

.param code=6 peak=3u
.csparam code={code}

vdd vdd 0 {vdd}

* mixer, AC-coupled, with the tone
rmix mix 0 20k
cmix mix 0 2p
isig 0 mix dc 0 sin(0 {peak} 700k)
ccouple mix iin 1n

* sampler held, test mode off, static trim from the code
vclk clk32 0 0
vtest test_en 0 0
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 trim3 0 {vdd*floor(code/8)}

xdut vdd 0 iin out hold clk32 test_en trim0 trim1 trim2 trim3 clk_osc c2probe channel

.control
set pcore = ( xm1 xm2 xm6 xm7 xm12 xm15 xm18 xm19 )
set ncore = ( xm3 xm4 xm5 xm8 xm9 xm10 xm11 xm13 xm14 xm16 xm17 )
set pout = ( xm1 xm2 )
set nout = ( xm3 xm4 )
set pfet = msky130_fd_pr__pfet_01v8
set nfet = msky130_fd_pr__nfet_01v8

* the OTAs and their copies by role
set int_otas = ( xsection1.xint1 xresonator.xcore.xint2 xsection3.xint3 )
set int_outs = ( xsection1.xint1_i1 xsection1.xint1_a1 xsection1.xint1_i2 xsection1.xint1_a2 xresonator.xcore.xint2_i1 xresonator.xcore.xint2_a1 xresonator.xcore.xint2_i3 xresonator.xcore.xint2_a3 xsection3.xint3_i3 xsection3.xint3_a3 xsection3.xint3_i2 xsection3.xint3_a2 xsection3.xint3_out )
set dif_otas = ( xsection1.xdif1 xresonator.xcore.xdif2 xsection3.xdif3 )
set dif_outs = ( xsection1.xdif1_c1 xsection1.xdif1_i1 xsection1.xdif1_i2 xsection1.xdif1_a2 xresonator.xcore.xdif2_c2 xresonator.xcore.xdif2_a2 xresonator.xcore.xdif2_i1 xresonator.xcore.xdif2_a1 xresonator.xcore.xdif2_i3 xresonator.xcore.xdif2_a3 xsection3.xdif3_c3 xsection3.xdif3_i3 xsection3.xdif3_i2 xsection3.xdif3_a2 xsection3.xdif3_out )
set res_otas = ( xsection1.xres1 xresonator.xres2 xsection3.xres3 )
set res_outs = ( xsection1.xres1_a1 xresonator.xres2_a2 xsection3.xres3_a3 )
set roles = ( int dif res )

* every device's vds and vdsat through the transient
foreach role $roles
  strcmp isint $role int
  strcmp isdif $role dif
  strcmp isres $role res
  if $isint = 0
    set otas = ( $int_otas )
    set outs = ( $int_outs )
  end
  if $isdif = 0
    set otas = ( $dif_otas )
    set outs = ( $dif_outs )
  end
  if $isres = 0
    set otas = ( $res_otas )
    set outs = ( $res_outs )
  end
  foreach part core out
    strcmp same $part core
    if $same = 0
      set members = ( $otas )
      set pdevices = ( $pcore )
      set ndevices = ( $ncore )
    else
      set members = ( $outs )
      set pdevices = ( $pout )
      set ndevices = ( $nout )
    end
    foreach member $members
      foreach dev $pdevices
        save @m.xdut.xnotch.{$member}.{$dev}.{$pfet}[vds] @m.xdut.xnotch.{$member}.{$dev}.{$pfet}[vdsat]
      end
      foreach dev $ndevices
        save @m.xdut.xnotch.{$member}.{$dev}.{$nfet}[vds] @m.xdut.xnotch.{$member}.{$dev}.{$nfet}[vdsat]
      end
    end
  end
end

* four periods after the coupling and the ladder have settled
tran 2n 12u 6.28u 2n

* least margin of each device of each role over the window, and the OTA that has it
let worst = 1e4
set worstname = none
foreach role $roles
  strcmp isint $role int
  strcmp isdif $role dif
  strcmp isres $role res
  if $isint = 0
    set otas = ( $int_otas )
    set outs = ( $int_outs )
  end
  if $isdif = 0
    set otas = ( $dif_otas )
    set outs = ( $dif_outs )
  end
  if $isres = 0
    set otas = ( $res_otas )
    set outs = ( $res_outs )
  end
  set line = ""
  foreach part core out
    strcmp same $part core
    if $same = 0
      set members = ( $otas )
      set devices = ( $pcore $ncore )
      set plist = ( $pcore )
      set prefix = ""
      set tag = ""
    else
      set members = ( $outs )
      set devices = ( $pout $nout )
      set plist = ( $pout )
      set prefix = "out."
      set tag = "out_"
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
        let m = 1000*vecmin(abs(@m.xdut.xnotch.{$member}.{$dev}.{$model}[vds]) - abs(@m.xdut.xnotch.{$member}.{$dev}.{$model}[vdsat]))
        if m < kind
          let kind = m
          set kindname = $member
        end
      end
      let kind = floor(kind + 0.5)
      set kindvalue = "$&kind"
      set line = "$line {$prefix}{$dev}=$kindvalue"
      echo "tone_{$role}_{$tag}{$dev}_mv = $kindvalue at $kindname"
      if kind < worst
        let worst = kind
        set worstname = "{$kindname}.{$dev}"
      end
    end
  end
  echo "code $&code $role tone:$line"
end
echo "tone_worst_mv = $&worst at $worstname"
.endc
.end
