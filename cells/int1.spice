* int1: first integrator, OTA with its network
.subckt int1 vdda vddd vss inp inn outp outn v2p v2n vrefp vrefn vcmi ibias
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0
xota vdda vss sump sumn outp outn ibias vrefp vrefn phi1 phi1_b phi2 phi2_b ota
xnet vdda vddd vss inp inn sump sumn outp outn v2p v2n vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 int1_sc
.ends int1
