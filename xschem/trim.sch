v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p2 lab=trim0}
C {ipin.sym} -300 120 0 0 {name=p3 lab=trim1}
C {ipin.sym} -300 160 0 0 {name=p4 lab=trim2}
C {ipin.sym} -300 200 0 0 {name=p5 lab=trim3}
C {ipin.sym} -300 240 0 0 {name=p6 lab=test_en}
C {ipin.sym} -300 280 0 0 {name=p7 lab=iref}
C {opin.sym} -300 320 0 0 {name=p8 lab=t_ota}
C {opin.sym} -300 360 0 0 {name=p9 lab=t_in}
C {opin.sym} -300 400 0 0 {name=p10 lab=t_tia}
T {reference} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -60 {lab=iref}
C {lab_pin.sym} 20 -60 0 1 {name=l11 lab=iref}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=vss}
N 20 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=iref}
T {I_ref diode, two 2 um fingers} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN2 L=4 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 190 20 160 {lab=vp}
C {lab_pin.sym} 20 160 0 1 {name=l15 lab=vp}
N 20 250 20 280 {lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l16 lab=vss}
N 20 220 160 220 {lab=vss}
C {lab_pin.sym} 160 220 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=iref}
T {copy of MN1, I_ref} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPD L=2 W=34 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 410 20 380 {lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l19 lab=vdd}
N 20 470 20 500 {lab=vp}
C {lab_pin.sym} 20 500 0 1 {name=l20 lab=vp}
N 20 440 160 440 {lab=vdd}
C {lab_pin.sym} 160 440 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l22 lab=vp}
T {17 fingers at I_ref, so a two-finger Iu is 2 I_ref/17} 260 430 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
N 0 630 0 600 {lab=vp}
C {lab_pin.sym} 0 600 0 1 {name=l23 lab=vp}
N 0 690 0 720 {lab=vss}
C {lab_pin.sym} 0 720 0 1 {name=l24 lab=vss}
T {wire-load estimate} 260 650 0 0 0.2 0.2 {}
T {test_en inverter} -60 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 870 20 840 {lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l25 lab=vdd}
N 20 930 20 960 {lab=tnb}
C {lab_pin.sym} 20 960 0 1 {name=l26 lab=tnb}
N 20 900 160 900 {lab=vdd}
C {lab_pin.sym} 160 900 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l28 lab=test_en}
T {logic inverter} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MNT L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1090 20 1060 {lab=tnb}
C {lab_pin.sym} 20 1060 0 1 {name=l29 lab=tnb}
N 20 1150 20 1180 {lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l30 lab=vss}
N 20 1120 160 1120 {lab=vss}
C {lab_pin.sym} 160 1120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -20 1120 0 0 {name=l32 lab=test_en}
T {logic inverter} 260 1110 0 0 0.2 0.2 {}
T {t_ota gate lines} 840 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSO0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -30 920 -60 {lab=go0}
C {lab_pin.sym} 920 -60 0 1 {name=l33 lab=go0}
N 920 30 920 60 {lab=vp}
C {lab_pin.sym} 920 60 0 1 {name=l34 lab=vp}
N 920 0 1060 0 {lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=trim0}
T {passes vp while the bit is set} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MUO0 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 190 920 160 {lab=vdd}
C {lab_pin.sym} 920 160 0 1 {name=l37 lab=vdd}
N 920 250 920 280 {lab=go0}
C {lab_pin.sym} 920 280 0 1 {name=l38 lab=go0}
N 920 220 1060 220 {lab=vdd}
C {lab_pin.sym} 1060 220 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 220 0 0 {name=l40 lab=trim0}
T {else holds the line at vdd} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MSO1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 410 920 380 {lab=go1}
C {lab_pin.sym} 920 380 0 1 {name=l41 lab=go1}
N 920 470 920 500 {lab=vp}
C {lab_pin.sym} 920 500 0 1 {name=l42 lab=vp}
N 920 440 1060 440 {lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=l44 lab=trim1}
T {bit 1, same as MSO0} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=MUO1 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 630 920 600 {lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l45 lab=vdd}
N 920 690 920 720 {lab=go1}
C {lab_pin.sym} 920 720 0 1 {name=l46 lab=go1}
N 920 660 1060 660 {lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l48 lab=trim1}
T {bit 1, same as MUO0} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=MSO2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 850 920 820 {lab=go2}
C {lab_pin.sym} 920 820 0 1 {name=l49 lab=go2}
N 920 910 920 940 {lab=vp}
C {lab_pin.sym} 920 940 0 1 {name=l50 lab=vp}
N 920 880 1060 880 {lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 880 880 0 0 {name=l52 lab=trim2}
T {bit 2, same as MSO0} 1160 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=MUO2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 1070 920 1040 {lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=l53 lab=vdd}
N 920 1130 920 1160 {lab=go2}
C {lab_pin.sym} 920 1160 0 1 {name=l54 lab=go2}
N 920 1100 1060 1100 {lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l56 lab=trim2}
T {bit 2, same as MUO0} 1160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=MSO3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 1290 920 1260 {lab=go3}
C {lab_pin.sym} 920 1260 0 1 {name=l57 lab=go3}
N 920 1350 920 1380 {lab=vp}
C {lab_pin.sym} 920 1380 0 1 {name=l58 lab=vp}
N 920 1320 1060 1320 {lab=vss}
C {lab_pin.sym} 1060 1320 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 880 1320 0 0 {name=l60 lab=trim3}
T {bit 3, same as MSO0} 1160 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1540 0 0 {name=MUO3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 1510 920 1480 {lab=vdd}
C {lab_pin.sym} 920 1480 0 1 {name=l61 lab=vdd}
N 920 1570 920 1600 {lab=go3}
C {lab_pin.sym} 920 1600 0 1 {name=l62 lab=go3}
N 920 1540 1060 1540 {lab=vdd}
C {lab_pin.sym} 1060 1540 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 1540 0 0 {name=l64 lab=trim3}
T {bit 3, same as MUO0} 1160 1530 0 0 0.2 0.2 {}
T {t_in and t_tia gate line} 1740 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -30 1820 -60 {lab=gi}
C {lab_pin.sym} 1820 -60 0 1 {name=l65 lab=gi}
N 1820 30 1820 60 {lab=vp}
C {lab_pin.sym} 1820 60 0 1 {name=l66 lab=vp}
N 1820 0 1960 0 {lab=vss}
C {lab_pin.sym} 1960 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l68 lab=tnb}
T {passes vp, off in test mode} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MUI L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 190 1820 160 {lab=vdd}
C {lab_pin.sym} 1820 160 0 1 {name=l69 lab=vdd}
N 1820 250 1820 280 {lab=gi}
C {lab_pin.sym} 1820 280 0 1 {name=l70 lab=gi}
N 1820 220 1960 220 {lab=vdd}
C {lab_pin.sym} 1960 220 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 220 0 0 {name=l72 lab=tnb}
T {holds the line at vdd in test mode} 2060 210 0 0 0.2 0.2 {}
T {t_ota mirror} 2640 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MF0 L=2 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 -30 2720 -60 {lab=vdd}
C {lab_pin.sym} 2720 -60 0 1 {name=l73 lab=vdd}
N 2720 30 2720 60 {lab=t_ota}
C {lab_pin.sym} 2720 60 0 1 {name=l74 lab=t_ota}
N 2720 0 2860 0 {lab=vdd}
C {lab_pin.sym} 2860 0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l76 lab=vp}
T {fixed part, 2.5 Iu in W=2 L=2 fingers, sized from f ~ tail^0.4} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=MB00 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 190 2720 160 {lab=vdd}
C {lab_pin.sym} 2720 160 0 1 {name=l77 lab=vdd}
N 2720 250 2720 280 {lab=t_ota}
C {lab_pin.sym} 2720 280 0 1 {name=l78 lab=t_ota}
N 2720 220 2860 220 {lab=vdd}
C {lab_pin.sym} 2860 220 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2680 220 0 0 {name=l80 lab=go0}
T {bit 0, 1 Iu} 2960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 440 0 0 {name=MB01 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 410 2720 380 {lab=vdd}
C {lab_pin.sym} 2720 380 0 1 {name=l81 lab=vdd}
N 2720 470 2720 500 {lab=t_ota}
C {lab_pin.sym} 2720 500 0 1 {name=l82 lab=t_ota}
N 2720 440 2860 440 {lab=vdd}
C {lab_pin.sym} 2860 440 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2680 440 0 0 {name=l84 lab=go1}
T {bit 1, 2 Iu} 2960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=MB02 L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 630 2720 600 {lab=vdd}
C {lab_pin.sym} 2720 600 0 1 {name=l85 lab=vdd}
N 2720 690 2720 720 {lab=t_ota}
C {lab_pin.sym} 2720 720 0 1 {name=l86 lab=t_ota}
N 2720 660 2860 660 {lab=vdd}
C {lab_pin.sym} 2860 660 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2680 660 0 0 {name=l88 lab=go2}
T {bit 2, 4 Iu} 2960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=MB03 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 850 2720 820 {lab=vdd}
C {lab_pin.sym} 2720 820 0 1 {name=l89 lab=vdd}
N 2720 910 2720 940 {lab=t_ota}
C {lab_pin.sym} 2720 940 0 1 {name=l90 lab=t_ota}
N 2720 880 2860 880 {lab=vdd}
C {lab_pin.sym} 2860 880 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2680 880 0 0 {name=l92 lab=go3}
T {bit 3, 8 Iu} 2960 870 0 0 0.2 0.2 {}
C {capa.sym} 2700 1100 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
N 2700 1070 2700 1040 {lab=t_ota}
C {lab_pin.sym} 2700 1040 0 1 {name=l93 lab=t_ota}
N 2700 1130 2700 1160 {lab=vss}
C {lab_pin.sym} 2700 1160 0 1 {name=l94 lab=vss}
T {wire-load estimate} 2960 1090 0 0 0.2 0.2 {}
T {t_in mirror} 3540 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MF1 L=2 W=34 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -30 3620 -60 {lab=vdd}
C {lab_pin.sym} 3620 -60 0 1 {name=l95 lab=vdd}
N 3620 30 3620 60 {lab=t_in}
C {lab_pin.sym} 3620 60 0 1 {name=l96 lab=t_in}
N 3620 0 3760 0 {lab=vdd}
C {lab_pin.sym} 3760 0 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l98 lab=gi}
T {I_ref, 17 W=2 L=2 fingers as MPD} 3860 -10 0 0 0.2 0.2 {}
C {capa.sym} 3600 220 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
N 3600 190 3600 160 {lab=t_in}
C {lab_pin.sym} 3600 160 0 1 {name=l99 lab=t_in}
N 3600 250 3600 280 {lab=vss}
C {lab_pin.sym} 3600 280 0 1 {name=l100 lab=vss}
T {wire-load estimate} 3860 210 0 0 0.2 0.2 {}
T {t_tia mirror} 4440 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MF2 L=2 W=34 nf=17 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 -30 4520 -60 {lab=vdd}
C {lab_pin.sym} 4520 -60 0 1 {name=l101 lab=vdd}
N 4520 30 4520 60 {lab=t_tia}
C {lab_pin.sym} 4520 60 0 1 {name=l102 lab=t_tia}
N 4520 0 4660 0 {lab=vdd}
C {lab_pin.sym} 4660 0 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l104 lab=gi}
T {I_ref, 17 W=2 L=2 fingers as MPD} 4760 -10 0 0 0.2 0.2 {}
C {capa.sym} 4500 220 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
N 4500 190 4500 160 {lab=t_tia}
C {lab_pin.sym} 4500 160 0 1 {name=l105 lab=t_tia}
N 4500 250 4500 280 {lab=vss}
C {lab_pin.sym} 4500 280 0 1 {name=l106 lab=vss}
T {wire-load estimate} 4760 210 0 0 0.2 0.2 {}
T {Generated by xschem/generator/trim.py. Edit that script and rerun it, not this file.} -300 -160 0 0 0.3 0.3 {}
