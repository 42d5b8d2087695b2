* tone: whole modulator, -6 dBFS tone, 64 + 1024 cycles

.include cells/int1.spice
.include cells/int2.spice
.include cells/snotrim.spice
.include benches/supplies.inc
.include benches/tone_stimulus.inc
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point.
* Keep the default trtol: at 20 the step control let comparator and clock edges through in single
* 120 ps steps, and the next step failed with "timestep too small". reltol 2e-3 pays for it.
.option method=gear reltol=2e-3 itl4=40 abstol=1e-10 vntol=1e-5 rshunt=1e10

* reset released between clock edges; the tone starts at the next rising edge
vrst rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+100p} {vddd})
rrst rst_src rst_n 50

* differential tone around vcm through 50 ohm
vinp inp_src 0 sin({vcm} {tone_amp} {tone_freq} {5*period} 0 {tone_phase})
vinn inn_src 0 sin({vcm} {-tone_amp} {tone_freq} {5*period} 0 {tone_phase})
rinp inp_src inp 50
rinn inn_src inn 50

xdut vdda vddd 0 inp inn vrefp vrefn vthp vthn clk rst_n trim2 trim1 trim0 dout1 dout0 snotrim

.save v(clk) v(rst_n) v(dout1) v(dout0) v(inp_src) v(inn_src) v(vdda) i(vdda)
.control
let stop = 1094/70.4e6
tran 1n $&stop
let xin = (v(inp_src)-v(inn_src))/0.5
wrdata tone.dat v(clk) v(rst_n) v(dout1) v(dout0) xin

* mean vdda power over the record after reset
let start = 6/70.4e6
meas tran vdda_current avg i(vdda) from=$&start to=$&stop
let analog_mw = -vdda_current*v(vdda)[0]*1000
print analog_mw
.endc
.end
