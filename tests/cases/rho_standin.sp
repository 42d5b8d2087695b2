* rho_standin: an ideal stand-in for int1_sc, the only cell in benches/int1_rho.sp, with a known rho
* (the bench drives the phases, vcmi and the gates itself)

* The network has the switching of int1_sc, with ideal switches and capacitors. Its rho at trim code k
* is c1*c2/(c1 + c2 + c3 + k*4f)/cs. polarity = -1 samples the wrong second-integrator output.
.param vdd=1.2 vddd=1.2 cs=250f c1=32f c2=32f c3=76f polarity=1 stuck=0
.model son sw vt=0.6 vh=0 ron=50 roff=1e13

* one side: sampling halves, DAC plates, T-network with trim; active-low gates switch against vdda.
* stuck = 1 leaves every trim capacitor floating, as if the bits never reached the switches.
.subckt side vdda vss in sum v2 vrefp vrefn vcmi phi1 phi1d phi1d_b phi2_run phi2d phi2d_b
+ gah_b gal gbh_b gbl trim2 trim2_b trim1 trim1_b trim0 trim0_b
csa r la {cs/2}
csb r lb {cs/2}
s1 in la phi1d vss son
s2 in lb phi1d vss son
s3 la vrefp vdda gah_b son
s4 la vrefn gal vss son
s5 lb vrefp vdda gbh_b son
s6 lb vrefn gbl vss son
s7 r vcmi phi1 vss son
s8 r sum phi2_run vss son
c1a aa m {c1/2}
c1b ab m {c1/2}
c2 b m {c2}
c3 m vcmi {c3}
s9 v2 aa phi1d vss son
s10 v2 ab phi1d vss son
s11 aa vrefp vdda phi2d_b son
s12 ab vrefn phi2d vss son
s13 m vcmi phi1 vss son
s14 b vcmi phi1 vss son
s15 b sum phi2_run vss son
ct0 m t0 4f
ct1 m t1 8f
ct2 m t2 16f
bon0 on0 vss v = v(trim0) * (1 - {stuck})
bon1 on1 vss v = v(trim1) * (1 - {stuck})
bon2 on2 vss v = v(trim2) * (1 - {stuck})
s16 t0 vcmi on0 vss son
s17 t0 m trim0_b vss son
s18 t1 vcmi on1 vss son
s19 t1 m trim1_b vss son
s20 t2 vcmi on2 vss son
s21 t2 m trim2_b vss son
.ends side

.subckt int1_sc vdda vss inp inn sump sumn outp outn v2p v2n vrefp vrefn vcmi
+ phi1 phi1d phi1d_b phi2_run phi2d phi2d_b gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl
+ reset reset_b trim2 trim2_b trim1 trim1_b trim0 trim0_b
bv2p v2pp vss v = {polarity > 0} ? v(v2p) : v(v2n)
bv2n v2nn vss v = {polarity > 0} ? v(v2n) : v(v2p)
xp vdda vss inp sumn v2nn vrefp vrefn vcmi phi1 phi1d phi1d_b phi2_run phi2d phi2d_b
+ gpah_b gpal gpbh_b gpbl trim2 trim2_b trim1 trim1_b trim0 trim0_b side
xn vdda vss inn sump v2pp vrefp vrefn vcmi phi1 phi1d phi1d_b phi2_run phi2d phi2d_b
+ gnah_b gnal gnbh_b gnbl trim2 trim2_b trim1 trim1_b trim0 trim0_b side
srp sump vcmi reset vss son
srn sumn vcmi reset vss son
sro outp outn reset vss son
.ends int1_sc
