v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output copy switched on its cascode gates. en high connects vbpc and vbnc, en low parks the cascode gates at the rails.} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=gp}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=gn}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=vbpc}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -300 10 0 0 {name=p8 lab=en}
C {ipin.sym} -300 40 0 0 {name=p9 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=vdd}
T {same copy as ota_output} 40 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=s1}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=gc}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M3 L=0.25 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=out}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=nc}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l13 lab=s2}
C {lab_pin.sym} -20 140 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=s3}
C {lab_pin.sym} 20 140 0 1 {name=l16 lab=vss}

T {cascode gate switches} 340 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l17 lab=vbpc}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=en}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=gc}
C {lab_pin.sym} 420 -160 0 1 {name=l20 lab=vss}
T {NMOS pass: vbpc sits between 0.2 and 0.6 V} 440 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=en}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=gc}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdd}
T {parks the PMOS cascode off} 440 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 40 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 380 40 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 420 70 0 1 {name=l27 lab=nc}
C {lab_pin.sym} 420 40 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 380 140 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 420 170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l32 lab=vss}
T {parks the NMOS cascode off} 440 150 0 0 0.18 0.18 {}
T {cascodes and copies as in ota_output} 40 -50 0 0 0.18 0.18 {}
T {PMOS pass: vbnc sits near 1.2 V, where an NMOS pass has no overdrive at ss_cold. The mirror gates stay on gp and gn, because a pass at 0.9 V on gn left the copy's mirror pole near 2 MHz at ss_cold and pulled the test-mode oscillator 12 % low.} 440 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R1 W=0.35 L=5.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l40 lab=s3}
C {lab_pin.sym} 0 270 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l42 lab=vss}
T {degenerated as in ota_output} 40 270 0 0 0.18 0.18 {}
