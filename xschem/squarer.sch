v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test-mode squarer, a folded comparator with 10 mV of hysteresis. clk_osc is high while in is above vcm.} -40 -660 0 0 0.35 0.35 {}
T {With en low the bias diode is cut from the pin, every mirror gate is parked and clk_osc is held low.} -40 -620 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=en}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=bias}
C {opin.sym} -300 -120 0 0 {name=p7 lab=clk_osc}

T {PMOS sources} -40 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M1 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {diode, W/L 8 for headroom at ss_cold} 40 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -480 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -480 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 -450 0 1 {name=l7 lab=fold1}
C {lab_pin.sym} 420 -480 0 1 {name=l8 lab=vdd}
T {one unit, 10 uA} 440 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=M3 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -480 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 820 -450 0 1 {name=l11 lab=fold2}
C {lab_pin.sym} 820 -480 0 1 {name=l12 lab=vdd}
T {matches M2} 840 -470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l15 lab=pbias}
C {lab_pin.sym} 20 -260 0 1 {name=l16 lab=vdd}
T {parks pbias at vdd when off} 40 -250 0 0 0.18 0.18 {}

T {fold cascodes} 340 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l17 lab=fold1}
C {lab_pin.sym} 380 -260 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=load1}
C {lab_pin.sym} 420 -260 0 1 {name=l20 lab=vdd}
T {gate at vss keeps the pair out of triode at ff_hot} 440 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l21 lab=fold2}
C {lab_pin.sym} 780 -260 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 820 -230 0 1 {name=l23 lab=load2}
C {lab_pin.sym} 820 -260 0 1 {name=l24 lab=vdd}
T {matches M5} 840 -250 0 0 0.18 0.18 {}

T {input pair} 340 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l25 lab=fold1}
C {lab_pin.sym} 380 -40 0 0 {name=l26 lab=in}
C {lab_pin.sym} 420 -10 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 420 -40 0 1 {name=l28 lab=vss}
T {about 9 fF on in, high gm/Id} 440 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l29 lab=fold2}
C {lab_pin.sym} 780 -40 0 0 {name=l30 lab=vcm}
C {lab_pin.sym} 820 -10 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 820 -40 0 1 {name=l32 lab=vss}
T {matches M7} 840 -30 0 0 0.18 0.18 {}

T {hysteresis loads} 340 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=M9 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l33 lab=load1}
C {lab_pin.sym} 380 180 0 0 {name=l34 lab=load1}
C {lab_pin.sym} 420 210 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l36 lab=vss}
T {diode, large for matching} 440 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=M10 L=2 W=4.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l37 lab=load1}
C {lab_pin.sym} 380 340 0 0 {name=l38 lab=load2}
C {lab_pin.sym} 420 370 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 340 0 1 {name=l40 lab=vss}
T {cross-coupled at 1.075 times the diode for 10 mV of hysteresis} 440 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=M11 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l41 lab=load2}
C {lab_pin.sym} 780 180 0 0 {name=l42 lab=load2}
C {lab_pin.sym} 820 210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 180 0 1 {name=l44 lab=vss}
T {matches M9} 840 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=M12 L=2 W=4.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l45 lab=load2}
C {lab_pin.sym} 780 340 0 0 {name=l46 lab=load1}
C {lab_pin.sym} 820 370 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 340 0 1 {name=l48 lab=vss}
T {matches M10} 840 350 0 0 0.18 0.18 {}

T {second stage} 1240 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -260 0 0 {name=M13 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1280 -260 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 1320 -230 0 1 {name=l51 lab=mirror}
C {lab_pin.sym} 1320 -260 0 1 {name=l52 lab=vdd}
T {diode over one NMOS only} 1340 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -260 0 0 {name=M14 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -290 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1680 -260 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 1720 -230 0 1 {name=l55 lab=comp}
C {lab_pin.sym} 1720 -260 0 1 {name=l56 lab=vdd}
T {matches M13} 1740 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -40 0 0 {name=M15 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 1280 -40 0 0 {name=l58 lab=load2}
C {lab_pin.sym} 1320 -10 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 -40 0 1 {name=l60 lab=vss}
T {copies the load2 diode} 1340 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=M16 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l61 lab=comp}
C {lab_pin.sym} 1680 -40 0 0 {name=l62 lab=load1}
C {lab_pin.sym} 1720 -10 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1720 -40 0 1 {name=l64 lab=vss}
T {copies the load1 diode} 1740 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l65 lab=comp}
C {lab_pin.sym} 1680 120 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1720 150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 120 0 1 {name=l68 lab=vss}
T {holds comp low when off} 1740 130 0 0 0.18 0.18 {}

T {output buffer} 2040 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -260 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2080 -260 0 0 {name=l70 lab=comp}
C {lab_pin.sym} 2120 -230 0 1 {name=l71 lab=compb}
C {lab_pin.sym} 2120 -260 0 1 {name=l72 lab=vdd}
T {balanced inverter} 2140 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l73 lab=compb}
C {lab_pin.sym} 2080 -100 0 0 {name=l74 lab=comp}
C {lab_pin.sym} 2120 -70 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2120 -100 0 1 {name=l76 lab=vss}
T {balanced inverter} 2140 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -260 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -290 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2480 -260 0 0 {name=l78 lab=compb}
C {lab_pin.sym} 2520 -230 0 1 {name=l79 lab=clk_osc}
C {lab_pin.sym} 2520 -260 0 1 {name=l80 lab=vdd}
T {edges under 1 ns into a gate load} 2540 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l81 lab=clk_osc}
C {lab_pin.sym} 2480 -100 0 0 {name=l82 lab=compb}
C {lab_pin.sym} 2520 -70 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2520 -100 0 1 {name=l84 lab=vss}
T {balanced inverter} 2540 -90 0 0 0.18 0.18 {}
C {capa.sym} 2500 100 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 2500 70 0 0 {name=l85 lab=clk_osc}
C {lab_pin.sym} 2500 130 0 0 {name=l86 lab=vss}
T {wire-load estimate to the counter} 2520 90 0 0 0.18 0.18 {}

T {bias and enable} -40 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l87 lab=bias}
C {lab_pin.sym} -20 500 0 0 {name=l88 lab=en}
C {lab_pin.sym} 20 530 0 1 {name=l89 lab=nbias}
C {lab_pin.sym} 20 500 0 1 {name=l90 lab=vss}
T {opens the pin when off, wide for a small drop} 40 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M23 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l91 lab=nbias}
C {lab_pin.sym} -20 660 0 0 {name=l92 lab=nbias}
C {lab_pin.sym} 20 690 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l94 lab=vss}
T {bias diode, one unit} 40 670 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l95 lab=nbias}
C {lab_pin.sym} 380 500 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 420 530 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l98 lab=vss}
T {parks nbias at vss when off} 440 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M25 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 380 660 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 420 690 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l102 lab=vss}
T {tail, one unit} 440 670 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=M26 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l103 lab=pbias}
C {lab_pin.sym} 780 660 0 0 {name=l104 lab=nbias}
C {lab_pin.sym} 820 690 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l106 lab=vss}
T {one unit into the PMOS diode} 840 670 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l108 lab=en}
C {lab_pin.sym} 1320 530 0 1 {name=l109 lab=enb}
C {lab_pin.sym} 1320 500 0 1 {name=l110 lab=vdd}
T {minimum} 1340 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l111 lab=enb}
C {lab_pin.sym} 1280 660 0 0 {name=l112 lab=en}
C {lab_pin.sym} 1320 690 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l114 lab=vss}
T {minimum} 1340 670 0 0 0.18 0.18 {}
