v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: the ota cell sized for the second integrator} -100 -300 0 0 0.4 0.4 {}
T {80 uA tail, a 15 um by 0.3 um input pair and 86 fF Miller capacitors: the second integrator's phase-2 loop has a third of the first's feedback factor and a light load} -100 -250 0 0 0.25 0.25 {}
C {ota_core.sym} 0 0 0 0 {name=xcore cmw=7.5e-6 w1=15e-6 l1=0.3e-6 nt=16}
C {ota_cmfb.sym} 500 0 0 0 {name=xcmfb}
C {lab_pin.sym} -100 -40 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 -40 0 1 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 -20 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 0 0 1 {name=l10 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 100 20 0 1 {name=l11 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 100 40 0 1 {name=l24 sig_type=std_logic lab=reset}
C {lab_pin.sym} 400 -50 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -10 0 0 {name=l14 sig_type=std_logic lab=senp}
C {lab_pin.sym} 400 10 0 0 {name=l15 sig_type=std_logic lab=senn}
C {lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 400 50 0 0 {name=l17 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 600 -50 0 1 {name=l18 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 600 -30 0 1 {name=l19 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 600 -10 0 1 {name=l20 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 10 0 1 {name=l21 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 600 30 0 1 {name=l22 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 600 50 0 1 {name=l23 sig_type=std_logic lab=phi2_b}
C {iopin.sym} 900 -200 0 0 {name=p0 lab=vdda}
C {iopin.sym} 900 -180 0 0 {name=p1 lab=vss}
C {iopin.sym} 900 -160 0 0 {name=p2 lab=inp}
C {iopin.sym} 900 -140 0 0 {name=p3 lab=inn}
C {iopin.sym} 900 -120 0 0 {name=p4 lab=outp}
C {iopin.sym} 900 -100 0 0 {name=p5 lab=outn}
C {iopin.sym} 900 -80 0 0 {name=p6 lab=senp}
C {iopin.sym} 900 -60 0 0 {name=p7 lab=senn}
C {iopin.sym} 900 -40 0 0 {name=p8 lab=ibias}
C {iopin.sym} 900 -20 0 0 {name=p9 lab=vrefp}
C {iopin.sym} 900 0 0 0 {name=p10 lab=vrefn}
C {iopin.sym} 900 20 0 0 {name=p11 lab=phi1}
C {iopin.sym} 900 40 0 0 {name=p12 lab=phi1_b}
C {iopin.sym} 900 60 0 0 {name=p13 lab=phi2}
C {iopin.sym} 900 80 0 0 {name=p14 lab=phi2_b}
C {iopin.sym} 900 100 0 0 {name=p15 lab=reset}
