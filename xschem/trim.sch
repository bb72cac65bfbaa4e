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
T {t_in and t_tia gate lines} 1740 -110 0 0 0.4 0.4 {}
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
T {fixed part, off in test mode} 2060 -10 0 0 0.2 0.2 {}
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
T {holds the fixed part off} 2060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MSI0a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 410 1820 380 {lab=gi0}
C {lab_pin.sym} 1820 380 0 1 {name=l73 lab=gi0}
N 1820 470 1820 500 {lab=si0}
C {lab_pin.sym} 1820 500 0 1 {name=l74 lab=si0}
N 1820 440 1960 440 {lab=vss}
C {lab_pin.sym} 1960 440 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l76 lab=trim0}
T {series pair passes vp for the bit and not test_en} 2060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MSI0b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 630 1820 600 {lab=si0}
C {lab_pin.sym} 1820 600 0 1 {name=l77 lab=si0}
N 1820 690 1820 720 {lab=vp}
C {lab_pin.sym} 1820 720 0 1 {name=l78 lab=vp}
N 1820 660 1960 660 {lab=vss}
C {lab_pin.sym} 1960 660 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1780 660 0 0 {name=l80 lab=tnb}
T {same as MSI0a} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=MUI0a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 850 1820 820 {lab=vdd}
C {lab_pin.sym} 1820 820 0 1 {name=l81 lab=vdd}
N 1820 910 1820 940 {lab=gi0}
C {lab_pin.sym} 1820 940 0 1 {name=l82 lab=gi0}
N 1820 880 1960 880 {lab=vdd}
C {lab_pin.sym} 1960 880 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1780 880 0 0 {name=l84 lab=trim0}
T {parallel pull-ups, NAND to vp} 2060 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MUI0b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 1070 1820 1040 {lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l85 lab=vdd}
N 1820 1130 1820 1160 {lab=gi0}
C {lab_pin.sym} 1820 1160 0 1 {name=l86 lab=gi0}
N 1820 1100 1960 1100 {lab=vdd}
C {lab_pin.sym} 1960 1100 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l88 lab=tnb}
T {same as MUI0a} 2060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MSI1a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 1290 1820 1260 {lab=gi1}
C {lab_pin.sym} 1820 1260 0 1 {name=l89 lab=gi1}
N 1820 1350 1820 1380 {lab=si1}
C {lab_pin.sym} 1820 1380 0 1 {name=l90 lab=si1}
N 1820 1320 1960 1320 {lab=vss}
C {lab_pin.sym} 1960 1320 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1780 1320 0 0 {name=l92 lab=trim1}
T {bit 1, same as MSI0a} 2060 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=MSI1b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 1510 1820 1480 {lab=si1}
C {lab_pin.sym} 1820 1480 0 1 {name=l93 lab=si1}
N 1820 1570 1820 1600 {lab=vp}
C {lab_pin.sym} 1820 1600 0 1 {name=l94 lab=vp}
N 1820 1540 1960 1540 {lab=vss}
C {lab_pin.sym} 1960 1540 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1780 1540 0 0 {name=l96 lab=tnb}
T {same as MSI0a} 2060 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MUI1a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 1730 1820 1700 {lab=vdd}
C {lab_pin.sym} 1820 1700 0 1 {name=l97 lab=vdd}
N 1820 1790 1820 1820 {lab=gi1}
C {lab_pin.sym} 1820 1820 0 1 {name=l98 lab=gi1}
N 1820 1760 1960 1760 {lab=vdd}
C {lab_pin.sym} 1960 1760 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1780 1760 0 0 {name=l100 lab=trim1}
T {bit 1, same as MUI0a} 2060 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=MUI1b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 1950 1820 1920 {lab=vdd}
C {lab_pin.sym} 1820 1920 0 1 {name=l101 lab=vdd}
N 1820 2010 1820 2040 {lab=gi1}
C {lab_pin.sym} 1820 2040 0 1 {name=l102 lab=gi1}
N 1820 1980 1960 1980 {lab=vdd}
C {lab_pin.sym} 1960 1980 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1780 1980 0 0 {name=l104 lab=tnb}
T {same as MUI0a} 2060 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=MSI2a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 2170 1820 2140 {lab=gi2}
C {lab_pin.sym} 1820 2140 0 1 {name=l105 lab=gi2}
N 1820 2230 1820 2260 {lab=si2}
C {lab_pin.sym} 1820 2260 0 1 {name=l106 lab=si2}
N 1820 2200 1960 2200 {lab=vss}
C {lab_pin.sym} 1960 2200 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1780 2200 0 0 {name=l108 lab=trim2}
T {bit 2, same as MSI0a} 2060 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2420 0 0 {name=MSI2b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 2390 1820 2360 {lab=si2}
C {lab_pin.sym} 1820 2360 0 1 {name=l109 lab=si2}
N 1820 2450 1820 2480 {lab=vp}
C {lab_pin.sym} 1820 2480 0 1 {name=l110 lab=vp}
N 1820 2420 1960 2420 {lab=vss}
C {lab_pin.sym} 1960 2420 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1780 2420 0 0 {name=l112 lab=tnb}
T {same as MSI0a} 2060 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2640 0 0 {name=MUI2a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 2610 1820 2580 {lab=vdd}
C {lab_pin.sym} 1820 2580 0 1 {name=l113 lab=vdd}
N 1820 2670 1820 2700 {lab=gi2}
C {lab_pin.sym} 1820 2700 0 1 {name=l114 lab=gi2}
N 1820 2640 1960 2640 {lab=vdd}
C {lab_pin.sym} 1960 2640 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1780 2640 0 0 {name=l116 lab=trim2}
T {bit 2, same as MUI0a} 2060 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2860 0 0 {name=MUI2b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 2830 1820 2800 {lab=vdd}
C {lab_pin.sym} 1820 2800 0 1 {name=l117 lab=vdd}
N 1820 2890 1820 2920 {lab=gi2}
C {lab_pin.sym} 1820 2920 0 1 {name=l118 lab=gi2}
N 1820 2860 1960 2860 {lab=vdd}
C {lab_pin.sym} 1960 2860 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1780 2860 0 0 {name=l120 lab=tnb}
T {same as MUI0a} 2060 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3080 0 0 {name=MSI3a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 3050 1820 3020 {lab=gi3}
C {lab_pin.sym} 1820 3020 0 1 {name=l121 lab=gi3}
N 1820 3110 1820 3140 {lab=si3}
C {lab_pin.sym} 1820 3140 0 1 {name=l122 lab=si3}
N 1820 3080 1960 3080 {lab=vss}
C {lab_pin.sym} 1960 3080 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1780 3080 0 0 {name=l124 lab=trim3}
T {bit 3, same as MSI0a} 2060 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3300 0 0 {name=MSI3b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 3270 1820 3240 {lab=si3}
C {lab_pin.sym} 1820 3240 0 1 {name=l125 lab=si3}
N 1820 3330 1820 3360 {lab=vp}
C {lab_pin.sym} 1820 3360 0 1 {name=l126 lab=vp}
N 1820 3300 1960 3300 {lab=vss}
C {lab_pin.sym} 1960 3300 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1780 3300 0 0 {name=l128 lab=tnb}
T {same as MSI0a} 2060 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3520 0 0 {name=MUI3a L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 3490 1820 3460 {lab=vdd}
C {lab_pin.sym} 1820 3460 0 1 {name=l129 lab=vdd}
N 1820 3550 1820 3580 {lab=gi3}
C {lab_pin.sym} 1820 3580 0 1 {name=l130 lab=gi3}
N 1820 3520 1960 3520 {lab=vdd}
C {lab_pin.sym} 1960 3520 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1780 3520 0 0 {name=l132 lab=trim3}
T {bit 3, same as MUI0a} 2060 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3740 0 0 {name=MUI3b L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 3710 1820 3680 {lab=vdd}
C {lab_pin.sym} 1820 3680 0 1 {name=l133 lab=vdd}
N 1820 3770 1820 3800 {lab=gi3}
C {lab_pin.sym} 1820 3800 0 1 {name=l134 lab=gi3}
N 1820 3740 1960 3740 {lab=vdd}
C {lab_pin.sym} 1960 3740 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1780 3740 0 0 {name=l136 lab=tnb}
T {same as MUI0a} 2060 3730 0 0 0.2 0.2 {}
T {t_ota mirror} 2640 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MF0 L=2 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 -30 2720 -60 {lab=vdd}
C {lab_pin.sym} 2720 -60 0 1 {name=l137 lab=vdd}
N 2720 30 2720 60 {lab=t_ota}
C {lab_pin.sym} 2720 60 0 1 {name=l138 lab=t_ota}
N 2720 0 2860 0 {lab=vdd}
C {lab_pin.sym} 2860 0 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l140 lab=vp}
T {fixed part, 2.5 Iu in W=2 L=2 fingers, sized from f ~ tail^0.4} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=MB00 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 190 2720 160 {lab=vdd}
C {lab_pin.sym} 2720 160 0 1 {name=l141 lab=vdd}
N 2720 250 2720 280 {lab=t_ota}
C {lab_pin.sym} 2720 280 0 1 {name=l142 lab=t_ota}
N 2720 220 2860 220 {lab=vdd}
C {lab_pin.sym} 2860 220 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2680 220 0 0 {name=l144 lab=go0}
T {bit 0, 1 Iu} 2960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 440 0 0 {name=MB01 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 410 2720 380 {lab=vdd}
C {lab_pin.sym} 2720 380 0 1 {name=l145 lab=vdd}
N 2720 470 2720 500 {lab=t_ota}
C {lab_pin.sym} 2720 500 0 1 {name=l146 lab=t_ota}
N 2720 440 2860 440 {lab=vdd}
C {lab_pin.sym} 2860 440 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2680 440 0 0 {name=l148 lab=go1}
T {bit 1, 2 Iu} 2960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=MB02 L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 630 2720 600 {lab=vdd}
C {lab_pin.sym} 2720 600 0 1 {name=l149 lab=vdd}
N 2720 690 2720 720 {lab=t_ota}
C {lab_pin.sym} 2720 720 0 1 {name=l150 lab=t_ota}
N 2720 660 2860 660 {lab=vdd}
C {lab_pin.sym} 2860 660 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2680 660 0 0 {name=l152 lab=go2}
T {bit 2, 4 Iu} 2960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=MB03 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 850 2720 820 {lab=vdd}
C {lab_pin.sym} 2720 820 0 1 {name=l153 lab=vdd}
N 2720 910 2720 940 {lab=t_ota}
C {lab_pin.sym} 2720 940 0 1 {name=l154 lab=t_ota}
N 2720 880 2860 880 {lab=vdd}
C {lab_pin.sym} 2860 880 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2680 880 0 0 {name=l156 lab=go3}
T {bit 3, 8 Iu} 2960 870 0 0 0.2 0.2 {}
C {capa.sym} 2700 1100 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
N 2700 1070 2700 1040 {lab=t_ota}
C {lab_pin.sym} 2700 1040 0 1 {name=l157 lab=t_ota}
N 2700 1130 2700 1160 {lab=vss}
C {lab_pin.sym} 2700 1160 0 1 {name=l158 lab=vss}
T {wire-load estimate} 2960 1090 0 0 0.2 0.2 {}
T {t_in mirror} 3540 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MF1 L=2 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -30 3620 -60 {lab=vdd}
C {lab_pin.sym} 3620 -60 0 1 {name=l159 lab=vdd}
N 3620 30 3620 60 {lab=t_in}
C {lab_pin.sym} 3620 60 0 1 {name=l160 lab=t_in}
N 3620 0 3760 0 {lab=vdd}
C {lab_pin.sym} 3760 0 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l162 lab=gi}
T {fixed part, 2.5 Iu in W=2 L=2 fingers, sized from f ~ tail^0.4} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 220 0 0 {name=MB10 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 190 3620 160 {lab=vdd}
C {lab_pin.sym} 3620 160 0 1 {name=l163 lab=vdd}
N 3620 250 3620 280 {lab=t_in}
C {lab_pin.sym} 3620 280 0 1 {name=l164 lab=t_in}
N 3620 220 3760 220 {lab=vdd}
C {lab_pin.sym} 3760 220 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3580 220 0 0 {name=l166 lab=gi0}
T {bit 0, 1 Iu} 3860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 440 0 0 {name=MB11 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 410 3620 380 {lab=vdd}
C {lab_pin.sym} 3620 380 0 1 {name=l167 lab=vdd}
N 3620 470 3620 500 {lab=t_in}
C {lab_pin.sym} 3620 500 0 1 {name=l168 lab=t_in}
N 3620 440 3760 440 {lab=vdd}
C {lab_pin.sym} 3760 440 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3580 440 0 0 {name=l170 lab=gi1}
T {bit 1, 2 Iu} 3860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 660 0 0 {name=MB12 L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 630 3620 600 {lab=vdd}
C {lab_pin.sym} 3620 600 0 1 {name=l171 lab=vdd}
N 3620 690 3620 720 {lab=t_in}
C {lab_pin.sym} 3620 720 0 1 {name=l172 lab=t_in}
N 3620 660 3760 660 {lab=vdd}
C {lab_pin.sym} 3760 660 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 3580 660 0 0 {name=l174 lab=gi2}
T {bit 2, 4 Iu} 3860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 880 0 0 {name=MB13 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 850 3620 820 {lab=vdd}
C {lab_pin.sym} 3620 820 0 1 {name=l175 lab=vdd}
N 3620 910 3620 940 {lab=t_in}
C {lab_pin.sym} 3620 940 0 1 {name=l176 lab=t_in}
N 3620 880 3760 880 {lab=vdd}
C {lab_pin.sym} 3760 880 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 3580 880 0 0 {name=l178 lab=gi3}
T {bit 3, 8 Iu} 3860 870 0 0 0.2 0.2 {}
C {capa.sym} 3600 1100 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
N 3600 1070 3600 1040 {lab=t_in}
C {lab_pin.sym} 3600 1040 0 1 {name=l179 lab=t_in}
N 3600 1130 3600 1160 {lab=vss}
C {lab_pin.sym} 3600 1160 0 1 {name=l180 lab=vss}
T {wire-load estimate} 3860 1090 0 0 0.2 0.2 {}
T {t_tia mirror} 4440 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MF2 L=2 W=10 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 -30 4520 -60 {lab=vdd}
C {lab_pin.sym} 4520 -60 0 1 {name=l181 lab=vdd}
N 4520 30 4520 60 {lab=t_tia}
C {lab_pin.sym} 4520 60 0 1 {name=l182 lab=t_tia}
N 4520 0 4660 0 {lab=vdd}
C {lab_pin.sym} 4660 0 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 4480 0 0 0 {name=l184 lab=gi}
T {fixed part, 2.5 Iu in W=2 L=2 fingers, sized from f ~ tail^0.4} 4760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 220 0 0 {name=MB20 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 190 4520 160 {lab=vdd}
C {lab_pin.sym} 4520 160 0 1 {name=l185 lab=vdd}
N 4520 250 4520 280 {lab=t_tia}
C {lab_pin.sym} 4520 280 0 1 {name=l186 lab=t_tia}
N 4520 220 4660 220 {lab=vdd}
C {lab_pin.sym} 4660 220 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 4480 220 0 0 {name=l188 lab=gi0}
T {bit 0, 1 Iu} 4760 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 440 0 0 {name=MB21 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 410 4520 380 {lab=vdd}
C {lab_pin.sym} 4520 380 0 1 {name=l189 lab=vdd}
N 4520 470 4520 500 {lab=t_tia}
C {lab_pin.sym} 4520 500 0 1 {name=l190 lab=t_tia}
N 4520 440 4660 440 {lab=vdd}
C {lab_pin.sym} 4660 440 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 4480 440 0 0 {name=l192 lab=gi1}
T {bit 1, 2 Iu} 4760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 660 0 0 {name=MB22 L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 630 4520 600 {lab=vdd}
C {lab_pin.sym} 4520 600 0 1 {name=l193 lab=vdd}
N 4520 690 4520 720 {lab=t_tia}
C {lab_pin.sym} 4520 720 0 1 {name=l194 lab=t_tia}
N 4520 660 4660 660 {lab=vdd}
C {lab_pin.sym} 4660 660 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4480 660 0 0 {name=l196 lab=gi2}
T {bit 2, 4 Iu} 4760 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 880 0 0 {name=MB23 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4520 850 4520 820 {lab=vdd}
C {lab_pin.sym} 4520 820 0 1 {name=l197 lab=vdd}
N 4520 910 4520 940 {lab=t_tia}
C {lab_pin.sym} 4520 940 0 1 {name=l198 lab=t_tia}
N 4520 880 4660 880 {lab=vdd}
C {lab_pin.sym} 4660 880 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 4480 880 0 0 {name=l200 lab=gi3}
T {bit 3, 8 Iu} 4760 870 0 0 0.2 0.2 {}
C {capa.sym} 4500 1100 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
N 4500 1070 4500 1040 {lab=t_tia}
C {lab_pin.sym} 4500 1040 0 1 {name=l201 lab=t_tia}
N 4500 1130 4500 1160 {lab=vss}
C {lab_pin.sym} 4500 1160 0 1 {name=l202 lab=vss}
T {wire-load estimate} 4760 1090 0 0 0.2 0.2 {}
T {Generated by xschem/generator/trim.py. Edit that script and rerun it, not this file.} -300 -160 0 0 0.3 0.3 {}
