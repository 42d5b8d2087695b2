* int2_sc: second integrator network
.subckt int2_sc vdda vddd vss v1p v1n sump sumn outp outn vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset

* C_S2 = 200 fF a side in four 50 fF plates. Half A (plates aa, ab) carries the DAC level, half B
* (ba, bb) always splits between vrefp and vrefn, which is the shorted pair without a mid-rail switch.
xcspaa rp lpaa cap_cmim w=5.72u l=5.72u
xcspab rp lpab cap_cmim w=5.72u l=5.72u
xcspba rp lpba cap_cmim w=5.72u l=5.72u
xcspbb rp lpbb cap_cmim w=5.72u l=5.72u
xcsnaa rn lnaa cap_cmim w=5.72u l=5.72u
xcsnab rn lnab cap_cmim w=5.72u l=5.72u
xcsnba rn lnba cap_cmim w=5.72u l=5.72u
xcsnbb rn lnbb cap_cmim w=5.72u l=5.72u

* C_I2 = 99.1 fF a side, 0.86 % below C_S2/2, which centres the effective a1*a2 of both integrators
* on 1/2 over the corners (trim bench, a1a2_error_pct)
xcip1 sumn outp cap_cmim w=5.695u l=5.695u
xcip2 sumn outp cap_cmim w=5.695u l=5.695u
xcin1 sump outn cap_cmim w=5.695u l=5.695u
xcin2 sump outn cap_cmim w=5.695u l=5.695u

* v1 sampling, phi1d
* Worst 7.6 kohm at mid-rail and slow_cold on 50 fF, 0.4 ns.
xtpaan v1p phi1d lpaa vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpaap v1p phi1d_b lpaa vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpabn v1p phi1d lpab vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpabp v1p phi1d_b lpab vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpban v1p phi1d lpba vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpbap v1p phi1d_b lpba vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpbbn v1p phi1d lpbb vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpbbp v1p phi1d_b lpbb vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnaan v1n phi1d lnaa vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnaap v1n phi1d_b lnaa vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnabn v1n phi1d lnab vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnabp v1n phi1d_b lnab vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnban v1n phi1d lnba vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnbap v1n phi1d_b lnba vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnbbn v1n phi1d lnbb vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnbbp v1n phi1d_b lnbb vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DAC plates, phi2d
* A quarter of C_S2 each, so 650 ohm adds 160 ohm to the 225 ohm summing switch.
xdpaah lpaa gpaah_b vrefp vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdpaal lpaa gpaal vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdpabh lpab gpabh_b vrefp vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdpabl lpab gpabl vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdnaah lnaa gnaah_b vrefp vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdnaal lnaa gnaal vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdnabh lnab gnabh_b vrefp vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdnabl lnab gnabl vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* split half, phi2d
xdpbah lpba phi2d_b vrefp vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdpbbl lpbb phi2d vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdnbah lnba phi2d_b vrefp vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdnbbl lnbb phi2d vrefn vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* summing-side plates
xrpv rp phi1 vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrps rp phi2_run sumn vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrnv rn phi1 vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrns rn phi2_run sump vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* DAC select, as in the first integrator
xinvup up_b up vddd vss sg13g2_inv_1
xinvdn down_b down vddd vss sg13g2_inv_1
xgpaah gpaah_b phi2d down_b vddd vss sg13g2_nand2_1
xgpaal gpaal phi2d_b down_b vddd vss sg13g2_nor2_1
xgpabh gpabh_b phi2d up vddd vss sg13g2_nand2_1
xgpabl gpabl phi2d_b up vddd vss sg13g2_nor2_1
xgnaah gnaah_b phi2d up_b vddd vss sg13g2_nand2_1
xgnaal gnaal phi2d_b up_b vddd vss sg13g2_nor2_1
xgnabh gnabh_b phi2d down vddd vss sg13g2_nand2_1
xgnabl gnabl phi2d_b down vddd vss sg13g2_nor2_1

* reset
xinvrst reset_b reset vddd vss sg13g2_inv_1
* The summing switches stay open in reset. Otherwise the OTA's virtual ground takes the transferred charge
* into C_I past the reset switches, and the integrator keeps integrating while it should be held.
xgrun phi2_run phi2_b reset vddd vss sg13g2_nor2_2
xrstp sump reset vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn sumn reset vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* C_I keeps the output stage's mismatch current times the output short's resistance, so the
* output short is wide
xrston outp reset outn vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrstop outp reset_b outn vdda sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* estimated wire loads
xwsp sump vss cparasitic c=4f
xwsn sumn vss cparasitic c=4f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwrp rp vss cparasitic c=4f
xwrn rn vss cparasitic c=4f
xwlpaa lpaa vss cparasitic c=2f
xwlpab lpab vss cparasitic c=2f
xwlpba lpba vss cparasitic c=2f
xwlpbb lpbb vss cparasitic c=2f
xwlnaa lnaa vss cparasitic c=2f
xwlnab lnab vss cparasitic c=2f
xwlnba lnba vss cparasitic c=2f
xwlnbb lnbb vss cparasitic c=2f
.ends int2_sc
