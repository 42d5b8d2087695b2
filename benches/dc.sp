* dc: whole modulator, 0.3 FS at the input, 32 + 128 cycles after reset

.include cells/int1.spice
.include cells/int2.spice
.include cells/snotrim.spice
.include benches/supplies.inc
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point.
* Keep the default trtol: at 20 the step control let comparator and clock edges through in single
* 120 ps steps, and the next step failed with "timestep too small". reltol 2e-3 pays for it.
.option method=gear reltol=2e-3 itl4=40 abstol=1e-10 vntol=1e-5 rshunt=1e10

vrst rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+100p} {vddd})
rrst rst_src rst_n 50

* 0.15 V differential, 0.3 of full scale
vinp inp_src 0 {vcm+0.075}
vinn inn_src 0 {vcm-0.075}
rinp inp_src inp 50
rinn inn_src inn 50

xdut vdda vddd 0 inp inn vrefp vrefn vthp vthn clk rst_n trim2 trim1 trim0 dout1 dout0 snotrim

.save v(clk) v(rst_n) v(dout1) v(dout0) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src)
.control
let stop = 168/70.4e6
tran 1n $&stop
let xin = (v(inp_src)-v(inn_src))/(v(vrefp_src)-v(vrefn_src))
wrdata dc.dat v(clk) v(rst_n) v(dout1) v(dout0) xin
.endc
.end
