v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_core: two-stage Miller core, bias mirrors and CMFB steering} -100 -560 0 0 0.4 0.4 {}
T {PMOS mirror from ibias: every device is made of 4.5u/2u fingers of 5 uA each} -100 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mb l=1u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -370 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 0 1 {name=l6 sig_type=std_logic lab=vdda}
T {ibias diode, 10 uA} -40 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=Mt l=1u w='2.25u*nt' ng=nt m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 230 -400 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 -370 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 270 -400 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {tail, nt fingers of 5 uA} 210 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M7a l=1u w=162u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -400 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 -370 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -400 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {360 uA} 460 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=M7b l=1u w=162u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 730 -400 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 770 -370 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 770 -400 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {360 uA} 710 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mie l=1u w=27u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 -370 0 1 {name=l29 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 -400 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {steering source, 60 uA} 960 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=Mir l=1u w=18u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1230 -400 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1270 -370 0 1 {name=l35 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1270 -400 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {replica, 40 uA} 1210 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=Mic l=1u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 -400 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -370 0 1 {name=l41 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 -400 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {cascode bias, 10 uA} 1460 -355 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=l1 w=w1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l47 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -200 0 1 {name=l48 sig_type=std_logic lab=tail}
T {bulk on tail, moderate inversion for headroom} -40 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=M2 l=l1 w=w1 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 230 -200 0 0 {name=l52 sig_type=std_logic lab=inn}
C {lab_pin.sym} 270 -170 0 1 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 270 -200 0 1 {name=l54 sig_type=std_logic lab=tail}
T {w1 by l1} 210 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3c l=0.2u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l57 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 30 0 1 {name=l59 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode at the density of M8, so vcn serves both} -40 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M4c l=0.2u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 230 0 0 0 {name=l64 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 270 30 0 1 {name=l65 sig_type=std_logic lab=yn}
C {lab_pin.sym} 270 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mdc l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l68 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 0 0 0 {name=l69 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 520 30 0 1 {name=l70 sig_type=std_logic lab=yd}
C {lab_pin.sym} 520 0 0 1 {name=l71 sig_type=std_logic lab=vss}
T {a third of M3c} 460 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M3 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l74 sig_type=std_logic lab=yp}
C {lab_pin.sym} -20 160 0 0 {name=l75 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 190 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l77 sig_type=std_logic lab=vss}
T {load, 30 uA} -40 205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 160 0 0 {name=M4 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 130 0 1 {name=l80 sig_type=std_logic lab=yn}
C {lab_pin.sym} 230 160 0 0 {name=l81 sig_type=std_logic lab=vg}
C {lab_pin.sym} 270 190 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 160 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=Md l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l85 sig_type=std_logic lab=yd}
C {lab_pin.sym} 480 160 0 0 {name=l86 sig_type=std_logic lab=vg}
C {lab_pin.sym} 520 190 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l88 sig_type=std_logic lab=vss}
T {reference, a third of a load, drain held as the loads' are} 460 205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=Me l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l91 sig_type=std_logic lab=vg}
C {lab_pin.sym} 780 160 0 0 {name=l92 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 820 190 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l94 sig_type=std_logic lab=vss}
T {steers 50 of the 60 uA at vg; Vgs near vcm} 760 205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=Mr l=0.5u w=1.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l97 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1080 160 0 0 {name=l98 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1120 190 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 160 0 1 {name=l100 sig_type=std_logic lab=vss}
T {replica of Me, 5 % narrow: see below} 1060 205 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M8a l=0.2u w=27u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -200 0 0 {name=l104 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 620 -170 0 1 {name=l105 sig_type=std_logic lab=cp}
C {lab_pin.sym} 620 -200 0 1 {name=l106 sig_type=std_logic lab=vss}
T {cascode} 560 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -200 0 0 {name=M8b l=0.2u w=27u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -230 0 1 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 830 -200 0 0 {name=l110 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 870 -170 0 1 {name=l111 sig_type=std_logic lab=cn}
C {lab_pin.sym} 870 -200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M6a l=0.2u w=27u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l114 sig_type=std_logic lab=cp}
C {lab_pin.sym} 780 -40 0 0 {name=l115 sig_type=std_logic lab=xp}
C {lab_pin.sym} 820 -10 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -40 0 1 {name=l117 sig_type=std_logic lab=vss}
T {driver, 360 uA} 760 5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -40 0 0 {name=M6b l=0.2u w=27u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -70 0 1 {name=l120 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1030 -40 0 0 {name=l121 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1070 -10 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 -40 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -40 0 0 {name=Mc1 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -70 0 1 {name=l125 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1330 -40 0 0 {name=l126 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1370 -10 0 1 {name=l127 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1370 -40 0 1 {name=l128 sig_type=std_logic lab=vss}
T {M8 density} 1310 5 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 160 0 0 {name=Mc2 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 130 0 1 {name=l131 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1330 160 0 0 {name=l132 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1370 190 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1370 160 0 1 {name=l134 sig_type=std_logic lab=vss}
T {puts the drivers and loads near Vds = 0.2 V} 1310 205 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1650 -200 0 0 {name=Rza w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -230 0 1 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1650 -170 0 1 {name=l138 sig_type=std_logic lab=za}
T {nulling resistor, 2.6 kohm} 1610 -155 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1650 -60 0 0 {name=Cma model=cap_cmim w=cmw l=cmw m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -90 0 1 {name=l141 sig_type=std_logic lab=za}
C {lab_pin.sym} 1650 -30 0 1 {name=l142 sig_type=std_logic lab=xp}
T {Miller, cmw square} 1610 -15 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1850 -200 0 0 {name=Rzb w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1850 -230 0 1 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1850 -170 0 1 {name=l146 sig_type=std_logic lab=zb}
C {sg13g2_pr/cap_cmim.sym} 1850 -60 0 0 {name=Cmb model=cap_cmim w=cmw l=cmw m=1 spiceprefix=X}
C {lab_pin.sym} 1850 -90 0 1 {name=l148 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1850 -30 0 1 {name=l149 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 160 0 0 {name=Mrs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 130 0 1 {name=l190 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1830 160 0 0 {name=l191 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1870 190 0 1 {name=l192 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1870 160 0 1 {name=l193 sig_type=std_logic lab=vss}
T {Shorts the first stage in reset. The open-loop gain collapses, so the offset can no longer drive the outputs against the reset short.} 1810 205 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cwxp model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 370 0 1 {name=l151 sig_type=std_logic lab=xp}
C {lab_pin.sym} 0 430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 400 0 0 {name=Cwxn model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 160 370 0 1 {name=l154 sig_type=std_logic lab=xn}
C {lab_pin.sym} 160 430 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=Cwtail model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 320 370 0 1 {name=l157 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 430 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=Cwvg model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 480 370 0 1 {name=l160 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 430 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 400 0 0 {name=Cwoutp model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 640 370 0 1 {name=l163 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 430 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=Cwoutn model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 370 0 1 {name=l166 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=Cwcp model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 960 370 0 1 {name=l169 sig_type=std_logic lab=cp}
C {lab_pin.sym} 960 430 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 400 0 0 {name=Cwcn model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1120 370 0 1 {name=l172 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1120 430 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 400 0 0 {name=Cwvbref model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1280 370 0 1 {name=l175 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1280 430 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=Cwvcn model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1440 370 0 1 {name=l178 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1440 430 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cwyp model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 370 0 1 {name=l181 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1600 430 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 400 0 0 {name=Cwyn model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1760 370 0 1 {name=l184 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1760 430 0 1 {name=l185 sig_type=std_logic lab=vss}
T {estimated wire loads} -100 470 0 0 0.3 0.3 {}
T {Junction areas are left to the kit's model, which derives as, ad, ps and pd from w and ng.} -100 520 0 0 0.3 0.3 {}
T {The steering pair runs at 50 uA, so the tail's current loss at 0.2 V of Vsd moves the output common mode 2.5 times less than at 20 uA.} -100 560 0 0 0.3 0.3 {}
T {Mr is 5 % narrower than Me's density asks, so vbref sits a few mV high; the clocked common mode stays within 9 mV of vcm (runs/ota_ac_temperatures.txt).} -100 590 0 0 0.3 0.3 {}
C {iopin.sym} 2200 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} 2200 -380 0 0 {name=p1 lab=vss}
C {iopin.sym} 2200 -360 0 0 {name=p2 lab=inp}
C {iopin.sym} 2200 -340 0 0 {name=p3 lab=inn}
C {iopin.sym} 2200 -320 0 0 {name=p4 lab=outp}
C {iopin.sym} 2200 -300 0 0 {name=p5 lab=outn}
C {iopin.sym} 2200 -280 0 0 {name=p6 lab=ibias}
C {iopin.sym} 2200 -260 0 0 {name=p7 lab=ctrl}
C {iopin.sym} 2200 -240 0 0 {name=p8 lab=vbref}
C {iopin.sym} 2200 -220 0 0 {name=p9 lab=reset}
