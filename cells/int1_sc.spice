* int1_sc: first integrator switches and capacitors, resonator T-network and g1 trim
.subckt int1_sc vdda vss inp inn sump sumn outp outn v2p v2n vrefp vrefn vcmi
+ phi1 phi1d phi1d_b phi2_run phi2d phi2d_b gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl
+ reset reset_b trim2 trim2_b trim1 trim1_b trim0 trim0_b

* C_S1 = 250 fF a side as two 125 fF halves (2 x 62.5 fF units each). The halves go to opposite
* references for the middle DAC level, so no switch in the integration path sits at mid-rail.
xcspa1 rp lpa cap_cmim w=6.40u l=6.40u
xcspa2 rp lpa cap_cmim w=6.40u l=6.40u
xcspb1 rp lpb cap_cmim w=6.40u l=6.40u
xcspb2 rp lpb cap_cmim w=6.40u l=6.40u
xcsna1 rn lna cap_cmim w=6.40u l=6.40u
xcsna2 rn lna cap_cmim w=6.40u l=6.40u
xcsnb1 rn lnb cap_cmim w=6.40u l=6.40u
xcsnb2 rn lnb cap_cmim w=6.40u l=6.40u

* C_I1 = 1 pF a side, 16 units of 62.5 fF
xcip1 sumn outp cap_cmim w=6.40u l=6.40u
xcip2 sumn outp cap_cmim w=6.40u l=6.40u
xcip3 sumn outp cap_cmim w=6.40u l=6.40u
xcip4 sumn outp cap_cmim w=6.40u l=6.40u
xcip5 sumn outp cap_cmim w=6.40u l=6.40u
xcip6 sumn outp cap_cmim w=6.40u l=6.40u
xcip7 sumn outp cap_cmim w=6.40u l=6.40u
xcip8 sumn outp cap_cmim w=6.40u l=6.40u
xcip9 sumn outp cap_cmim w=6.40u l=6.40u
xcip10 sumn outp cap_cmim w=6.40u l=6.40u
xcip11 sumn outp cap_cmim w=6.40u l=6.40u
xcip12 sumn outp cap_cmim w=6.40u l=6.40u
xcip13 sumn outp cap_cmim w=6.40u l=6.40u
xcip14 sumn outp cap_cmim w=6.40u l=6.40u
xcip15 sumn outp cap_cmim w=6.40u l=6.40u
xcip16 sumn outp cap_cmim w=6.40u l=6.40u
xcin1 sump outn cap_cmim w=6.40u l=6.40u
xcin2 sump outn cap_cmim w=6.40u l=6.40u
xcin3 sump outn cap_cmim w=6.40u l=6.40u
xcin4 sump outn cap_cmim w=6.40u l=6.40u
xcin5 sump outn cap_cmim w=6.40u l=6.40u
xcin6 sump outn cap_cmim w=6.40u l=6.40u
xcin7 sump outn cap_cmim w=6.40u l=6.40u
xcin8 sump outn cap_cmim w=6.40u l=6.40u
xcin9 sump outn cap_cmim w=6.40u l=6.40u
xcin10 sump outn cap_cmim w=6.40u l=6.40u
xcin11 sump outn cap_cmim w=6.40u l=6.40u
xcin12 sump outn cap_cmim w=6.40u l=6.40u
xcin13 sump outn cap_cmim w=6.40u l=6.40u
xcin14 sump outn cap_cmim w=6.40u l=6.40u
xcin15 sump outn cap_cmim w=6.40u l=6.40u
xcin16 sump outn cap_cmim w=6.40u l=6.40u

* input sampling, phi1d
* Mid-rail inputs at slow_cold, so L = 0.3 um where the thresholds are lower. Worst 3.8 kohm at
* 0.6 V gives 0.5 ns on a half, 13 time constants in the phase.
xtipan inp phi1d lpa vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtipap inp phi1d_b lpa vdda sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtipbn inp phi1d lpb vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtipbp inp phi1d_b lpb vdda sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtinan inn phi1d lna vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtinap inn phi1d_b lna vdda sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtinbn inn phi1d lnb vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtinbp inn phi1d_b lnb vdda sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* DAC plates, phi2d
* PMOS to vrefp (0.85 V) and NMOS to vrefn (0.35 V) both see 0.7 V of drive or more at slow_cold.
xdpah lpa gpah_b vrefp vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdpal lpa gpal vrefn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdpbh lpb gpbh_b vrefp vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdpbl lpb gpbl vrefn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdnah lna gnah_b vrefp vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdnal lna gnal vrefn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdnbh lnb gnbh_b vrefp vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdnbl lnb gnbl vrefn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* summing-side plates
* The vcmi switch opens on phi1 before the input switch (bottom-plate sampling). The summing switches
* are narrow because part of their charge lands on the summing node by DAC level as they open, which
* made a1 follow vddd (doc/failures/a1-corner-spread.md).
xrpv rp phi1 vcmi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrps rp phi2_run sumn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrnv rn phi1 vcmi vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrns rn phi2_run sump vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* resonator g1, p side (into sumn, samples v2n for the minus sign)
* C1 = 32 fF as two 16 fF halves that return to vrefp and vrefn in phi2d, C2 = 24 fF, and the shunt at
* M. Every unit is 4 fF (1.585 um, which also sets rho against C_S1), nearly twice the smallest MIM.
* M is the top plate of every unit. The bottom-plate parasitics then sit on A, which v2 or the
* references drive, on B, which is at vcmi in phi1 and on the summing node in phi2, and on the trim
* nodes, so none of them carries charge past the T-network.
xc1pa1 mp apa cap_cmim w=1.585u l=1.585u
xc1pa2 mp apa cap_cmim w=1.585u l=1.585u
xc1pa3 mp apa cap_cmim w=1.585u l=1.585u
xc1pa4 mp apa cap_cmim w=1.585u l=1.585u
xc1pb1 mp apb cap_cmim w=1.585u l=1.585u
xc1pb2 mp apb cap_cmim w=1.585u l=1.585u
xc1pb3 mp apb cap_cmim w=1.585u l=1.585u
xc1pb4 mp apb cap_cmim w=1.585u l=1.585u
xc2p1 mp bp cap_cmim w=1.585u l=1.585u
xc2p2 mp bp cap_cmim w=1.585u l=1.585u
xc2p3 mp bp cap_cmim w=1.585u l=1.585u
xc2p4 mp bp cap_cmim w=1.585u l=1.585u
xc2p5 mp bp cap_cmim w=1.585u l=1.585u
xc2p6 mp bp cap_cmim w=1.585u l=1.585u

* C3 is sized on the extracted cell, where the wiring at M and the units' fringe add to the branch.
xc3p1 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p2 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p3 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p4 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p5 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p6 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p7 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p8 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p9 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p10 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p11 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p12 mp vcmi cap_cmim w=1.585u l=1.585u
xc3p13 mp vcmi cap_cmim w=1.585u l=1.585u

* trim, 1, 2 and 4 units; a bit that is off shorts its capacitor to M
* The bit switches are near minimum and scale with their capacitors. Their junctions and channel at M
* eat part of each step, and the scaling keeps that share the same for every bit.
xct0p1 mp t0p cap_cmim w=1.585u l=1.585u
xct1p1 mp t1p cap_cmim w=1.585u l=1.585u
xct1p2 mp t1p cap_cmim w=1.585u l=1.585u
xct2p1 mp t2p cap_cmim w=1.585u l=1.585u
xct2p2 mp t2p cap_cmim w=1.585u l=1.585u
xct2p3 mp t2p cap_cmim w=1.585u l=1.585u
xct2p4 mp t2p cap_cmim w=1.585u l=1.585u

* resonator switches, p side
* A samples v2 through small long-channel gates (16 fF a half). M and B sit near vcmi, so one NMOS each.
xtapan v2n phi1d apa vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtapap v2n phi1d_b apa vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtapbn v2n phi1d apb vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtapbp v2n phi1d_b apb vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrapa apa phi2d_b vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrapb apb phi2d vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrmp mp phi1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbpv bp phi1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbps bp phi2_run sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst0pv t0p trim0 vcmi vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xst0pm t0p trim0_b mp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xst1pv t1p trim1 vcmi vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst1pm t1p trim1_b mp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst2pv t2p trim2 vcmi vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xst2pm t2p trim2_b mp vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* resonator g1, n side (into sump, samples v2p)
xc1na1 mn ana cap_cmim w=1.585u l=1.585u
xc1na2 mn ana cap_cmim w=1.585u l=1.585u
xc1na3 mn ana cap_cmim w=1.585u l=1.585u
xc1na4 mn ana cap_cmim w=1.585u l=1.585u
xc1nb1 mn anb cap_cmim w=1.585u l=1.585u
xc1nb2 mn anb cap_cmim w=1.585u l=1.585u
xc1nb3 mn anb cap_cmim w=1.585u l=1.585u
xc1nb4 mn anb cap_cmim w=1.585u l=1.585u
xc2n1 mn bn cap_cmim w=1.585u l=1.585u
xc2n2 mn bn cap_cmim w=1.585u l=1.585u
xc2n3 mn bn cap_cmim w=1.585u l=1.585u
xc2n4 mn bn cap_cmim w=1.585u l=1.585u
xc2n5 mn bn cap_cmim w=1.585u l=1.585u
xc2n6 mn bn cap_cmim w=1.585u l=1.585u
xc3n1 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n2 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n3 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n4 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n5 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n6 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n7 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n8 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n9 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n10 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n11 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n12 mn vcmi cap_cmim w=1.585u l=1.585u
xc3n13 mn vcmi cap_cmim w=1.585u l=1.585u
xct0n1 mn t0n cap_cmim w=1.585u l=1.585u
xct1n1 mn t1n cap_cmim w=1.585u l=1.585u
xct1n2 mn t1n cap_cmim w=1.585u l=1.585u
xct2n1 mn t2n cap_cmim w=1.585u l=1.585u
xct2n2 mn t2n cap_cmim w=1.585u l=1.585u
xct2n3 mn t2n cap_cmim w=1.585u l=1.585u
xct2n4 mn t2n cap_cmim w=1.585u l=1.585u

xtanan v2p phi1d ana vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtanap v2p phi1d_b ana vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtanbn v2p phi1d anb vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtanbp v2p phi1d_b anb vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrana ana phi2d_b vrefp vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xranb anb phi2d vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrmn mn phi1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbnv bn phi1 vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrbns bn phi2_run sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst0nv t0n trim0 vcmi vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xst0nm t0n trim0_b mn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xst1nv t1n trim1 vcmi vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst1nm t1n trim1_b mn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xst2nv t2n trim2 vcmi vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xst2nm t2n trim2_b mn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset: summing nodes to vcmi, outputs shorted, so the CMFB holds vcm and C_I keeps vcm - vcmi
xrstp sump reset vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn sumn reset vcmi vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* C_I keeps the output stage's mismatch current times the output short's resistance, so the
* output short is wide
xrston outp reset outn vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrstop outp reset_b outn vdda sg13_lv_pmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u

.ends int1_sc
