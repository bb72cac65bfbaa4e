v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {opin.sym} -300 80 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 120 0 0 {name=p3 lab=itrim}
C {opin.sym} -300 160 0 0 {name=p4 lab=isq}
C {opin.sym} -300 200 0 0 {name=p5 lab=iptat}
T {beta multiplier} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -60 {lab=vn}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=vn}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
N 20 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=vn}
T {W/L 1 as the OTA pair device, long for matching} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2 L=4 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 190 20 160 {lab=vp}
C {lab_pin.sym} 20 160 0 1 {name=l10 lab=vp}
N 20 250 20 280 {lab=ns}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=ns}
N 20 220 160 220 {lab=vss}
C {lab_pin.sym} 160 220 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l13 lab=vn}
T {four unit fingers, K=4} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RB1 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
N 0 410 0 380 {lab=ns}
C {lab_pin.sym} 0 380 0 1 {name=l14 lab=ns}
N 0 470 0 500 {lab=rb1}
C {lab_pin.sym} 0 500 0 1 {name=l15 lab=rb1}
N -20 440 -60 440 {lab=vss}
C {lab_pin.sym} -60 440 0 0 {name=l16 lab=vss}
T {11.7 kOhm sets I_ref near 10 uA, W=1 units} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RB2 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
N 0 630 0 600 {lab=rb1}
C {lab_pin.sym} 0 600 0 1 {name=l17 lab=rb1}
N 0 690 0 720 {lab=rb2}
C {lab_pin.sym} 0 720 0 1 {name=l18 lab=rb2}
N -20 660 -60 660 {lab=vss}
C {lab_pin.sym} -60 660 0 0 {name=l19 lab=vss}
T {same as RB1} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RB3 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
N 0 850 0 820 {lab=rb2}
C {lab_pin.sym} 0 820 0 1 {name=l20 lab=rb2}
N 0 910 0 940 {lab=rb3}
C {lab_pin.sym} 0 940 0 1 {name=l21 lab=rb3}
N -20 880 -60 880 {lab=vss}
C {lab_pin.sym} -60 880 0 0 {name=l22 lab=vss}
T {same as RB1} 260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RB4 W=1 L=8 model=res_high_po spiceprefix=X mult=1}
N 0 1070 0 1040 {lab=rb3}
C {lab_pin.sym} 0 1040 0 1 {name=l23 lab=rb3}
N 0 1130 0 1160 {lab=vss}
C {lab_pin.sym} 0 1160 0 1 {name=l24 lab=vss}
N -20 1100 -60 1100 {lab=vss}
C {lab_pin.sym} -60 1100 0 0 {name=l25 lab=vss}
T {same as RB1} 260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP1 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1290 20 1260 {lab=vdd}
C {lab_pin.sym} 20 1260 0 1 {name=l26 lab=vdd}
N 20 1350 20 1380 {lab=vn}
C {lab_pin.sym} 20 1380 0 1 {name=l27 lab=vn}
N 20 1320 160 1320 {lab=vdd}
C {lab_pin.sym} 160 1320 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l29 lab=vp}
T {W/L 20 keeps Vsg near 1.25 V at ss_cold} 260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MP2 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1510 20 1480 {lab=vdd}
C {lab_pin.sym} 20 1480 0 1 {name=l30 lab=vdd}
N 20 1570 20 1600 {lab=vp}
C {lab_pin.sym} 20 1600 0 1 {name=l31 lab=vp}
N 20 1540 160 1540 {lab=vdd}
C {lab_pin.sym} 160 1540 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l33 lab=vp}
T {same as MP1} 260 1530 0 0 0.2 0.2 {}
C {capa.sym} 0 1760 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load"}
N 0 1730 0 1700 {lab=vn}
C {lab_pin.sym} 0 1700 0 1 {name=l34 lab=vn}
N 0 1790 0 1820 {lab=vss}
C {lab_pin.sym} 0 1820 0 1 {name=l35 lab=vss}
T {wire-load estimate} 260 1750 0 0 0.2 0.2 {}
C {capa.sym} 0 1980 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
N 0 1950 0 1920 {lab=vp}
C {lab_pin.sym} 0 1920 0 1 {name=l36 lab=vp}
N 0 2010 0 2040 {lab=vss}
C {lab_pin.sym} 0 2040 0 1 {name=l37 lab=vss}
T {wire-load estimate} 260 1970 0 0 0.2 0.2 {}
T {vcm replica and filter} 840 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP5 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -30 920 -60 {lab=vdd}
C {lab_pin.sym} 920 -60 0 1 {name=l38 lab=vdd}
N 920 30 920 60 {lab=vcmr}
C {lab_pin.sym} 920 60 0 1 {name=l39 lab=vcmr}
N 920 0 1060 0 {lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l41 lab=vp}
T {half of MP2, I_ref/2} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MV L=4 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 190 920 160 {lab=vcmr}
C {lab_pin.sym} 920 160 0 1 {name=l42 lab=vcmr}
N 920 250 920 280 {lab=vss}
C {lab_pin.sym} 920 280 0 1 {name=l43 lab=vss}
N 920 220 1060 220 {lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 880 220 0 0 {name=l45 lab=vg}
T {W/L 0.6 keeps Vgs near threshold, so vcm follows the pair's Vth more than I_ref} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 440 0 0 {name=RF1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 410 900 380 {lab=vcmr}
C {lab_pin.sym} 900 380 0 1 {name=l46 lab=vcmr}
N 900 470 900 500 {lab=rf1}
C {lab_pin.sym} 900 500 0 1 {name=l47 lab=rf1}
N 880 440 840 440 {lab=vss}
C {lab_pin.sym} 840 440 0 0 {name=l48 lab=vss}
T {4 MOhm with CF1, pole near 4 kHz} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 660 0 0 {name=RF2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 630 900 600 {lab=rf1}
C {lab_pin.sym} 900 600 0 1 {name=l49 lab=rf1}
N 900 690 900 720 {lab=rf2}
C {lab_pin.sym} 900 720 0 1 {name=l50 lab=rf2}
N 880 660 840 660 {lab=vss}
C {lab_pin.sym} 840 660 0 0 {name=l51 lab=vss}
T {same as RF1} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 880 0 0 {name=RF3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 850 900 820 {lab=rf2}
C {lab_pin.sym} 900 820 0 1 {name=l52 lab=rf2}
N 900 910 900 940 {lab=rf3}
C {lab_pin.sym} 900 940 0 1 {name=l53 lab=rf3}
N 880 880 840 880 {lab=vss}
C {lab_pin.sym} 840 880 0 0 {name=l54 lab=vss}
T {same as RF1} 1160 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1100 0 0 {name=RF4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 1070 900 1040 {lab=rf3}
C {lab_pin.sym} 900 1040 0 1 {name=l55 lab=rf3}
N 900 1130 900 1160 {lab=rf4}
C {lab_pin.sym} 900 1160 0 1 {name=l56 lab=rf4}
N 880 1100 840 1100 {lab=vss}
C {lab_pin.sym} 840 1100 0 0 {name=l57 lab=vss}
T {same as RF1} 1160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1320 0 0 {name=RF5 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 1290 900 1260 {lab=rf4}
C {lab_pin.sym} 900 1260 0 1 {name=l58 lab=rf4}
N 900 1350 900 1380 {lab=rf5}
C {lab_pin.sym} 900 1380 0 1 {name=l59 lab=rf5}
N 880 1320 840 1320 {lab=vss}
C {lab_pin.sym} 840 1320 0 0 {name=l60 lab=vss}
T {same as RF1} 1160 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1540 0 0 {name=RF6 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 1510 900 1480 {lab=rf5}
C {lab_pin.sym} 900 1480 0 1 {name=l61 lab=rf5}
N 900 1570 900 1600 {lab=rf6}
C {lab_pin.sym} 900 1600 0 1 {name=l62 lab=rf6}
N 880 1540 840 1540 {lab=vss}
C {lab_pin.sym} 840 1540 0 0 {name=l63 lab=vss}
T {same as RF1} 1160 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1760 0 0 {name=RF7 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 1730 900 1700 {lab=rf6}
C {lab_pin.sym} 900 1700 0 1 {name=l64 lab=rf6}
N 900 1790 900 1820 {lab=rf7}
C {lab_pin.sym} 900 1820 0 1 {name=l65 lab=rf7}
N 880 1760 840 1760 {lab=vss}
C {lab_pin.sym} 840 1760 0 0 {name=l66 lab=vss}
T {same as RF1} 1160 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1980 0 0 {name=RF8 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 1950 900 1920 {lab=rf7}
C {lab_pin.sym} 900 1920 0 1 {name=l67 lab=rf7}
N 900 2010 900 2040 {lab=rf8}
C {lab_pin.sym} 900 2040 0 1 {name=l68 lab=rf8}
N 880 1980 840 1980 {lab=vss}
C {lab_pin.sym} 840 1980 0 0 {name=l69 lab=vss}
T {same as RF1} 1160 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2200 0 0 {name=RF9 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 2170 900 2140 {lab=rf8}
C {lab_pin.sym} 900 2140 0 1 {name=l70 lab=rf8}
N 900 2230 900 2260 {lab=rf9}
C {lab_pin.sym} 900 2260 0 1 {name=l71 lab=rf9}
N 880 2200 840 2200 {lab=vss}
C {lab_pin.sym} 840 2200 0 0 {name=l72 lab=vss}
T {same as RF1} 1160 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2420 0 0 {name=RF10 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 2390 900 2360 {lab=rf9}
C {lab_pin.sym} 900 2360 0 1 {name=l73 lab=rf9}
N 900 2450 900 2480 {lab=vcm}
C {lab_pin.sym} 900 2480 0 1 {name=l74 lab=vcm}
N 880 2420 840 2420 {lab=vss}
C {lab_pin.sym} 840 2420 0 0 {name=l75 lab=vss}
T {same as RF1} 1160 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2640 0 0 {name=CF1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
N 900 2610 900 2580 {lab=vcm}
C {lab_pin.sym} 900 2580 0 1 {name=l76 lab=vcm}
N 900 2670 900 2700 {lab=vss}
C {lab_pin.sym} 900 2700 0 1 {name=l77 lab=vss}
T {10 pF} 1160 2630 0 0 0.2 0.2 {}
T {outputs} 1740 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP3 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 -30 1820 -60 {lab=vdd}
C {lab_pin.sym} 1820 -60 0 1 {name=l78 lab=vdd}
N 1820 30 1820 60 {lab=itrim}
C {lab_pin.sym} 1820 60 0 1 {name=l79 lab=itrim}
N 1820 0 1960 0 {lab=vdd}
C {lab_pin.sym} 1960 0 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l81 lab=vp}
T {I_ref to the trim mirror, same as MP2} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MP4 L=2 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 190 1820 160 {lab=vdd}
C {lab_pin.sym} 1820 160 0 1 {name=l82 lab=vdd}
N 1820 250 1820 280 {lab=isq}
C {lab_pin.sym} 1820 280 0 1 {name=l83 lab=isq}
N 1820 220 1960 220 {lab=vdd}
C {lab_pin.sym} 1960 220 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1780 220 0 0 {name=l85 lab=vp}
T {I_ref to the squarer, same as MP2} 2060 210 0 0 0.2 0.2 {}
T {PTAT reference} 2640 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MQ1 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 -30 2720 -60 {lab=vq}
C {lab_pin.sym} 2720 -60 0 1 {name=l86 lab=vq}
N 2720 30 2720 60 {lab=vss}
C {lab_pin.sym} 2720 60 0 1 {name=l87 lab=vss}
N 2720 0 2860 0 {lab=vss}
C {lab_pin.sym} 2860 0 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l89 lab=vq}
T {W/L 8 at 1 uA, near weak inversion} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=MQ2 L=1 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 190 2720 160 {lab=vqp}
C {lab_pin.sym} 2720 160 0 1 {name=l90 lab=vqp}
N 2720 250 2720 280 {lab=nq}
C {lab_pin.sym} 2720 280 0 1 {name=l91 lab=nq}
N 2720 220 2860 220 {lab=vss}
C {lab_pin.sym} 2860 220 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2680 220 0 0 {name=l93 lab=vq}
T {K=8 unit fingers} 2960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 440 0 0 {name=RQ1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
N 2700 410 2700 380 {lab=nq}
C {lab_pin.sym} 2700 380 0 1 {name=l94 lab=nq}
N 2700 470 2700 500 {lab=vss}
C {lab_pin.sym} 2700 500 0 1 {name=l95 lab=vss}
N 2680 440 2640 440 {lab=vss}
C {lab_pin.sym} 2640 440 0 0 {name=l96 lab=vss}
T {70 kOhm, n UT ln(8)/R is about 1 uA} 2960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=MQ3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 630 2720 600 {lab=vdd}
C {lab_pin.sym} 2720 600 0 1 {name=l97 lab=vdd}
N 2720 690 2720 720 {lab=vq}
C {lab_pin.sym} 2720 720 0 1 {name=l98 lab=vq}
N 2720 660 2860 660 {lab=vdd}
C {lab_pin.sym} 2860 660 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2680 660 0 0 {name=l100 lab=vqp}
T {W/L 1 is enough at 1 uA} 2960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=MQ4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 850 2720 820 {lab=vdd}
C {lab_pin.sym} 2720 820 0 1 {name=l101 lab=vdd}
N 2720 910 2720 940 {lab=vqp}
C {lab_pin.sym} 2720 940 0 1 {name=l102 lab=vqp}
N 2720 880 2860 880 {lab=vdd}
C {lab_pin.sym} 2860 880 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2680 880 0 0 {name=l104 lab=vqp}
T {same as MQ3} 2960 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1100 0 0 {name=MQ5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 1070 2720 1040 {lab=vdd}
C {lab_pin.sym} 2720 1040 0 1 {name=l105 lab=vdd}
N 2720 1130 2720 1160 {lab=iptat}
C {lab_pin.sym} 2720 1160 0 1 {name=l106 lab=iptat}
N 2720 1100 2860 1100 {lab=vdd}
C {lab_pin.sym} 2860 1100 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2680 1100 0 0 {name=l108 lab=vqp}
T {PTAT copy out, same as MQ3} 2960 1090 0 0 0.2 0.2 {}
T {start-up} 3540 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -30 3620 -60 {lab=vdd}
C {lab_pin.sym} 3620 -60 0 1 {name=l109 lab=vdd}
N 3620 30 3620 60 {lab=sp}
C {lab_pin.sym} 3620 60 0 1 {name=l110 lab=sp}
N 3620 0 3760 0 {lab=vdd}
C {lab_pin.sym} 3760 0 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l112 lab=vss}
T {two L=20 devices in series, under 0.5 uA} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 220 0 0 {name=MS6 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 190 3620 160 {lab=sp}
C {lab_pin.sym} 3620 160 0 1 {name=l113 lab=sp}
N 3620 250 3620 280 {lab=su}
C {lab_pin.sym} 3620 280 0 1 {name=l114 lab=su}
N 3620 220 3760 220 {lab=vdd}
C {lab_pin.sym} 3760 220 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3580 220 0 0 {name=l116 lab=vss}
T {L=20 is the longest pfet the models take} 3860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 440 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 410 3620 380 {lab=su}
C {lab_pin.sym} 3620 380 0 1 {name=l117 lab=su}
N 3620 470 3620 500 {lab=sm}
C {lab_pin.sym} 3620 500 0 1 {name=l118 lab=sm}
N 3620 440 3760 440 {lab=vss}
C {lab_pin.sym} 3760 440 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3580 440 0 0 {name=l120 lab=vn}
T {strong pull-down once vn is up} 3860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 660 0 0 {name=MS3 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 630 3620 600 {lab=sm}
C {lab_pin.sym} 3620 600 0 1 {name=l121 lab=sm}
N 3620 690 3620 720 {lab=vss}
C {lab_pin.sym} 3620 720 0 1 {name=l122 lab=vss}
N 3620 660 3760 660 {lab=vss}
C {lab_pin.sym} 3760 660 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3580 660 0 0 {name=l124 lab=vq}
T {and once vq is up. vq sits in weak inversion, and at -40 C and 1.98 V a W=4 device sank less than the pull-up} 3860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 880 0 0 {name=MS4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 850 3620 820 {lab=vp}
C {lab_pin.sym} 3620 820 0 1 {name=l125 lab=vp}
N 3620 910 3620 940 {lab=vss}
C {lab_pin.sym} 3620 940 0 1 {name=l126 lab=vss}
N 3620 880 3760 880 {lab=vss}
C {lab_pin.sym} 3760 880 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3580 880 0 0 {name=l128 lab=su}
T {narrow, only kicks the main mirror} 3860 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1100 0 0 {name=MS5 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 1070 3620 1040 {lab=vqp}
C {lab_pin.sym} 3620 1040 0 1 {name=l129 lab=vqp}
N 3620 1130 3620 1160 {lab=vss}
C {lab_pin.sym} 3620 1160 0 1 {name=l130 lab=vss}
N 3620 1100 3760 1100 {lab=vss}
C {lab_pin.sym} 3760 1100 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3580 1100 0 0 {name=l132 lab=su}
T {narrow, only kicks the PTAT mirror} 3860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 2860 0 0 {name=RVA W=0.35 L=372 model=res_high_po spiceprefix=X mult=1}
N 900 2830 900 2800 {lab=vcmr}
C {lab_pin.sym} 900 2800 0 1 {name=l200 lab=vcmr}
N 900 2890 900 2920 {lab=vg}
C {lab_pin.sym} 900 2920 0 1 {name=l201 lab=vg}
N 880 2860 840 2860 {lab=vss}
C {lab_pin.sym} 840 2860 0 0 {name=l202 lab=vss}
T {Vgs multiplier, vcm = 1.46 Vgs(MV) with RVB1 and RVB2} 1160 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 3080 0 0 {name=RVB1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 3050 900 3020 {lab=vg}
C {lab_pin.sym} 900 3020 0 1 {name=l203 lab=vg}
N 900 3110 900 3140 {lab=rvb}
C {lab_pin.sym} 900 3140 0 1 {name=l204 lab=rvb}
N 880 3080 840 3080 {lab=vss}
C {lab_pin.sym} 840 3080 0 0 {name=l205 lab=vss}
T {0.74 MOhm in all, about 1 uA of MP5's current} 1160 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 3300 0 0 {name=RVB2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
N 900 3270 900 3240 {lab=rvb}
C {lab_pin.sym} 900 3240 0 1 {name=l206 lab=rvb}
N 900 3330 900 3360 {lab=vss}
C {lab_pin.sym} 900 3360 0 1 {name=l207 lab=vss}
N 880 3300 840 3300 {lab=vss}
C {lab_pin.sym} 840 3300 0 0 {name=l208 lab=vss}
T {same as RVB1} 1160 3290 0 0 0.2 0.2 {}
