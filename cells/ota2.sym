v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdda dir=inout}
T {vdda} -75 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
T {vss} -75 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
T {inp} -75 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=inout}
T {outp} -75 -6 0 0 0.2 0.2 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=inout}
T {outn} -75 14 0 0 0.2 0.2 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=senp dir=inout}
T {senp} -75 34 0 0 0.2 0.2 {}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=senn dir=inout}
T {senn} -75 54 0 0 0.2 0.2 {}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ibias dir=inout}
T {ibias} 75 -86 0 1 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vrefp dir=inout}
T {vrefp} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vrefn dir=inout}
T {vrefn} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=phi1 dir=inout}
T {phi1} 75 -26 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=phi1_b dir=inout}
T {phi1_b} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=phi2 dir=inout}
T {phi2} 75 14 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=phi2_b dir=inout}
T {phi2_b} 75 34 0 1 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=reset dir=inout}
T {reset} 75 54 0 1 0.2 0.2 {}
T {@symname} -70 -125 0 0 0.3 0.3 {}
T {@name} -70 105 0 0 0.3 0.3 {}
