v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -80 -50 -100 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdda dir=inout}
T {vdda} -75 -56 0 0 0.2 0.2 {}
L 7 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
T {vss} -75 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=outp dir=inout}
T {outp} -75 -16 0 0 0.2 0.2 {}
L 7 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=outn dir=inout}
T {outn} -75 4 0 0 0.2 0.2 {}
L 7 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ctrl dir=inout}
T {ctrl} -75 24 0 0 0.2 0.2 {}
L 7 -80 50 -100 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbref dir=inout}
T {vbref} -75 44 0 0 0.2 0.2 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vrefp dir=inout}
T {vrefp} 75 -56 0 1 0.2 0.2 {}
L 7 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vrefn dir=inout}
T {vrefn} 75 -36 0 1 0.2 0.2 {}
L 7 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=phi1 dir=inout}
T {phi1} 75 -16 0 1 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=phi1_b dir=inout}
T {phi1_b} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=phi2 dir=inout}
T {phi2} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=phi2_b dir=inout}
T {phi2_b} 75 44 0 1 0.2 0.2 {}
T {@symname} -70 -95 0 0 0.3 0.3 {}
T {@name} -70 75 0 0 0.3 0.3 {}
