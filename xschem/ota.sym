v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vbn dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbpc dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbpf dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbnc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=gn1 dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=gn2 dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=gp1 dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=gp2 dir=out}
T {vdd} -75 -127 0 0 0.15 0.15 {}
T {vss} -75 -107 0 0 0.15 0.15 {}
T {inp} -75 -87 0 0 0.15 0.15 {}
T {inn} -75 -67 0 0 0.15 0.15 {}
T {vbn} -75 -47 0 0 0.15 0.15 {}
T {vbp} -75 -27 0 0 0.15 0.15 {}
T {vbpc} -75 -7 0 0 0.15 0.15 {}
T {vbpf} -75 13 0 0 0.15 0.15 {}
T {vbnc} -75 33 0 0 0.15 0.15 {}
T {gn1} -75 53 0 0 0.15 0.15 {}
T {gn2} -75 73 0 0 0.15 0.15 {}
T {gp1} -75 93 0 0 0.15 0.15 {}
T {gp2} -75 113 0 0 0.15 0.15 {}
T {@symname} -10 -10 0 0 0.3 0.3 {}
T {@name} 0 -125 0 0 0.2 0.2 {}
