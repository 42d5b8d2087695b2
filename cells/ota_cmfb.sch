v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cmfb: switched-capacitor common-mode feedback} -100 -400 0 0 0.4 0.4 {}
T {phi2 charges each Cs half between a reference and vbref; phi1 puts it across an output and ctrl} -100 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Ccp model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -170 0 1 {name=l4 sig_type=std_logic lab=ctrl}
T {sense, 19 fF} -40 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Ccn model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 -170 0 1 {name=l8 sig_type=std_logic lab=ctrl}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=Cg model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l10 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 400 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
T {941 fF: divides down the 50 uA steering gain, so the reset-state CM loop still crosses near 100 MHz} 360 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Csp1 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l14 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 0 30 0 1 {name=l15 sig_type=std_logic lab=bp}
T {5 fF} -40 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=Msop1n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l18 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 130 0 0 0 {name=l19 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 170 30 0 1 {name=l20 sig_type=std_logic lab=outp}
C {lab_pin.sym} 170 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 160 0 0 {name=Msop1p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 130 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 130 160 0 0 {name=l24 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 170 190 0 1 {name=l25 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 170 160 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 320 0 0 {name=Msrp1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 290 0 1 {name=l28 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 130 320 0 0 {name=l29 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 170 350 0 1 {name=l30 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 170 320 0 1 {name=l31 sig_type=std_logic lab=vdda}
T {to vrefp} 110 365 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Csp2 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l34 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 300 30 0 1 {name=l35 sig_type=std_logic lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=Msop2n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l37 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 430 0 0 0 {name=l38 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 470 30 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 470 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 160 0 0 {name=Msop2p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 130 0 1 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 430 160 0 0 {name=l43 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 470 190 0 1 {name=l44 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 470 160 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 320 0 0 {name=Msrp2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 290 0 1 {name=l47 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 430 320 0 0 {name=l48 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 470 350 0 1 {name=l49 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 470 320 0 1 {name=l50 sig_type=std_logic lab=vss}
T {to vrefn} 410 365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mscpn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l53 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 0 0 0 {name=l54 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 620 30 0 1 {name=l55 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 620 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=Mscpp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l58 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 580 160 0 0 {name=l59 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 620 190 0 1 {name=l60 sig_type=std_logic lab=bp}
C {lab_pin.sym} 620 160 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Msbpn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l63 sig_type=std_logic lab=bp}
C {lab_pin.sym} 780 0 0 0 {name=l64 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 820 30 0 1 {name=l65 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 820 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=Msbpp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l68 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 780 160 0 0 {name=l69 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 820 190 0 1 {name=l70 sig_type=std_logic lab=bp}
C {lab_pin.sym} 820 160 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=Csn1 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 1 {name=l73 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1050 30 0 1 {name=l74 sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mson1n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l76 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1180 0 0 0 {name=l77 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1220 30 0 1 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 0 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=Mson1p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 160 0 0 {name=l82 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1220 190 0 1 {name=l83 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1220 160 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=Msrn1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l86 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1180 320 0 0 {name=l87 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1220 350 0 1 {name=l88 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1220 320 0 1 {name=l89 sig_type=std_logic lab=vdda}
T {to vrefp} 1160 365 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1350 0 0 0 {name=Csn2 model=cap_cmim w=1.75e-6 l=1.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 1 {name=l92 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1350 30 0 1 {name=l93 sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mson2n l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l95 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1480 0 0 0 {name=l96 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 30 0 1 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 0 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=Mson2p l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l100 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 160 0 0 {name=l101 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1520 190 0 1 {name=l102 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1520 160 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=Msrn2 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l105 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1480 320 0 0 {name=l106 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 350 0 1 {name=l107 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1520 320 0 1 {name=l108 sig_type=std_logic lab=vss}
T {to vrefn} 1460 365 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=Mscnn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l111 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1630 0 0 0 {name=l112 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1670 30 0 1 {name=l113 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1670 0 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 160 0 0 {name=Mscnp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 130 0 1 {name=l116 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1630 160 0 0 {name=l117 sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1670 190 0 1 {name=l118 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1670 160 0 1 {name=l119 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=Msbnn l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 1 {name=l121 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1830 0 0 0 {name=l122 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1870 30 0 1 {name=l123 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1870 0 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 160 0 0 {name=Msbnp l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 130 0 1 {name=l126 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1830 160 0 0 {name=l127 sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1870 190 0 1 {name=l128 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1870 160 0 1 {name=l129 sig_type=std_logic lab=vdda}
T {L = 0.3u transmission gates pass mid-rail at slow_cold; tens of kohm suffice for 5 fF} -100 440 0 0 0.3 0.3 {}
T {Keeper: five 0.15u/10u PMOS in series a side, gate at vss, some tens of Mohm. With the clocks stopped they} -100 540 0 0 0.3 0.3 {}
T {close the CM loop at DC, with the outputs near vbref. Clocked, the switched capacitors are about 20 times stronger.} -100 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mkp0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l134 sig_type=std_logic lab=kp1}
C {lab_pin.sym} -20 700 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 730 0 1 {name=l136 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 700 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=Mkp1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l139 sig_type=std_logic lab=kp2}
C {lab_pin.sym} 180 700 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 730 0 1 {name=l141 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 220 700 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Mkp2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l144 sig_type=std_logic lab=kp3}
C {lab_pin.sym} 380 700 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 730 0 1 {name=l146 sig_type=std_logic lab=kp2}
C {lab_pin.sym} 420 700 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Mkp3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l149 sig_type=std_logic lab=kp4}
C {lab_pin.sym} 580 700 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 730 0 1 {name=l151 sig_type=std_logic lab=kp3}
C {lab_pin.sym} 620 700 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=Mkp4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l154 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 780 700 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 730 0 1 {name=l156 sig_type=std_logic lab=kp4}
C {lab_pin.sym} 820 700 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mkn0 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l159 sig_type=std_logic lab=kn1}
C {lab_pin.sym} -20 900 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 900 0 1 {name=l162 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Mkn1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l164 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 180 900 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 930 0 1 {name=l166 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 220 900 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mkn2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l169 sig_type=std_logic lab=kn3}
C {lab_pin.sym} 380 900 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l171 sig_type=std_logic lab=kn2}
C {lab_pin.sym} 420 900 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mkn3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l174 sig_type=std_logic lab=kn4}
C {lab_pin.sym} 580 900 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 930 0 1 {name=l176 sig_type=std_logic lab=kn3}
C {lab_pin.sym} 620 900 0 1 {name=l177 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Mkn4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l179 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 780 900 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 930 0 1 {name=l181 sig_type=std_logic lab=kn4}
C {lab_pin.sym} 820 900 0 1 {name=l182 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=Cwctrl model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 670 0 1 {name=l184 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1200 730 0 1 {name=l185 sig_type=std_logic lab=vss}
C {iopin.sym} 1600 700 0 0 {name=p0 lab=vdda}
C {iopin.sym} 1600 720 0 0 {name=p1 lab=vss}
C {iopin.sym} 1600 740 0 0 {name=p2 lab=outp}
C {iopin.sym} 1600 760 0 0 {name=p3 lab=outn}
C {iopin.sym} 1600 780 0 0 {name=p4 lab=ctrl}
C {iopin.sym} 1600 800 0 0 {name=p5 lab=vbref}
C {iopin.sym} 1600 820 0 0 {name=p6 lab=vrefp}
C {iopin.sym} 1600 840 0 0 {name=p7 lab=vrefn}
C {iopin.sym} 1600 860 0 0 {name=p8 lab=phi1}
C {iopin.sym} 1600 880 0 0 {name=p9 lab=phi1_b}
C {iopin.sym} 1600 900 0 0 {name=p10 lab=phi2}
C {iopin.sym} 1600 920 0 0 {name=p11 lab=phi2_b}
