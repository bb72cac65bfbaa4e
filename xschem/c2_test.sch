v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-mode cells on c2: a gated res_high_po loss G_T and a weak-inversion negative-gm cell} -40 -420 0 0 0.3 0.3 {}
T {Both scale as 1/R of the same resistor type, so g_neg/G_T (about 1.3) holds over trim, process and temperature.} -40 -385 0 0 0.22 0.22 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=c2}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=vcm}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=iptat}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=test_en}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=run}

T {loss G_T = 15 uS} -40 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=run}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=rt}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=vdd}
T {rail switch, 1 kOhm against 104k} 40 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R1 W=0.35 L=112 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 0 {name=l5 lab=rt}
C {lab_pin.sym} 0 -130 0 0 {name=l6 lab=c2}
C {lab_pin.sym} -20 -160 0 0 {name=l7 lab=vss}
T {104k} 20 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R2 W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l8 lab=c2}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=rb}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=vss}
T {185k. The divider sits near 1.15 V, not at the test-mode rest point of c2, so the rise of test_en releases c2 from a defined offset.} 20 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l11 lab=rb}
C {lab_pin.sym} -20 40 0 0 {name=l12 lab=test_en}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l14 lab=vss}

T {negative gm, weak inversion} 540 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 580 -260 0 0 {name=l16 lab=pd}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 620 -260 0 1 {name=l18 lab=vdd}
T {mirror of the c2-side current. W/L 4 lifts pd, so the pair keeps its drain headroom with vcm at 1.12 V at ss_cold. The gate area stays at 4 um2 because the pole at pd moves the oscillator.} 640 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 880 -260 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 920 -230 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 920 -260 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=M5 L=0.25 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=pd}
C {lab_pin.sym} 580 -140 0 0 {name=l24 lab=c2}
C {lab_pin.sym} 620 -110 0 1 {name=l25 lab=tn}
C {lab_pin.sym} 620 -140 0 1 {name=l26 lab=vss}
T {W/L 20 keeps the pair in weak inversion, so g_neg = I/(2 n U_T). Short L keeps its gate off c2.} 640 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=M6 L=0.25 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l27 lab=c2}
C {lab_pin.sym} 880 -140 0 0 {name=l28 lab=vcm}
C {lab_pin.sym} 920 -110 0 1 {name=l29 lab=tn}
C {lab_pin.sym} 920 -140 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 -20 0 0 {name=M7 L=4 W=2.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -50 0 1 {name=l31 lab=tn}
C {lab_pin.sym} 740 -20 0 0 {name=l32 lab=tg}
C {lab_pin.sym} 780 10 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 -20 0 1 {name=l34 lab=vss}
T {tail 1.4 times iptat: g_neg about 1.3 G_T. At 1.2 times, 2 of 12 mismatch samples never started} 800 -10 0 0 0.18 0.18 {}

T {tail bias and gating} 540 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l35 lab=iptat}
C {lab_pin.sym} 580 140 0 0 {name=l36 lab=iptat}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l38 lab=vss}
T {diode of the PTAT/R reference} 640 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l39 lab=iptat}
C {lab_pin.sym} 880 140 0 0 {name=l40 lab=test_en}
C {lab_pin.sym} 920 170 0 1 {name=l41 lab=tg}
C {lab_pin.sym} 920 140 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l43 lab=tg}
C {lab_pin.sym} 880 260 0 0 {name=l44 lab=run}
C {lab_pin.sym} 920 290 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l46 lab=vss}
T {parks the tail off in normal mode} 940 270 0 0 0.18 0.18 {}
T {rail switch, as M1} 40 50 0 0 0.18 0.18 {}
T {same as M3} 940 -250 0 0 0.18 0.18 {}
T {same as M5, gate on vcm} 940 -130 0 0 0.18 0.18 {}
T {gate switch, minimum size, no DC current} 940 150 0 0 0.18 0.18 {}
