v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias lines of the ladder OTAs. The trimmed tail current (10.5 uA at trim 6) is fed into vbn, and one unit is that current.} -40 -560 0 0 0.3 0.3 {}
T {vbn and vbp stay on in test mode for the resonator. vbn_s and vbp_s feed sections 1 and 3 and are parked when test_en is high.} -40 -525 0 0 0.22 0.22 {}
T {vbpc sets the output cascodes a fixed step above vcm. vbpf, a line of its own, sets the fold cascodes one fold-source drop below vdd.} -40 -495 0 0 0.22 0.22 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=test_en}
C {opin.sym} -300 -180 0 0 {name=p5 lab=run}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vbn}
C {opin.sym} -300 -120 0 0 {name=p7 lab=vbp}
C {opin.sym} -300 -90 0 0 {name=p8 lab=vbn_s}
C {opin.sym} -300 -60 0 0 {name=p9 lab=vbp_s}
C {opin.sym} -300 -30 0 0 {name=p10 lab=vbpc}
C {opin.sym} -300 0 0 0 {name=p12 lab=vbpf}
C {opin.sym} -300 30 0 0 {name=p11 lab=vbnc}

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

T {fold cascodes} 740 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=M4 L=1.5 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -160 0 0 {name=l20 lab=vbpf}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=vbpf}
C {lab_pin.sym} 820 -160 0 1 {name=l22 lab=vdd}
T {Long PMOS diode: vbpf sits one fold-source drop plus one cascode Vsg below vdd, as vbpc did when both cascodes shared it. At 1.98 V and ss it leaves the fold sources just out of saturation, and the gm they take there offsets the rise of the bias current with vdd (doc/failures/ota_headroom_hot.md).} 840 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M13 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vbpf}
C {lab_pin.sym} 780 -40 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 820 -10 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 -40 0 1 {name=l95 lab=vss}
T {half a bias unit, 5.25 uA} 840 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 0 {name=l26 lab=vbpf}
C {lab_pin.sym} 1000 -10 0 0 {name=l27 lab=vss}
T {0.45 pF holds vbpf against gate kick} 1020 -40 0 0 0.18 0.18 {}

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
T {NMOS pass: vbp sits between 0.1 and 0.5 V} 440 150 0 0 0.18 0.18 {}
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

T {PMOS mirror line} 1840 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=M20 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -150 0 1 {name=l80 lab=pm}
C {lab_pin.sym} 1880 -120 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 1920 -90 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1920 -120 0 1 {name=l83 lab=vss}
T {half a unit} 1940 -110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -240 0 0 {name=M21 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1880 -240 0 0 {name=l85 lab=pm}
C {lab_pin.sym} 1920 -210 0 1 {name=l86 lab=pm}
C {lab_pin.sym} 1920 -240 0 1 {name=l87 lab=vdd}
T {No degeneration, so the copies keep their current within 0.2 V of vdd} 1940 -230 0 0 0.18 0.18 {}

T {output cascodes, referred to vcm} 2240 -440 0 0 0.25 0.25 {}
T {The follower and the multiplier device carry nearly the same current, so their Vgs cancel and bo sits at vcm plus RVA/RVB times one Vgs, about 0.23 V at tt. The replica diode then puts the output cascodes' sources at bo.} 2240 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -340 0 0 {name=M22 L=1 W=24 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2280 -340 0 0 {name=l91 lab=pm}
C {lab_pin.sym} 2320 -310 0 1 {name=l92 lab=bo}
C {lab_pin.sym} 2320 -340 0 1 {name=l93 lab=vdd}
T {1.5 units, wide so that it keeps its current within 0.2 V of vdd} 2340 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=MV2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l94 lab=bo}
C {lab_pin.sym} 2280 -200 0 0 {name=l96 lab=bg}
C {lab_pin.sym} 2320 -170 0 1 {name=l97 lab=av}
C {lab_pin.sym} 2320 -200 0 1 {name=l98 lab=vss}
T {multiplier, the follower's size, so that their Vgs cancel} 2340 -190 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2160 -260 0 0 {name=RVA W=0.35 L=226 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -290 0 0 {name=l99 lab=bo}
C {lab_pin.sym} 2160 -230 0 0 {name=l100 lab=bg}
C {lab_pin.sym} 2140 -260 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2160 -140 0 0 {name=RVB W=0.35 L=646 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2160 -170 0 0 {name=l102 lab=bg}
C {lab_pin.sym} 2160 -110 0 0 {name=l103 lab=av}
C {lab_pin.sym} 2140 -140 0 0 {name=l104 lab=vss}
T {210k over 600k, so the divider takes under a quarter of the branch at code 0} 2020 -200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MV1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2480 -200 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} 2520 -170 0 1 {name=l107 lab=av}
C {lab_pin.sym} 2520 -200 0 1 {name=l108 lab=vss}
T {vcm follower, gate only, so vcm carries no current} 2540 -190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -60 0 0 {name=M23 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -90 0 1 {name=l109 lab=av}
C {lab_pin.sym} 2280 -60 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 2320 -30 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2320 -60 0 1 {name=l112 lab=vss}
T {two units} 2340 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -340 0 0 {name=M24 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -370 0 1 {name=l113 lab=bo}
C {lab_pin.sym} 2680 -340 0 0 {name=l114 lab=vbpc}
C {lab_pin.sym} 2720 -310 0 1 {name=l115 lab=vbpc}
C {lab_pin.sym} 2720 -340 0 1 {name=l116 lab=vdd}
T {output cascode replica, the cascode's own size at its current} 2740 -330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M14 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l162 lab=vbpc}
C {lab_pin.sym} 2680 -200 0 0 {name=l163 lab=vbn}
C {lab_pin.sym} 2720 -170 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 2720 -200 0 1 {name=l165 lab=vss}
T {half a unit, as an output copy carries} 2740 -190 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -60 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -90 0 0 {name=l166 lab=vbpc}
C {lab_pin.sym} 2700 -30 0 0 {name=l167 lab=vss}
T {0.45 pF holds vbpc against gate kick} 2720 -60 0 0 0.18 0.18 {}

