v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-mode cells on c2: a gated res_high_po loss G_T and a weak-inversion negative-gm cell} -40 -420 0 0 0.3 0.3 {}
T {At ff and -40 C iptat rises 40 % from 1.62 to 1.98 V, so the tail ratio alone can't hold g_neg/G_T. An amplitude loop steers part of the tail instead.} -40 -385 0 0 0.22 0.22 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -20 0 0 {name=M7 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -50 0 1 {name=l31 lab=tn}
C {lab_pin.sym} 740 -20 0 0 {name=l32 lab=tg}
C {lab_pin.sym} 780 10 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 -20 0 1 {name=l34 lab=vss}
T {fixed tail, half of iptat. Alone it gives about 0.5 G_T, so the oscillator always needs part of the steered tail.} 800 -10 0 0 0.18 0.18 {}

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

T {steered tail} 1300 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=M11 L=4 W=3.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 230 0 1 {name=l47 lab=ts}
C {lab_pin.sym} 1340 260 0 0 {name=l48 lab=tg}
C {lab_pin.sym} 1380 290 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=l50 lab=vss}
T {1.9 times iptat. With M7 the pair can reach 2.4 times iptat, and a larger tail latched c2 to ground at -40 C, 1.62 V.} 1400 270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 140 0 0 {name=M12 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 110 0 1 {name=l51 lab=tn}
C {lab_pin.sym} 1340 140 0 0 {name=l52 lab=iptat}
C {lab_pin.sym} 1380 170 0 1 {name=l53 lab=ts}
C {lab_pin.sym} 1380 140 0 1 {name=l54 lab=vss}
T {weak inversion, so agc steers the whole tail within about 100 mV} 1400 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 140 0 0 {name=M13 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 110 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1740 140 0 0 {name=l56 lab=agc}
C {lab_pin.sym} 1780 170 0 1 {name=l57 lab=ts}
C {lab_pin.sym} 1780 140 0 1 {name=l58 lab=vss}
T {a quarter of M12, so agc settles about 60 mV above iptat and M15 keeps its drain voltage at 85 C} 1800 150 0 0 0.18 0.18 {}

T {amplitude detector} 1300 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -260 0 0 {name=M14 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -290 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1340 -260 0 0 {name=l60 lab=c2}
C {lab_pin.sym} 1380 -230 0 1 {name=l61 lab=rs}
C {lab_pin.sym} 1380 -260 0 1 {name=l62 lab=vss}
T {2 um2 of gate on c2. The detector is biased in both modes, so it loads c2 equally for the notch and the oscillator.} 1400 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -260 0 0 {name=M15 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -290 0 1 {name=l63 lab=agc}
C {lab_pin.sym} 1740 -260 0 0 {name=l64 lab=vcm}
C {lab_pin.sym} 1780 -230 0 1 {name=l65 lab=rs}
C {lab_pin.sym} 1780 -260 0 1 {name=l66 lab=vss}
T {same as M14, gate on vcm} 1800 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -140 0 0 {name=M16 L=20 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -170 0 1 {name=l67 lab=rs}
C {lab_pin.sym} 1340 -140 0 0 {name=l68 lab=iptat}
C {lab_pin.sym} 1380 -110 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1380 -140 0 1 {name=l70 lab=vss}
T {8 units, about 0.45 uA. A small current gives rs a high impedance, so C1 holds it over a cycle and M15 carries less as the swing grows. W=0.5 because the ss model of an nfet at W=0.42 L=20 finds no operating point at 27 C.} 1400 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -20 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 -50 0 0 {name=l71 lab=rs}
C {lab_pin.sym} 1360 10 0 0 {name=l72 lab=vss}
T {2.9 pF, a time constant near 0.3 us on rs} 1380 -30 0 0 0.18 0.18 {}

T {reference and integrator} 2100 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -140 0 0 {name=M17 L=20 W=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -170 0 1 {name=l73 lab=pr}
C {lab_pin.sym} 2140 -140 0 0 {name=l74 lab=iptat}
C {lab_pin.sym} 2180 -110 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2180 -140 0 1 {name=l76 lab=vss}
T {3 units against M16's 8. M15 takes about 0.45 of the detector tail at rest, so the loop settles near 50 mV on c2.} 2200 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -260 0 0 {name=M18 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -290 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2140 -260 0 0 {name=l78 lab=pr}
C {lab_pin.sym} 2180 -230 0 1 {name=l79 lab=pr}
C {lab_pin.sym} 2180 -260 0 1 {name=l80 lab=vdd}
T {long, so the mirror matches in strong inversion} 2200 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -260 0 0 {name=M19 L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -290 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2540 -260 0 0 {name=l82 lab=pr}
C {lab_pin.sym} 2580 -230 0 1 {name=l83 lab=agc}
C {lab_pin.sym} 2580 -260 0 1 {name=l84 lab=vdd}
T {same as M18} 2600 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -20 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 -50 0 0 {name=l85 lab=agc}
C {lab_pin.sym} 2560 10 0 0 {name=l86 lab=agz}
T {2 pF. Smaller values let the 2 MHz ripple on agc steer the tail, larger ones slow the settling past 10 us.} 2580 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2900 -20 0 0 {name=R3 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 -50 0 0 {name=l95 lab=agz}
C {lab_pin.sym} 2900 10 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2880 -20 0 0 {name=l97 lab=vss}
T {about 0.5 MOhm. Its zero with C2 damps the loop, which rang for 20 us at ss_cold with C2 alone.} 2920 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 140 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 110 0 1 {name=l87 lab=agc}
C {lab_pin.sym} 2540 140 0 0 {name=l88 lab=run}
C {lab_pin.sym} 2580 170 0 1 {name=l89 lab=iptat}
C {lab_pin.sym} 2580 140 0 1 {name=l90 lab=vss}
T {holds agc on iptat in normal mode, so the loop starts from a defined steering point} 2600 150 0 0 0.18 0.18 {}
