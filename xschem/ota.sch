v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded OTA core: NMOS pair, PMOS fold sources, cascoded NMOS fold diodes and cascoded cross branches into PMOS diodes} -40 -460 0 0 0.35 0.35 {}
T {Output copies hang on gn1 gn2 gp1 gp2 (ota_output). A +1 output takes gp2 and gn1, a -1 output gp1 and gn2.} -40 -420 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -300 -105 0 0 {name=p13 lab=vbpf}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=vbnc}
C {opin.sym} -300 -60 0 0 {name=p9 lab=gn1}
C {opin.sym} -300 -30 0 0 {name=p10 lab=gn2}
C {opin.sym} -300 0 0 0 {name=p11 lab=gp1}
C {opin.sym} -300 30 0 0 {name=p12 lab=gp2}

T {fold sources} -40 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -270 0 0 {name=R1 W=0.35 L=10.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -240 0 0 {name=l2 lab=sp1}
C {lab_pin.sym} -20 -270 0 0 {name=l3 lab=vss}
T {10k degeneration, 0.16 V, cuts the source's noise} 20 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=sp1}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=f1}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vdd}
T {1.5 bias units: pair 10.5 uA plus fold 5.25 uA} 40 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 400 -270 0 0 {name=R2 W=0.35 L=10.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 400 -240 0 0 {name=l9 lab=sp2}
C {lab_pin.sym} 380 -270 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M2 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l11 lab=sp2}
C {lab_pin.sym} 380 -160 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=f2}
C {lab_pin.sym} 420 -160 0 1 {name=l14 lab=vdd}

T {input pair and tail} -40 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=f1}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vss}
T {W/L 1 gives 64 uS at 10.5 uA. A larger or degenerated pair loads the A nodes and rang the loops, and degeneration cuts the trim reach} 40 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=f2}
C {lab_pin.sym} 380 0 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M5 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 180 120 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 220 150 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l26 lab=vss}
T {two bias units, 21 uA tail, 0.14 V overdrive under the pair} 240 130 0 0 0.18 0.18 {}

T {fold cascodes} 740 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l27 lab=f1}
C {lab_pin.sym} 780 -260 0 0 {name=l28 lab=vbpf}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=gn1}
C {lab_pin.sym} 820 -260 0 1 {name=l30 lab=vdd}
T {short L holds the fold pole near 1 GHz. Their gates take vbpf, a line of their own, because their drains sit at the fold diode's gate and not at vcm.} 840 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -260 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l31 lab=f2}
C {lab_pin.sym} 1180 -260 0 0 {name=l32 lab=vbpf}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 lab=gn2}
C {lab_pin.sym} 1220 -260 0 1 {name=l34 lab=vdd}

T {fold diodes, low-voltage cascoded} 740 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M8 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l35 lab=gn1}
C {lab_pin.sym} 780 -100 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 820 -70 0 1 {name=l37 lab=d1}
C {lab_pin.sym} 820 -100 0 1 {name=l38 lab=vss}
T {cascode, same as every copy's} 840 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=d1}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=gn1}
C {lab_pin.sym} 820 30 0 1 {name=l41 lab=e1}
C {lab_pin.sym} 820 0 0 1 {name=l42 lab=vss}
T {small gate keeps the mirror pole high with six copies} 840 10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M10 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l43 lab=gn2}
C {lab_pin.sym} 1180 -100 0 0 {name=l44 lab=vbnc}
C {lab_pin.sym} 1220 -70 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 1220 -100 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=d2}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=gn2}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=e2}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=vss}

T {cross branches} 1540 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1580 -260 0 0 {name=l52 lab=gp1}
C {lab_pin.sym} 1620 -230 0 1 {name=l53 lab=y1}
C {lab_pin.sym} 1620 -260 0 1 {name=l54 lab=vdd}
T {PMOS diode, same size as every PMOS copy} 1640 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -180 0 0 {name=M18 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 1 {name=l87 lab=y1}
C {lab_pin.sym} 1580 -180 0 0 {name=l88 lab=vbpc}
C {lab_pin.sym} 1620 -150 0 1 {name=l89 lab=gp1}
C {lab_pin.sym} 1620 -180 0 1 {name=l90 lab=vdd}
T {cascode as in every PMOS copy, so the diode sees the copies' drain voltage} 1640 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -180 0 0 {name=M19 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l91 lab=y2}
C {lab_pin.sym} 1980 -180 0 0 {name=l92 lab=vbpc}
C {lab_pin.sym} 2020 -150 0 1 {name=l93 lab=gp2}
C {lab_pin.sym} 2020 -180 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M13 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l55 lab=gp1}
C {lab_pin.sym} 1580 -100 0 0 {name=l56 lab=vbnc}
C {lab_pin.sym} 1620 -70 0 1 {name=l57 lab=x1}
C {lab_pin.sym} 1620 -100 0 1 {name=l58 lab=vss}
T {cascoded so its drain matches the fold diode} 1640 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l59 lab=x1}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=gn1}
C {lab_pin.sym} 1620 30 0 1 {name=l61 lab=e3}
C {lab_pin.sym} 1620 0 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -260 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1980 -260 0 0 {name=l64 lab=gp2}
C {lab_pin.sym} 2020 -230 0 1 {name=l65 lab=y2}
C {lab_pin.sym} 2020 -260 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M16 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l67 lab=gp2}
C {lab_pin.sym} 1980 -100 0 0 {name=l68 lab=vbnc}
C {lab_pin.sym} 2020 -70 0 1 {name=l69 lab=x2}
C {lab_pin.sym} 2020 -100 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l71 lab=x2}
C {lab_pin.sym} 1980 0 0 0 {name=l72 lab=gn2}
C {lab_pin.sym} 2020 30 0 1 {name=l73 lab=e4}
C {lab_pin.sym} 2020 0 0 1 {name=l74 lab=vss}

T {wire-load estimates} 740 140 0 0 0.25 0.25 {}
C {capa.sym} 800 220 0 0 {name=C1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 190 0 0 {name=l75 lab=f1}
C {lab_pin.sym} 800 250 0 0 {name=l76 lab=vss}
C {capa.sym} 900 220 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 190 0 0 {name=l77 lab=f2}
C {lab_pin.sym} 900 250 0 0 {name=l78 lab=vss}
C {capa.sym} 1000 220 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 190 0 0 {name=l79 lab=gp1}
C {lab_pin.sym} 1000 250 0 0 {name=l80 lab=vss}
C {capa.sym} 1100 220 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 190 0 0 {name=l81 lab=gp2}
C {lab_pin.sym} 1100 250 0 0 {name=l82 lab=vss}
C {capa.sym} 1200 220 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 190 0 0 {name=l83 lab=gn1}
C {lab_pin.sym} 1200 250 0 0 {name=l84 lab=vss}
C {capa.sym} 1300 220 0 0 {name=C6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 190 0 0 {name=l85 lab=gn2}
C {lab_pin.sym} 1300 250 0 0 {name=l86 lab=vss}
T {3 fF each: about 30 um of metal 1 and 2} 1400 220 0 0 0.18 0.18 {}
T {same as R1} 420 -290 0 0 0.18 0.18 {}
T {same as M1} 440 -150 0 0 0.18 0.18 {}
T {pair device, same as M3} 440 10 0 0 0.18 0.18 {}
T {same as M6} 1240 -250 0 0 0.18 0.18 {}
T {same as M8} 1240 -90 0 0 0.18 0.18 {}
T {same as M9} 1240 10 0 0 0.18 0.18 {}
T {copy of the fold diode M9, same size} 1640 10 0 0 0.18 0.18 {}
T {same as M12} 2040 -250 0 0 0.18 0.18 {}
T {same as M18} 2040 -170 0 0 0.18 0.18 {}
T {same as M13} 2040 -90 0 0 0.18 0.18 {}
T {same as M14} 2040 10 0 0 0.18 0.18 {}

T {mirror degeneration} 740 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 420 0 0 {name=R5 W=0.35 L=5.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 390 0 0 {name=l101 lab=e1}
C {lab_pin.sym} 800 450 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 780 420 0 0 {name=l103 lab=vss}
T {5k, 26 mV at 5.25 uA, cuts the mirror noise power by about 2.4. More degeneration slows the mirrors, so the A-node loops ring or THD rises} 820 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=R6 W=0.35 L=5.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 390 0 0 {name=l104 lab=e2}
C {lab_pin.sym} 1200 450 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1180 420 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 420 0 0 {name=R7 W=0.35 L=5.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 390 0 0 {name=l107 lab=e3}
C {lab_pin.sym} 1600 450 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1580 420 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 420 0 0 {name=R8 W=0.35 L=5.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 390 0 0 {name=l110 lab=e4}
C {lab_pin.sym} 2000 450 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1980 420 0 0 {name=l112 lab=vss}
T {same as R5} 1220 430 0 0 0.18 0.18 {}
T {same as R5} 1620 430 0 0 0.18 0.18 {}
T {same as R5} 2020 430 0 0 0.18 0.18 {}
