* int2: second integrator, OTA with its network
.subckt int2 vdda vddd vss v1p v1n outp outn vrefp vrefn vcmi ibias
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset
xota vdda vss sump sumn outp outn outp outn ibias vrefp vrefn phi1 phi1_b phi2 phi2_b reset ota2
xnet vdda vddd vss v1p v1n sump sumn outp outn vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2_sc
.ends int2
