* snotrim: second-order resonator delta-sigma modulator with g1 trim
.subckt snotrim vdda vddd vss inp inn vrefp vrefn vthp vthn clk rst_n trim2 trim1 trim0 dout1 dout0

* clocks and control
xclk vddd vss clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen
xctrl vddd vss clk rst_n hi lo up mid down reset dout1 dout0 ctrl

* references
xbias vdda vss ibias1 ibias2 bias
xvcm vdda vss vcmi vcmgen

* loop
xint1 vdda vddd vss inp inn v1p v1n v2p v2n vrefp vrefn vcmi ibias1
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 int1
xint2 vdda vddd vss v1p v1n v2p v2n vrefp vrefn vcmi ibias2
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2

* quantizer: vthp - vthn = FS/4 sets the thresholds of hi and lo; in the loop they lie beyond it (doc/design.md)
xcmphi vdda vss v2p v2n vthp vthn latch hi hi_b comparator
xcmplo vdda vss v2p v2n vthn vthp latch lo lo_b comparator

* wiring between blocks
xwv1p v1p vss cparasitic c=15f
xwv1n v1n vss cparasitic c=15f
xwv2p v2p vss cparasitic c=15f
xwv2n v2n vss cparasitic c=15f
xwvcmi vcmi vss cparasitic c=20f
.ends snotrim
