* int1: first integrator, OTA with its network and drive gates
.subckt int1 vdda vddd vss inp inn outp outn v2p v2n vrefp vrefn vcmi ibias
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0
xota vdda vss sump sumn outp outn outp outn ibias vrefp vrefn phi1 phi1_b phi2 phi2_b reset ota
xdrive vddd vss phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0
+ phi2_run gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl reset_b trim2_b trim1_b trim0_b int1_drive
xnet vdda vss inp inn sump sumn outp outn v2p v2n vrefp vrefn vcmi
+ phi1 phi1d phi1d_b phi2_run phi2d phi2d_b gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl
+ reset reset_b trim2 trim2_b trim1 trim1_b trim0 trim0_b int1_sc

* estimated wires between the OTA and int1_sc's pins
xwsp sump vss cparasitic c=2f
xwsn sumn vss cparasitic c=2f
xwop outp vss cparasitic c=4f
xwon outn vss cparasitic c=4f
.ends int1
