* int2_transfer: second integrator's gain a2 from v1 steps of both signs

.include cells/int2.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
.option method=gear reltol=3e-4 vntol=1e-7 abstol=1e-12 rshunt=1e10
.param fclk=70.4meg period={1/fclk} vcm=0.6 vtest=0.1 vrefp=0.85 vrefn=0.35
.csparam stop_time={6.5*period}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vthp_src vthp_src 0 {vcm+(vrefp-vrefn)/8}
vthn_src vthn_src 0 {vcm-(vrefp-vrefn)/8}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rthp vthp_src vthp 50
rthn vthn_src vthn 50
crefp vrefp 0 100p
crefn vrefn 0 100p
cthp vthp 0 100p
cthn vthn 0 100p
* clock high at the operating point, as in the charge bench
vclk clk_src 0 pulse({vddd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* Breakpoints late in the hold phase, where v2 is read, and late in phi2, where the step settles.
* Without the second group the settling tail was integrated in long steps and a2 read 0.1 % high.
vhold hold 0 pulse(0 1 {0.30*period} {0.04*period} {0.04*period} {0.02*period} {period})
rhold hold 0 1k
vtail tail 0 pulse(0 1 {0.80*period} {0.04*period} {0.04*period} {0.02*period} {period})
rtail tail 0 1k

* reset from the operating point into phi1 of cycle 0, DAC at the middle level
vrst rst_src 0 pwl(0 {vddd} {0.2*period} {vddd} {0.2*period+100p} 0)
rrst rst_src reset 50
vsel sel_src 0 0
rup sel_src up 50
rdown sel_src down 50

* v1 at -V, then +V in cycles 2 and 4, changed in phi2; the transfer of cycle 1 is left out
vv1p v1p_src 0 pulse({vcm-vtest/2} {vcm+vtest/2} {1.75*period} 100p 100p {period-100p} {2*period} 2)
vv1n v1n_src 0 pulse({vcm+vtest/2} {vcm-vtest/2} {1.75*period} 100p 100p {period-100p} {2*period} 2)
rv1p v1p_src v1p 50
rv1n v1n_src v1n 50

* blocks
xclk vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen
xbias vdda 0 ibias1 ibias2 bias
xvcm vdda 0 vcmi vcmgen
xint2 vdda vddd 0 v1p v1n v2p v2n vrefp vrefn vcmi ibias2
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2
xdiode ibias1 ibias1 vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* next stage: both comparators, and the resonator's plate A of each side, which samples v2 in
* phi1 against node M at vcmi and returns to the reference pair in phi2
xcmphi vdda 0 v2p v2n vthp vthn latch hi hi_b comparator
xcmplo vdda 0 v2p v2n vthn vthp latch lo lo_b comparator
xtpan v2n phi1d apa 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpap v2n phi1d_b apa vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpbn v2n phi1d apb 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpbp v2n phi1d_b apb vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpa apa phi2d_b vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpb apb phi2d vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcpa apa vcmi cap_cmim w=3.21u l=3.21u
xcpb apb vcmi cap_cmim w=3.21u l=3.21u
xtnan v2p phi1d ana 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnap v2p phi1d_b ana vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnbn v2p phi1d anb 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtnbp v2p phi1d_b anb vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrna ana phi2d_b vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrnb anb phi2d vrefn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcna ana vcmi cap_cmim w=3.21u l=3.21u
xcnb anb vcmi cap_cmim w=3.21u l=3.21u

.save v(clk) v(reset) v(v1p) v(v1n) v(v2p) v(v2n)
.control
tran 12n $&stop_time
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
wrdata int2_transfer.dat v(clk) v(reset) v1 v2
.endc
.end
