v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cmw=@cmw w1=@w1 l1=@l1 nt=@nt"
template="name=x1 cmw=8e-6 w1=10e-6 l1=0.4e-6 nt=12"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdda dir=inout}
T {vdda} -75 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
T {vss} -75 -26 0 0 0.2 0.2 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=inout}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=inout}
T {inn} -75 14 0 0 0.2 0.2 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
T {outp} -75 34 0 0 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=inout}
T {outn} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ibias dir=inout}
T {ibias} 75 -26 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ctrl dir=inout}
T {ctrl} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vbref dir=inout}
T {vbref} 75 14 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=reset dir=inout}
T {reset} 75 34 0 1 0.2 0.2 {}
T {@symname} -70 -85 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.3 0.3 {}
