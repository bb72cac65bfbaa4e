v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller TIA with a folded first stage, R_F = 200 kOhm} -40 -660 0 0 0.35 0.35 {}
T {The bias pin takes 10.5 uA at trim 6 and nothing in test mode, which leaves every branch off.} -40 -620 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=in}
C {opin.sym} -300 -210 0 0 {name=p4 lab=out}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=bias}

T {PMOS sources} -40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {diode, W/L 8 keeps Vsg near 1.3 V at ss_cold} 40 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=M2 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -480 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 -450 0 1 {name=l7 lab=fold1}
C {lab_pin.sym} 420 -480 0 1 {name=l8 lab=vdd}
T {2 units: pair 10.5 uA plus fold 10.5 uA} 440 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=M3 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -480 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 -450 0 1 {name=l11 lab=fold2}
C {lab_pin.sym} 820 -480 0 1 {name=l12 lab=vdd}
T {matches M2} 840 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=M4 L=1 W=80 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1280 -480 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1320 -450 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1320 -480 0 1 {name=l16 lab=vdd}
T {output load, 10 units (about 100 uA) for gm2 of 1.2 mS against 0.5 pF} 1340 -470 0 0 0.18 0.18 {}

T {fold cascodes} 340 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=M5 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l17 lab=fold1}
C {lab_pin.sym} 380 -260 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 -230 0 1 {name=l20 lab=diode}
C {lab_pin.sym} 420 -260 0 1 {name=l21 lab=vdd}
T {gate at vss keeps the fold nodes at 1.1 to 1.3 V} 440 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l22 lab=fold2}
C {lab_pin.sym} 780 -260 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -230 0 1 {name=l24 lab=stage1}
C {lab_pin.sym} 820 -260 0 1 {name=l25 lab=vdd}
T {small, keeps the fold-node pole high} 840 -250 0 0 0.18 0.18 {}

T {input pair} 340 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M7 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l26 lab=fold1}
C {lab_pin.sym} 380 -40 0 0 {name=l27 lab=in}
C {lab_pin.sym} 420 -10 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 420 -40 0 1 {name=l29 lab=vss}
T {210 uS near weak inversion, small to keep the in node light} 440 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M8 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l30 lab=fold2}
C {lab_pin.sym} 780 -40 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 820 -10 0 1 {name=l32 lab=tail}
C {lab_pin.sym} 820 -40 0 1 {name=l33 lab=vss}
T {matches M7, gate only on vcm} 840 -30 0 0 0.18 0.18 {}

T {fold mirror} 340 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=M9 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l34 lab=diode}
C {lab_pin.sym} 380 180 0 0 {name=l35 lab=diode}
C {lab_pin.sym} 420 210 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l37 lab=vss}
T {small, keeps the mirror pole high} 440 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l38 lab=stage1}
C {lab_pin.sym} 780 180 0 0 {name=l39 lab=diode}
C {lab_pin.sym} 820 210 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l41 lab=vss}
T {matches M9} 840 190 0 0 0.18 0.18 {}

T {output stage} 1240 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 0 0 {name=M11 L=0.3 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1280 180 0 0 {name=l43 lab=stage1}
C {lab_pin.sym} 1320 210 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1320 180 0 1 {name=l45 lab=vss}
T {1.2 mS, with L=0.3 to keep the stage1 node light} 1340 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -220 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -250 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1300 -190 0 0 {name=l47 lab=zero}
T {Miller capacitor, 72 fF} 1320 -230 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -40 0 0 {name=R1 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -70 0 0 {name=l48 lab=zero}
C {lab_pin.sym} 1300 -10 0 0 {name=l49 lab=stage1}
C {lab_pin.sym} 1280 -40 0 0 {name=l50 lab=vss}
T {23 kOhm puts a left-half-plane zero near 100 MHz} 1320 -50 0 0 0.18 0.18 {}

T {feedback and load} 1740 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -260 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -290 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1800 -230 0 0 {name=l52 lab=in}
C {lab_pin.sym} 1780 -260 0 0 {name=l53 lab=vss}
T {R_F = 200 kOhm turns 1.5 uA into 0.3 V} 1820 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -60 0 0 {name=C2 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 0 {name=l54 lab=out}
C {lab_pin.sym} 1800 -30 0 0 {name=l55 lab=in}
T {C_F = 26 fF keeps the gain flat to 8 MHz with the 0.2 pF on in} 1820 -70 0 0 0.18 0.18 {}
C {capa.sym} 1800 140 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 1800 110 0 0 {name=l56 lab=out}
C {lab_pin.sym} 1800 170 0 0 {name=l57 lab=vss}
T {wire-load estimate, out to the sampler} 1820 130 0 0 0.18 0.18 {}

T {bias mirrors} -40 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M12 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l58 lab=bias}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=bias}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l61 lab=vss}
T {diode for the bias pin, one unit} 40 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M13 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l62 lab=pbias}
C {lab_pin.sym} 380 400 0 0 {name=l63 lab=bias}
C {lab_pin.sym} 420 430 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l65 lab=vss}
T {one unit into the PMOS diode} 440 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M14 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 780 400 0 0 {name=l67 lab=bias}
C {lab_pin.sym} 820 430 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l69 lab=vss}
T {tail, two units (21 uA)} 840 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -60 0 0 {name=C4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -90 0 0 {name=l90 lab=in}
C {lab_pin.sym} 2100 -30 0 0 {name=l91 lab=vss}
T {0.2 pF on in sets the feedback factor at high frequency. The ladder's own output is only about 20 fF, and without this the loop rang at 620 MHz while the sampler held.} 2120 -70 0 0 0.18 0.18 {}
