v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Middle resonator core: INT2 and DIF2 with every output copy, C_L2 and C_C2} -100 -520 0 0 0.3 0.3 {}
T {The gated copies park in normal mode (run high) and the test copies close the oscillator (test_en high).} -100 -485 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=i2}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=a2}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=c2}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=i1}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=a1}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=i3}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=a3}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=vcm}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=vbn}
C {ipin.sym} -300 -70 0 0 {name=p12 lab=vbp}
C {ipin.sym} -300 -40 0 0 {name=p13 lab=vbpc}
C {ipin.sym} -300 -25 0 0 {name=p17 lab=vbpf}
C {ipin.sym} -300 -10 0 0 {name=p14 lab=vbnc}
C {ipin.sym} -300 20 0 0 {name=p15 lab=run}
C {ipin.sym} -300 50 0 0 {name=p16 lab=test_en}

T {INT2: -i1 -A1 +i3 +A3, test +c2} 100 -420 0 0 0.25 0.25 {}
C {ota.sym} 200 -250 0 0 {name=xint2}
C {lab_pin.sym} 100 -370 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -350 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=i2}
C {lab_pin.sym} 100 -310 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} 100 -290 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 100 -270 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 100 -250 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} 100 -230 0 0 {name=l901 lab=vbpf}
C {lab_pin.sym} 100 -210 0 0 {name=l8 lab=vbnc}
C {lab_pin.sym} 100 -190 0 0 {name=l9 lab=int2_gn1}
C {lab_pin.sym} 100 -170 0 0 {name=l10 lab=int2_gn2}
C {lab_pin.sym} 100 -150 0 0 {name=l11 lab=int2_gp1}
C {lab_pin.sym} 100 -130 0 0 {name=l12 lab=int2_gp2}
T {unit gm, the lossless integrator of i2} 270 -250 0 0 0.18 0.18 {}

T {unit copies, one per signal-flow branch, so each coefficient is 1} 270 -20 0 0 0.18 0.18 {}
C {ota_output.sym} 200 50 0 0 {name=xint2_i1}
C {lab_pin.sym} 100 -70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 100 -50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 100 -30 0 0 {name=l15 lab=i1}
C {lab_pin.sym} 100 -10 0 0 {name=l16 lab=int2_gp1}
C {lab_pin.sym} 100 10 0 0 {name=l17 lab=int2_gn2}
C {lab_pin.sym} 100 30 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 100 50 0 0 {name=l19 lab=vbnc}

C {ota_output.sym} 200 250 0 0 {name=xint2_a1}
C {lab_pin.sym} 100 130 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 100 150 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 100 170 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 100 190 0 0 {name=l23 lab=int2_gp1}
C {lab_pin.sym} 100 210 0 0 {name=l24 lab=int2_gn2}
C {lab_pin.sym} 100 230 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 100 250 0 0 {name=l26 lab=vbnc}

C {ota_output.sym} 200 450 0 0 {name=xint2_i3}
C {lab_pin.sym} 100 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 100 350 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 100 370 0 0 {name=l29 lab=i3}
C {lab_pin.sym} 100 390 0 0 {name=l30 lab=int2_gp2}
C {lab_pin.sym} 100 410 0 0 {name=l31 lab=int2_gn1}
C {lab_pin.sym} 100 430 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} 100 450 0 0 {name=l33 lab=vbnc}

C {ota_output.sym} 200 650 0 0 {name=xint2_a3}
C {lab_pin.sym} 100 530 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 100 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 100 570 0 0 {name=l36 lab=a3}
C {lab_pin.sym} 100 590 0 0 {name=l37 lab=int2_gp2}
C {lab_pin.sym} 100 610 0 0 {name=l38 lab=int2_gn1}
C {lab_pin.sym} 100 630 0 0 {name=l39 lab=vbpc}
C {lab_pin.sym} 100 650 0 0 {name=l40 lab=vbnc}

C {ota_output_gated.sym} 200 850 0 0 {name=xint2_c2}
C {lab_pin.sym} 100 730 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 100 750 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 100 770 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 100 790 0 0 {name=l44 lab=int2_gp2}
C {lab_pin.sym} 100 810 0 0 {name=l45 lab=int2_gn1}
C {lab_pin.sym} 100 830 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 100 850 0 0 {name=l47 lab=vbnc}
C {lab_pin.sym} 100 870 0 0 {name=l48 lab=test_en}
C {lab_pin.sym} 100 890 0 0 {name=l49 lab=run}
T {test copy, on with test_en} 270 780 0 0 0.18 0.18 {}

T {DIF2: +c2 +A2 (normal mode only) -i1 -A1 +i3 +A3, test +i2} 700 -420 0 0 0.25 0.25 {}
C {ota.sym} 800 -250 0 0 {name=xdif2}
C {lab_pin.sym} 700 -370 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 700 -350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 700 -330 0 0 {name=l52 lab=a2}
C {lab_pin.sym} 700 -310 0 0 {name=l53 lab=c2}
C {lab_pin.sym} 700 -290 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 700 -270 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 700 -250 0 0 {name=l56 lab=vbpc}
C {lab_pin.sym} 700 -230 0 0 {name=l950 lab=vbpf}
C {lab_pin.sym} 700 -210 0 0 {name=l57 lab=vbnc}
C {lab_pin.sym} 700 -190 0 0 {name=l58 lab=dif2_gn1}
C {lab_pin.sym} 700 -170 0 0 {name=l59 lab=dif2_gn2}
C {lab_pin.sym} 700 -150 0 0 {name=l60 lab=dif2_gp1}
C {lab_pin.sym} 700 -130 0 0 {name=l61 lab=dif2_gp2}
T {unit gm, the lossless integrator of c2 - A2} 870 -250 0 0 0.18 0.18 {}

C {ota_output_gated.sym} 800 50 0 0 {name=xdif2_c2}
C {lab_pin.sym} 700 -70 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 700 -50 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 700 -30 0 0 {name=l64 lab=c2}
C {lab_pin.sym} 700 -10 0 0 {name=l65 lab=dif2_gp2}
C {lab_pin.sym} 700 10 0 0 {name=l66 lab=dif2_gn1}
C {lab_pin.sym} 700 30 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 700 50 0 0 {name=l68 lab=vbnc}
C {lab_pin.sym} 700 70 0 0 {name=l69 lab=run}
C {lab_pin.sym} 700 90 0 0 {name=l70 lab=test_en}
T {normal-mode copy, parked in test mode} 870 -20 0 0 0.18 0.18 {}

C {ota_output_gated.sym} 800 290 0 0 {name=xdif2_a2}
C {lab_pin.sym} 700 170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 700 190 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 700 210 0 0 {name=l73 lab=a2}
C {lab_pin.sym} 700 230 0 0 {name=l74 lab=dif2_gp2}
C {lab_pin.sym} 700 250 0 0 {name=l75 lab=dif2_gn1}
C {lab_pin.sym} 700 270 0 0 {name=l76 lab=vbpc}
C {lab_pin.sym} 700 290 0 0 {name=l77 lab=vbnc}
C {lab_pin.sym} 700 310 0 0 {name=l78 lab=run}
C {lab_pin.sym} 700 330 0 0 {name=l79 lab=test_en}
T {normal-mode copy, parked in test mode} 870 220 0 0 0.18 0.18 {}

T {unit copies, one per signal-flow branch, so each coefficient is 1} 870 420 0 0 0.18 0.18 {}
C {ota_output.sym} 800 490 0 0 {name=xdif2_i1}
C {lab_pin.sym} 700 370 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 700 390 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 700 410 0 0 {name=l82 lab=i1}
C {lab_pin.sym} 700 430 0 0 {name=l83 lab=dif2_gp1}
C {lab_pin.sym} 700 450 0 0 {name=l84 lab=dif2_gn2}
C {lab_pin.sym} 700 470 0 0 {name=l85 lab=vbpc}
C {lab_pin.sym} 700 490 0 0 {name=l86 lab=vbnc}

C {ota_output.sym} 800 690 0 0 {name=xdif2_a1}
C {lab_pin.sym} 700 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 700 590 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 700 610 0 0 {name=l89 lab=a1}
C {lab_pin.sym} 700 630 0 0 {name=l90 lab=dif2_gp1}
C {lab_pin.sym} 700 650 0 0 {name=l91 lab=dif2_gn2}
C {lab_pin.sym} 700 670 0 0 {name=l92 lab=vbpc}
C {lab_pin.sym} 700 690 0 0 {name=l93 lab=vbnc}

C {ota_output.sym} 800 890 0 0 {name=xdif2_i3}
C {lab_pin.sym} 700 770 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 700 790 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 700 810 0 0 {name=l96 lab=i3}
C {lab_pin.sym} 700 830 0 0 {name=l97 lab=dif2_gp2}
C {lab_pin.sym} 700 850 0 0 {name=l98 lab=dif2_gn1}
C {lab_pin.sym} 700 870 0 0 {name=l99 lab=vbpc}
C {lab_pin.sym} 700 890 0 0 {name=l100 lab=vbnc}

C {ota_output.sym} 800 1090 0 0 {name=xdif2_a3}
C {lab_pin.sym} 700 970 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 700 990 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 700 1010 0 0 {name=l103 lab=a3}
C {lab_pin.sym} 700 1030 0 0 {name=l104 lab=dif2_gp2}
C {lab_pin.sym} 700 1050 0 0 {name=l105 lab=dif2_gn1}
C {lab_pin.sym} 700 1070 0 0 {name=l106 lab=vbpc}
C {lab_pin.sym} 700 1090 0 0 {name=l107 lab=vbnc}

C {ota_output_gated.sym} 800 1290 0 0 {name=xdif2_i2}
C {lab_pin.sym} 700 1170 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 700 1190 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 700 1210 0 0 {name=l110 lab=i2}
C {lab_pin.sym} 700 1230 0 0 {name=l111 lab=dif2_gp2}
C {lab_pin.sym} 700 1250 0 0 {name=l112 lab=dif2_gn1}
C {lab_pin.sym} 700 1270 0 0 {name=l113 lab=vbpc}
C {lab_pin.sym} 700 1290 0 0 {name=l114 lab=vbnc}
C {lab_pin.sym} 700 1310 0 0 {name=l115 lab=test_en}
C {lab_pin.sym} 700 1330 0 0 {name=l116 lab=run}
T {test copy, on with test_en} 870 1220 0 0 0.18 0.18 {}

T {resonator capacitors, one 11.99 um unit in a common-centroid array} 1300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=CL2 model=cap_mim_m3_1 W=11.99 L=11.99 MF=44 spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 1 {name=l117 lab=i2}
C {lab_pin.sym} 1400 -220 0 1 {name=l118 lab=vss}
T {C_L2, 44 units of 297 fF. The drawn array adds 0.88 pF of fringe and wiring, for 13.93 pF in all.} 1430 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -50 0 0 {name=CC2 model=cap_mim_m3_1 W=11.99 L=11.99 MF=5 spiceprefix=X}
C {lab_pin.sym} 1400 -80 0 1 {name=l119 lab=c2}
C {lab_pin.sym} 1400 -20 0 1 {name=l120 lab=vss}
T {C_C2, 5 units. With 0.21 pF of fringe and wiring it is 1.69 pF, and the ratio holds within 0.4 %.} 1430 -60 0 0 0.18 0.18 {}
