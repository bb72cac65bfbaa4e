v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p2 lab=in}
C {opin.sym} -300 120 0 0 {name=p3 lab=oa}
C {opin.sym} -300 160 0 0 {name=p4 lab=ob}
C {ipin.sym} -300 200 0 0 {name=p5 lab=bias}
T {t_in and PMOS chain} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=4 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 20 -60 {lab=bias}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=bias}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
N 20 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=bias}
T {eight 2 um fingers take t_in, L=4 for flicker} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MBP L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 190 20 160 {lab=vpb}
C {lab_pin.sym} 20 160 0 1 {name=l10 lab=vpb}
N 20 250 20 280 {lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=vss}
N 20 220 160 220 {lab=vss}
C {lab_pin.sym} 160 220 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l13 lab=bias}
T {one finger of MB1, I/8, only sets the scale} 260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 410 20 380 {lab=spb}
C {lab_pin.sym} 20 380 0 1 {name=l14 lab=spb}
N 20 470 20 500 {lab=vpb}
C {lab_pin.sym} 20 500 0 1 {name=l15 lab=vpb}
N 20 440 160 440 {lab=vdd}
C {lab_pin.sym} 160 440 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l17 lab=vpb}
T {half of a W=8 L=2 unit, low Vsg at ss_cold} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RPB W=0.35 L=152.2 model=res_high_po spiceprefix=X mult=1}
N 0 630 0 600 {lab=vdd}
C {lab_pin.sym} 0 600 0 1 {name=l18 lab=vdd}
N 0 690 0 720 {lab=spb}
C {lab_pin.sym} 0 720 0 1 {name=l19 lab=spb}
N -20 660 -60 660 {lab=vss}
C {lab_pin.sym} -60 660 0 0 {name=l20 lab=vss}
T {0.2 V degeneration in every PMOS unit} 260 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RFP1 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 0 850 0 820 {lab=vpb}
C {lab_pin.sym} 0 820 0 1 {name=l21 lab=vpb}
N 0 910 0 940 {lab=rfp1}
C {lab_pin.sym} 0 940 0 1 {name=l22 lab=rfp1}
N -20 880 -60 880 {lab=vss}
C {lab_pin.sym} -60 880 0 0 {name=l23 lab=vss}
T {2 MOhm with CFP, 20 kHz, keeps bias noise off the signal} 260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RFP2 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 0 1070 0 1040 {lab=rfp1}
C {lab_pin.sym} 0 1040 0 1 {name=l24 lab=rfp1}
N 0 1130 0 1160 {lab=rfp2}
C {lab_pin.sym} 0 1160 0 1 {name=l25 lab=rfp2}
N -20 1100 -60 1100 {lab=vss}
C {lab_pin.sym} -60 1100 0 0 {name=l26 lab=vss}
T {same as RFP1} 260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=RFP3 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 0 1290 0 1260 {lab=rfp2}
C {lab_pin.sym} 0 1260 0 1 {name=l27 lab=rfp2}
N 0 1350 0 1380 {lab=rfp3}
C {lab_pin.sym} 0 1380 0 1 {name=l28 lab=rfp3}
N -20 1320 -60 1320 {lab=vss}
C {lab_pin.sym} -60 1320 0 0 {name=l29 lab=vss}
T {same as RFP1} 260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1540 0 0 {name=RFP4 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 0 1510 0 1480 {lab=rfp3}
C {lab_pin.sym} 0 1480 0 1 {name=l30 lab=rfp3}
N 0 1570 0 1600 {lab=vpbf}
C {lab_pin.sym} 0 1600 0 1 {name=l31 lab=vpbf}
N -20 1540 -60 1540 {lab=vss}
C {lab_pin.sym} -60 1540 0 0 {name=l32 lab=vss}
T {same as RFP1} 260 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CFP model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
N 0 1730 0 1700 {lab=vpbf}
C {lab_pin.sym} 0 1700 0 1 {name=l33 lab=vpbf}
N 0 1790 0 1820 {lab=vdd}
C {lab_pin.sym} 0 1820 0 1 {name=l34 lab=vdd}
T {4 pF to vdd} 260 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MPN L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 1950 20 1920 {lab=spn}
C {lab_pin.sym} 20 1920 0 1 {name=l35 lab=spn}
N 20 2010 20 2040 {lab=vnb}
C {lab_pin.sym} 20 2040 0 1 {name=l36 lab=vnb}
N 20 1980 160 1980 {lab=vdd}
C {lab_pin.sym} 160 1980 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l38 lab=vpbf}
T {one unit, same chain as MPF so the fold current tracks MS} 260 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RPN W=0.35 L=75.6 model=res_high_po spiceprefix=X mult=1}
N 0 2170 0 2140 {lab=vdd}
C {lab_pin.sym} 0 2140 0 1 {name=l39 lab=vdd}
N 0 2230 0 2260 {lab=spn}
C {lab_pin.sym} 0 2260 0 1 {name=l40 lab=spn}
N -20 2200 -60 2200 {lab=vss}
C {lab_pin.sym} -60 2200 0 0 {name=l41 lab=vss}
T {same as RPB} 260 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MPC L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 2390 20 2360 {lab=spc}
C {lab_pin.sym} 20 2360 0 1 {name=l42 lab=spc}
N 20 2450 20 2480 {lab=vbc}
C {lab_pin.sym} 20 2480 0 1 {name=l43 lab=vbc}
N 20 2420 160 2420 {lab=vdd}
C {lab_pin.sym} 160 2420 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l45 lab=vpbf}
T {half unit for the cascode bias} 260 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2640 0 0 {name=RPC W=0.35 L=152.2 model=res_high_po spiceprefix=X mult=1}
N 0 2610 0 2580 {lab=vdd}
C {lab_pin.sym} 0 2580 0 1 {name=l46 lab=vdd}
N 0 2670 0 2700 {lab=spc}
C {lab_pin.sym} 0 2700 0 1 {name=l47 lab=spc}
N -20 2640 -60 2640 {lab=vss}
C {lab_pin.sym} -60 2640 0 0 {name=l48 lab=vss}
T {0.2 V at half the unit current} 260 2630 0 0 0.2 0.2 {}
T {NMOS bias} 840 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RDD W=0.35 L=133.0 model=res_high_po spiceprefix=X mult=1}
N 900 -30 900 -60 {lab=vnb}
C {lab_pin.sym} 900 -60 0 1 {name=l49 lab=vnb}
N 900 30 900 60 {lab=nd}
C {lab_pin.sym} 900 60 0 1 {name=l50 lab=nd}
N 880 0 840 0 {lab=vss}
C {lab_pin.sym} 840 0 0 0 {name=l51 lab=vss}
T {drops the MND drain to the level of in} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MND L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 190 920 160 {lab=nd}
C {lab_pin.sym} 920 160 0 1 {name=l52 lab=nd}
N 920 250 920 280 {lab=snd}
C {lab_pin.sym} 920 280 0 1 {name=l53 lab=snd}
N 920 220 1060 220 {lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 880 220 0 0 {name=l55 lab=vnb}
T {NMOS unit, 2.6 uA, L=4 for flicker} 1160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 440 0 0 {name=RND W=0.35 L=56.5 model=res_high_po spiceprefix=X mult=1}
N 900 410 900 380 {lab=snd}
C {lab_pin.sym} 900 380 0 1 {name=l56 lab=snd}
N 900 470 900 500 {lab=vss}
C {lab_pin.sym} 900 500 0 1 {name=l57 lab=vss}
N 880 440 840 440 {lab=vss}
C {lab_pin.sym} 840 440 0 0 {name=l58 lab=vss}
T {0.15 V degeneration in every NMOS unit} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 660 0 0 {name=RFN1 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 900 630 900 600 {lab=vnb}
C {lab_pin.sym} 900 600 0 1 {name=l59 lab=vnb}
N 900 690 900 720 {lab=rfn1}
C {lab_pin.sym} 900 720 0 1 {name=l60 lab=rfn1}
N 880 660 840 660 {lab=vss}
C {lab_pin.sym} 840 660 0 0 {name=l61 lab=vss}
T {2 MOhm with CFN, 20 kHz} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 880 0 0 {name=RFN2 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 900 850 900 820 {lab=rfn1}
C {lab_pin.sym} 900 820 0 1 {name=l62 lab=rfn1}
N 900 910 900 940 {lab=rfn2}
C {lab_pin.sym} 900 940 0 1 {name=l63 lab=rfn2}
N 880 880 840 880 {lab=vss}
C {lab_pin.sym} 840 880 0 0 {name=l64 lab=vss}
T {same as RFN1} 1160 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1100 0 0 {name=RFN3 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 900 1070 900 1040 {lab=rfn2}
C {lab_pin.sym} 900 1040 0 1 {name=l65 lab=rfn2}
N 900 1130 900 1160 {lab=rfn3}
C {lab_pin.sym} 900 1160 0 1 {name=l66 lab=rfn3}
N 880 1100 840 1100 {lab=vss}
C {lab_pin.sym} 840 1100 0 0 {name=l67 lab=vss}
T {same as RFN1} 1160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1320 0 0 {name=RFN4 W=0.35 L=501.5 model=res_high_po spiceprefix=X mult=1}
N 900 1290 900 1260 {lab=rfn3}
C {lab_pin.sym} 900 1260 0 1 {name=l68 lab=rfn3}
N 900 1350 900 1380 {lab=nbf}
C {lab_pin.sym} 900 1380 0 1 {name=l69 lab=nbf}
N 880 1320 840 1320 {lab=vss}
C {lab_pin.sym} 840 1320 0 0 {name=l70 lab=vss}
T {same as RFN1} 1160 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1540 0 0 {name=CFN model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
N 900 1510 900 1480 {lab=nbf}
C {lab_pin.sym} 900 1480 0 1 {name=l71 lab=nbf}
N 900 1570 900 1600 {lab=vss}
C {lab_pin.sym} 900 1600 0 1 {name=l72 lab=vss}
T {4 pF} 1160 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=MNC L=8 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 1730 920 1700 {lab=vbc}
C {lab_pin.sym} 920 1700 0 1 {name=l73 lab=vbc}
N 920 1790 920 1820 {lab=vss}
C {lab_pin.sym} 920 1820 0 1 {name=l74 lab=vss}
N 920 1760 1060 1760 {lab=vss}
C {lab_pin.sym} 1060 1760 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 880 1760 0 0 {name=l76 lab=vbc}
T {long diode, about 1 V for the cascode gates} 1160 1750 0 0 0.2 0.2 {}
T {regulated common gate} 1740 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MS L=4 W=52 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -30 1820 -60 {lab=in}
C {lab_pin.sym} 1820 -60 0 1 {name=l77 lab=in}
N 1820 30 1820 60 {lab=ss}
C {lab_pin.sym} 1820 60 0 1 {name=l78 lab=ss}
N 1820 0 1960 0 {lab=vss}
C {lab_pin.sym} 1960 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l80 lab=nbf}
T {13 units, 34 uA set the CG gm} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 220 0 0 {name=RSS W=4.55 L=56.5 model=res_high_po spiceprefix=X mult=1}
N 1800 190 1800 160 {lab=ss}
C {lab_pin.sym} 1800 160 0 1 {name=l81 lab=ss}
N 1800 250 1800 280 {lab=vss}
C {lab_pin.sym} 1800 280 0 1 {name=l82 lab=vss}
N 1780 220 1740 220 {lab=vss}
C {lab_pin.sym} 1740 220 0 0 {name=l83 lab=vss}
T {RND in 13 widths} 2060 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MCG L=0.5 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 410 1820 380 {lab=x}
C {lab_pin.sym} 1820 380 0 1 {name=l84 lab=x}
N 1820 470 1820 500 {lab=in}
C {lab_pin.sym} 1820 500 0 1 {name=l85 lab=in}
N 1820 440 1960 440 {lab=vss}
C {lab_pin.sym} 1960 440 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l87 lab=g}
T {wide and short, weak inversion for gm} 2060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 660 0 0 {name=RAG W=0.35 L=2.6 model=res_high_po spiceprefix=X mult=1}
N 1800 630 1800 600 {lab=in}
C {lab_pin.sym} 1800 600 0 1 {name=l88 lab=in}
N 1800 690 1800 720 {lab=ag}
C {lab_pin.sym} 1800 720 0 1 {name=l89 lab=ag}
N 1780 660 1740 660 {lab=vss}
C {lab_pin.sym} 1740 660 0 0 {name=l90 lab=vss}
T {3.5 kOhm, the stability bench injects across it} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MA L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 850 1820 820 {lab=g}
C {lab_pin.sym} 1820 820 0 1 {name=l91 lab=g}
N 1820 910 1820 940 {lab=sa}
C {lab_pin.sym} 1820 940 0 1 {name=l92 lab=sa}
N 1820 880 1960 880 {lab=vss}
C {lab_pin.sym} 1960 880 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1780 880 0 0 {name=l94 lab=ag}
T {regulation amplifier, weak inversion} 2060 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=RA W=0.35 L=2.1 model=res_high_po spiceprefix=X mult=1}
N 1800 1070 1800 1040 {lab=sa}
C {lab_pin.sym} 1800 1040 0 1 {name=l95 lab=sa}
N 1800 1130 1800 1160 {lab=vss}
C {lab_pin.sym} 1800 1160 0 1 {name=l96 lab=vss}
N 1780 1100 1740 1100 {lab=vss}
C {lab_pin.sym} 1740 1100 0 0 {name=l97 lab=vss}
T {trims the amplifier gain to about 5} 2060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1320 0 0 {name=RL W=0.35 L=79.4 model=res_high_po spiceprefix=X mult=1}
N 1800 1290 1800 1260 {lab=vdd}
C {lab_pin.sym} 1800 1260 0 1 {name=l98 lab=vdd}
N 1800 1350 1800 1380 {lab=g}
C {lab_pin.sym} 1800 1380 0 1 {name=l99 lab=g}
N 1780 1320 1740 1320 {lab=vss}
C {lab_pin.sym} 1740 1320 0 0 {name=l100 lab=vss}
T {80 kOhm load puts the amplifier pole near 15 MHz} 2060 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=MPF L=2 W=128 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1820 1510 1820 1480 {lab=spf}
C {lab_pin.sym} 1820 1480 0 1 {name=l101 lab=spf}
N 1820 1570 1820 1600 {lab=x}
C {lab_pin.sym} 1820 1600 0 1 {name=l102 lab=x}
N 1820 1540 1960 1540 {lab=vdd}
C {lab_pin.sym} 1960 1540 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l104 lab=vpbf}
T {16 units, fold current for MCG and MN1} 2060 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1760 0 0 {name=RPF W=5.6 L=75.6 model=res_high_po spiceprefix=X mult=1}
N 1800 1730 1800 1700 {lab=vdd}
C {lab_pin.sym} 1800 1700 0 1 {name=l105 lab=vdd}
N 1800 1790 1800 1820 {lab=spf}
C {lab_pin.sym} 1800 1820 0 1 {name=l106 lab=spf}
N 1780 1760 1740 1760 {lab=vss}
C {lab_pin.sym} 1740 1760 0 0 {name=l107 lab=vss}
T {RPN in 16 widths} 2060 1750 0 0 0.2 0.2 {}
C {capa.sym} 1800 1980 0 0 {name=CW1 m=1 value=10f footprint=1206 device="wire load"}
N 1800 1950 1800 1920 {lab=in}
C {lab_pin.sym} 1800 1920 0 1 {name=l108 lab=in}
N 1800 2010 1800 2040 {lab=vss}
C {lab_pin.sym} 1800 2040 0 1 {name=l109 lab=vss}
T {wire-load estimate} 2060 1970 0 0 0.2 0.2 {}
C {capa.sym} 1800 2200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load"}
N 1800 2170 1800 2140 {lab=g}
C {lab_pin.sym} 1800 2140 0 1 {name=l110 lab=g}
N 1800 2230 1800 2260 {lab=vss}
C {lab_pin.sym} 1800 2260 0 1 {name=l111 lab=vss}
T {wire-load estimate} 2060 2190 0 0 0.2 0.2 {}
T {signal mirrors} 2640 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=RX W=0.35 L=11.1 model=res_high_po spiceprefix=X mult=1}
N 2700 -30 2700 -60 {lab=x}
C {lab_pin.sym} 2700 -60 0 1 {name=l112 lab=x}
N 2700 30 2700 60 {lab=x1}
C {lab_pin.sym} 2700 60 0 1 {name=l113 lab=x1}
N 2680 0 2640 0 {lab=vss}
C {lab_pin.sym} 2640 0 0 0 {name=l114 lab=vss}
T {level shift keeps MCG saturated at ff_hot} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 220 0 0 {name=RD1 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
N 2700 190 2700 160 {lab=x1}
C {lab_pin.sym} 2700 160 0 1 {name=l115 lab=x1}
N 2700 250 2700 280 {lab=dn1}
C {lab_pin.sym} 2700 280 0 1 {name=l116 lab=dn1}
N 2680 220 2640 220 {lab=vss}
C {lab_pin.sym} 2640 220 0 0 {name=l117 lab=vss}
T {brings the MN1 drain down towards that of MN2} 2960 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=MN1 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 410 2720 380 {lab=dn1}
C {lab_pin.sym} 2720 380 0 1 {name=l118 lab=dn1}
N 2720 470 2720 500 {lab=sn1}
C {lab_pin.sym} 2720 500 0 1 {name=l119 lab=sn1}
N 2720 440 2860 440 {lab=vss}
C {lab_pin.sym} 2860 440 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2680 440 0 0 {name=l121 lab=x1}
T {8 uA diode, area against flicker, pole above 40 MHz} 2960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 660 0 0 {name=RN1 W=0.35 L=12.1 model=res_high_po spiceprefix=X mult=1}
N 2700 630 2700 600 {lab=sn1}
C {lab_pin.sym} 2700 600 0 1 {name=l122 lab=sn1}
N 2700 690 2700 720 {lab=vss}
C {lab_pin.sym} 2700 720 0 1 {name=l123 lab=vss}
N 2680 660 2640 660 {lab=vss}
C {lab_pin.sym} 2640 660 0 0 {name=l124 lab=vss}
T {0.1 V, all that y leaves at ss_cold} 2960 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 880 0 0 {name=MN2 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2720 850 2720 820 {lab=y}
C {lab_pin.sym} 2720 820 0 1 {name=l125 lab=y}
N 2720 910 2720 940 {lab=sn2}
C {lab_pin.sym} 2720 940 0 1 {name=l126 lab=sn2}
N 2720 880 2860 880 {lab=vss}
C {lab_pin.sym} 2860 880 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2680 880 0 0 {name=l128 lab=x1}
T {same as MN1} 2960 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1100 0 0 {name=RN2 W=0.35 L=12.1 model=res_high_po spiceprefix=X mult=1}
N 2700 1070 2700 1040 {lab=sn2}
C {lab_pin.sym} 2700 1040 0 1 {name=l129 lab=sn2}
N 2700 1130 2700 1160 {lab=vss}
C {lab_pin.sym} 2700 1160 0 1 {name=l130 lab=vss}
N 2680 1100 2640 1100 {lab=vss}
C {lab_pin.sym} 2640 1100 0 0 {name=l131 lab=vss}
T {same as RN1} 2960 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1320 0 0 {name=MP1 L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2720 1290 2720 1260 {lab=sp1}
C {lab_pin.sym} 2720 1260 0 1 {name=l132 lab=sp1}
N 2720 1350 2720 1380 {lab=dp1}
C {lab_pin.sym} 2720 1380 0 1 {name=l133 lab=dp1}
N 2720 1320 2860 1320 {lab=vdd}
C {lab_pin.sym} 2860 1320 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2680 1320 0 0 {name=l135 lab=y}
T {wide for Vsg, short for the y pole} 2960 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1540 0 0 {name=RDP W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
N 2700 1510 2700 1480 {lab=dp1}
C {lab_pin.sym} 2700 1480 0 1 {name=l136 lab=dp1}
N 2700 1570 2700 1600 {lab=y}
C {lab_pin.sym} 2700 1600 0 1 {name=l137 lab=y}
N 2680 1540 2640 1540 {lab=vss}
C {lab_pin.sym} 2640 1540 0 0 {name=l138 lab=vss}
T {lowers the MP1 Vsd to that of the outputs} 2960 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1760 0 0 {name=RP1 W=0.35 L=5.1 model=res_high_po spiceprefix=X mult=1}
N 2700 1730 2700 1700 {lab=vdd}
C {lab_pin.sym} 2700 1700 0 1 {name=l139 lab=vdd}
N 2700 1790 2700 1820 {lab=sp1}
C {lab_pin.sym} 2700 1820 0 1 {name=l140 lab=sp1}
N 2680 1760 2640 1760 {lab=vss}
C {lab_pin.sym} 2640 1760 0 0 {name=l141 lab=vss}
T {small degeneration, headroom of MN2} 2960 1750 0 0 0.2 0.2 {}
C {capa.sym} 2700 1980 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load"}
N 2700 1950 2700 1920 {lab=x}
C {lab_pin.sym} 2700 1920 0 1 {name=l142 lab=x}
N 2700 2010 2700 2040 {lab=vss}
C {lab_pin.sym} 2700 2040 0 1 {name=l143 lab=vss}
T {wire-load estimate} 2960 1970 0 0 0.2 0.2 {}
C {capa.sym} 2700 2200 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load"}
N 2700 2170 2700 2140 {lab=y}
C {lab_pin.sym} 2700 2140 0 1 {name=l144 lab=y}
N 2700 2230 2700 2260 {lab=vss}
C {lab_pin.sym} 2700 2260 0 1 {name=l145 lab=vss}
T {wire-load estimate} 2960 2190 0 0 0.2 0.2 {}
T {outputs} 3540 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPOA L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -30 3620 -60 {lab=spoa}
C {lab_pin.sym} 3620 -60 0 1 {name=l146 lab=spoa}
N 3620 30 3620 60 {lab=oa}
C {lab_pin.sym} 3620 60 0 1 {name=l147 lab=oa}
N 3620 0 3760 0 {lab=vdd}
C {lab_pin.sym} 3760 0 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l149 lab=y}
T {copy of MP1} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 220 0 0 {name=RPOA W=0.35 L=5.1 model=res_high_po spiceprefix=X mult=1}
N 3600 190 3600 160 {lab=vdd}
C {lab_pin.sym} 3600 160 0 1 {name=l150 lab=vdd}
N 3600 250 3600 280 {lab=spoa}
C {lab_pin.sym} 3600 280 0 1 {name=l151 lab=spoa}
N 3580 220 3540 220 {lab=vss}
C {lab_pin.sym} 3540 220 0 0 {name=l152 lab=vss}
T {same as RP1} 3860 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 440 0 0 {name=MCA L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 410 3620 380 {lab=oa}
C {lab_pin.sym} 3620 380 0 1 {name=l153 lab=oa}
N 3620 470 3620 500 {lab=ona}
C {lab_pin.sym} 3620 500 0 1 {name=l154 lab=ona}
N 3620 440 3760 440 {lab=vss}
C {lab_pin.sym} 3760 440 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3580 440 0 0 {name=l156 lab=vbc}
T {cascode for several MOhm} 3860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 660 0 0 {name=MOA L=4 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 630 3620 600 {lab=ona}
C {lab_pin.sym} 3620 600 0 1 {name=l157 lab=ona}
N 3620 690 3620 720 {lab=soa}
C {lab_pin.sym} 3620 720 0 1 {name=l158 lab=soa}
N 3620 660 3760 660 {lab=vss}
C {lab_pin.sym} 3760 660 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3580 660 0 0 {name=l160 lab=nbf}
T {three units remove the 8 uA bias} 3860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 880 0 0 {name=ROA W=1.05 L=56.5 model=res_high_po spiceprefix=X mult=1}
N 3600 850 3600 820 {lab=soa}
C {lab_pin.sym} 3600 820 0 1 {name=l161 lab=soa}
N 3600 910 3600 940 {lab=vss}
C {lab_pin.sym} 3600 940 0 1 {name=l162 lab=vss}
N 3580 880 3540 880 {lab=vss}
C {lab_pin.sym} 3540 880 0 0 {name=l163 lab=vss}
T {RND in 3 widths} 3860 870 0 0 0.2 0.2 {}
C {capa.sym} 3600 1100 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load"}
N 3600 1070 3600 1040 {lab=oa}
C {lab_pin.sym} 3600 1040 0 1 {name=l164 lab=oa}
N 3600 1130 3600 1160 {lab=vss}
C {lab_pin.sym} 3600 1160 0 1 {name=l165 lab=vss}
T {wire-load estimate} 3860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1320 0 0 {name=MPOB L=1 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 1290 3620 1260 {lab=spob}
C {lab_pin.sym} 3620 1260 0 1 {name=l166 lab=spob}
N 3620 1350 3620 1380 {lab=ob}
C {lab_pin.sym} 3620 1380 0 1 {name=l167 lab=ob}
N 3620 1320 3760 1320 {lab=vdd}
C {lab_pin.sym} 3760 1320 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 3580 1320 0 0 {name=l169 lab=y}
T {same as MPOA} 3860 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1540 0 0 {name=RPOB W=0.35 L=5.1 model=res_high_po spiceprefix=X mult=1}
N 3600 1510 3600 1480 {lab=vdd}
C {lab_pin.sym} 3600 1480 0 1 {name=l170 lab=vdd}
N 3600 1570 3600 1600 {lab=spob}
C {lab_pin.sym} 3600 1600 0 1 {name=l171 lab=spob}
N 3580 1540 3540 1540 {lab=vss}
C {lab_pin.sym} 3540 1540 0 0 {name=l172 lab=vss}
T {same as RP1} 3860 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1760 0 0 {name=MCB L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 1730 3620 1700 {lab=ob}
C {lab_pin.sym} 3620 1700 0 1 {name=l173 lab=ob}
N 3620 1790 3620 1820 {lab=onb}
C {lab_pin.sym} 3620 1820 0 1 {name=l174 lab=onb}
N 3620 1760 3760 1760 {lab=vss}
C {lab_pin.sym} 3760 1760 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3580 1760 0 0 {name=l176 lab=vbc}
T {same as MCA} 3860 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1980 0 0 {name=MOB L=4 W=12 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3620 1950 3620 1920 {lab=onb}
C {lab_pin.sym} 3620 1920 0 1 {name=l177 lab=onb}
N 3620 2010 3620 2040 {lab=sob}
C {lab_pin.sym} 3620 2040 0 1 {name=l178 lab=sob}
N 3620 1980 3760 1980 {lab=vss}
C {lab_pin.sym} 3760 1980 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3580 1980 0 0 {name=l180 lab=nbf}
T {same as MOA} 3860 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 2200 0 0 {name=ROB W=1.05 L=56.5 model=res_high_po spiceprefix=X mult=1}
N 3600 2170 3600 2140 {lab=sob}
C {lab_pin.sym} 3600 2140 0 1 {name=l181 lab=sob}
N 3600 2230 3600 2260 {lab=vss}
C {lab_pin.sym} 3600 2260 0 1 {name=l182 lab=vss}
N 3580 2200 3540 2200 {lab=vss}
C {lab_pin.sym} 3540 2200 0 0 {name=l183 lab=vss}
T {RND in 3 widths} 3860 2190 0 0 0.2 0.2 {}
C {capa.sym} 3600 2420 0 0 {name=CW6 m=1 value=10f footprint=1206 device="wire load"}
N 3600 2390 3600 2360 {lab=ob}
C {lab_pin.sym} 3600 2360 0 1 {name=l184 lab=ob}
N 3600 2450 3600 2480 {lab=vss}
C {lab_pin.sym} 3600 2480 0 1 {name=l185 lab=vss}
T {wire-load estimate} 3860 2410 0 0 0.2 0.2 {}
