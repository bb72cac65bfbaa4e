v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped NMOS sampler into 0.5 pF, tracking while clk is high} -40 -560 0 0 0.35 0.35 {}
T {In track the boot capacitor holds vdd between boost and in, so the switch keeps Vgs near vdd over the whole swing.} -40 -520 0 0 0.25 0.25 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=clk}
C {opin.sym} -300 -180 0 0 {name=p5 lab=hold}

T {switch and hold capacitor} -40 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=boost}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=hold}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vss}
T {minimum L, W=2 settles 0.5 pF well inside the track phase} 40 -350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -190 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 0 -130 0 0 {name=l6 lab=vss}
T {0.5 pF} 20 -170 0 0 0.18 0.18 {}

T {boot capacitor} 340 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -360 0 0 {name=C2 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -390 0 0 {name=l7 lab=top}
C {lab_pin.sym} 400 -330 0 0 {name=l8 lab=bottom}
T {80 fF lifts boost to about 0.9 vdd above in} 420 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=boost}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=top}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=top}
T {charges top to vdd in hold, with its well on top} 440 -190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l13 lab=bottom}
C {lab_pin.sym} 380 -40 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 420 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -40 0 1 {name=l16 lab=vss}
T {grounds bottom in hold} 440 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l17 lab=bottom}
C {lab_pin.sym} 380 120 0 0 {name=l18 lab=boost}
C {lab_pin.sym} 420 150 0 1 {name=l19 lab=in}
C {lab_pin.sym} 420 120 0 1 {name=l20 lab=vss}
T {lifts bottom to in during track} 440 130 0 0 0.18 0.18 {}

T {boost switch} 740 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -360 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -390 0 1 {name=l21 lab=top}
C {lab_pin.sym} 780 -360 0 0 {name=l22 lab=control}
C {lab_pin.sym} 820 -330 0 1 {name=l23 lab=boost}
C {lab_pin.sym} 820 -360 0 1 {name=l24 lab=top}
T {connects top to boost in track} 840 -350 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=control}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=bottom}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vss}
T {minimum, gate of M5 follows bottom} 840 -190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -40 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 -10 0 1 {name=l31 lab=control}
C {lab_pin.sym} 820 -40 0 1 {name=l32 lab=vdd}
T {minimum, turns M5 off in hold} 840 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l33 lab=boost}
C {lab_pin.sym} 780 120 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 150 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 820 120 0 1 {name=l36 lab=vss}
T {cascode, keeps M9 below vdd} 840 130 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 780 280 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 820 310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 280 0 1 {name=l40 lab=vss}
T {pulls boost low to open the switch} 840 290 0 0 0.18 0.18 {}

T {clock inverter} -40 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l43 lab=clkb}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=vdd}
T {minimum} 40 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=clkb}
C {lab_pin.sym} -20 260 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 20 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l48 lab=vss}
T {minimum} 40 270 0 0 0.18 0.18 {}
C {capa.sym} 400 360 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 400 330 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 400 390 0 0 {name=l50 lab=vss}
T {wire-load estimate of clk32} 420 350 0 0 0.18 0.18 {}
