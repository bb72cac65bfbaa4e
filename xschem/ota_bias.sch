v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines of the ladder OTAs. The trimmed tail current (10.5 uA at trim 6) is fed into vbn.} -40 -460 0 0 0.3 0.3 {}
T {vbn and vbp stay on in test mode for the resonator. vbn_s and vbp_s feed sections 1 and 3 and are parked when test_en is high.} -40 -425 0 0 0.22 0.22 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=test_en}
C {opin.sym} -300 -180 0 0 {name=p5 lab=run}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vbn}
C {opin.sym} -300 -120 0 0 {name=p7 lab=vbp}
C {opin.sym} -300 -90 0 0 {name=p8 lab=vbn_s}
C {opin.sym} -300 -60 0 0 {name=p9 lab=vbp_s}
C {opin.sym} -300 -30 0 0 {name=p10 lab=vbpc}
C {opin.sym} -300 0 0 0 {name=p11 lab=vbnc}

T {tail unit} -40 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=M1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=vss}
T {half an OTA tail: 10.5 uA sets vbn} 40 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M2 L=2 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=vss}
T {1.5 units into the fold-source replica} 40 -110 0 0 0.18 0.18 {}

T {fold-source replica} 340 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 -270 0 0 {name=R1 W=0.35 L=10.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -300 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -240 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 380 -270 0 0 {name=l11 lab=vss}
T {same 10k as each fold source} 420 -290 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=M3 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l12 lab=sb}
C {lab_pin.sym} 380 -160 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 420 -160 0 1 {name=l15 lab=vdd}
T {diode, same as each fold source} 440 -150 0 0 0.18 0.18 {}

T {cascode gates} 740 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=M4 L=1.5 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -160 0 0 {name=l20 lab=vbpc}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=vbpc}
C {lab_pin.sym} 820 -160 0 1 {name=l22 lab=vdd}
T {Long PMOS diode: vbpc sits one fold-source drop plus one cascode Vsg below vdd, so it follows the supply and the pfet threshold. W=1.2 splits the ss_cold headroom at trim 15 evenly between the fold sources and the output cascodes.} 840 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M13 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vbpc}
C {lab_pin.sym} 780 -40 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 820 -10 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 -40 0 1 {name=l95 lab=vss}
T {half a bias unit, 5.25 uA} 840 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 1000 -10 0 0 {name=l27 lab=vss}
T {0.45 pF holds vbpc against gate kick} 1020 -40 0 0 0.18 0.18 {}

C {sky130_fd_pr/res_high_po.sym} 1300 -270 0 0 {name=R4 W=0.35 L=32.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -300 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1300 -240 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 1280 -270 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -160 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 1280 -160 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 1320 -130 0 1 {name=l33 lab=vbnc}
C {lab_pin.sym} 1320 -160 0 1 {name=l34 lab=vdd}
T {5.25 uA, as a fold diode carries} 1340 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=M6 L=3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l35 lab=vbnc}
C {lab_pin.sym} 1280 -40 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 1320 -10 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1320 -40 0 1 {name=l38 lab=vss}
T {W/L a 28th of the cascode's, so every degenerated NMOS mirror device keeps 76 mV over vdsat at ss_cold and trim 2} 1340 -30 0 0 0.18 0.18 {}

T {section gating} -40 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M7 L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {Wide because it conducts below threshold at ss_cold (0.87 V of gate drive), and vbn_s must follow vbn at 2 MHz or the section tails couple the ladder nodes} 40 150 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 110 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} -20 140 0 0 {name=l40 lab=run}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=vbn_s}
C {lab_pin.sym} 20 140 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=vbn_s}
C {lab_pin.sym} -20 260 0 0 {name=l44 lab=test_en}
C {lab_pin.sym} 20 290 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l46 lab=vss}
T {tails of sections 1 and 3 off} 40 270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l47 lab=vbp}
C {lab_pin.sym} 380 140 0 0 {name=l48 lab=run}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=vbp_s}
C {lab_pin.sym} 420 140 0 1 {name=l50 lab=vss}
T {NMOS pass: vbp sits near 0.35 V} 440 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l52 lab=run}
C {lab_pin.sym} 420 290 0 1 {name=l53 lab=vbp_s}
C {lab_pin.sym} 420 260 0 1 {name=l54 lab=vdd}
T {fold sources of sections 1 and 3 off} 440 270 0 0 0.18 0.18 {}

T {mode inverter} 740 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 780 140 0 0 {name=l56 lab=test_en}
C {lab_pin.sym} 820 170 0 1 {name=l57 lab=run}
C {lab_pin.sym} 820 140 0 1 {name=l58 lab=vdd}
T {drives about 60 switch gates} 840 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l59 lab=run}
C {lab_pin.sym} 780 260 0 0 {name=l60 lab=test_en}
C {lab_pin.sym} 820 290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l62 lab=vss}
T {30k: three times R1, so M5 at a third of M3's width copies a third of its current} 1320 -290 0 0 0.18 0.18 {}
T {bias-line pass switch, minimum length} 40 150 0 0 0.18 0.18 {}
T {inverter pull-down, half the pull-up's width} 840 270 0 0 0.18 0.18 {}
