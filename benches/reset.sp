* reset: both integrators held in reset and released, v1 and v2 as reset ends and after the first phase 1

.include cells/int1.spice
.include cells/int2.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
* reltol 1e-3: the row reads millivolts, and against 1e-4 its least and worst seeds moved by 0.01 mV at
* most, at half the CPU (signoff sim of reset at typical, 8 seeds)
.option method=gear reltol=1e-3 rshunt=1e10
.param fclk=70.4meg period={1/fclk} held=16 release={held*period+0.2n} vcm=0.6

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
vthp_src vthp_src 0 0.6625
vthn_src vthn_src 0 0.5375
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rthp vthp_src vthp 50
rthn vthn_src vthn 50
crefp vrefp 0 100p
crefn vrefn 0 100p
cthp vthp 0 100p
cthn vthn 0 100p

* clock, rising edges at k periods
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* Reset falls 0.2 ns after a rising clock edge, as the synchroniser in ctrl releases it, so the
* integrators leave reset at the start of phase 1. The DAC stays at the middle level.
vrst rst_src 0 pwl(0 {vddd} {release} {vddd} {release+100p} 0)
rrst rst_src reset 50
vsel sel_src 0 0
rup sel_src up 50
rdown sel_src down 50

* input at zero, trim code 3
vin in_src 0 {vcm}
rinp in_src inp 50
rinn in_src inn 50
vtrim_hi trim_hi 0 {vddd}
rtrim2 0 trim2 50
rtrim1 trim_hi trim1 50
rtrim0 trim_hi trim0 50

* blocks, with both comparators on v2 as loads
xclk vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen
xbias vdda 0 ibias1 ibias2 bias
xvcm vdda 0 vcmi vcmgen
xint1 vdda vddd 0 inp inn v1p v1n v2p v2n vrefp vrefn vcmi ibias1
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 int1
xint2 vdda vddd 0 v1p v1n v2p v2n vrefp vrefn vcmi ibias2
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2
xcmphi vdda 0 v2p v2n vthp vthn latch hi hi_b comparator
xcmplo vdda 0 v2p v2n vthn vthp latch lo lo_b comparator

.save v(v1p) v(v1n) v(v2p) v(v2n) v(phi2) v(reset) v(vddd)
.control
tran 1n 240n
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
let cm1 = (v(v1p)+v(v1n))/2
let cm2 = (v(v2p)+v(v2n))/2
let half = v(vddd)[0]/2

* As reset ends the outputs are still shorted, so v1 and v2 there are the charge that each C_I keeps.
* At the end of the following phase 1 each OTA's own offset has joined it.
meas tran t_release when v(reset)=$&half fall=1
let t_held = t_release - 0.1n
meas tran phi2_rise when v(phi2)=$&half rise=1 td=$&t_release
let t_after = phi2_rise - 0.1n
meas tran v1_held find v1 at=$&t_held
meas tran v2_held find v2 at=$&t_held
meas tran v1_after find v1 at=$&t_after
meas tran v2_after find v2 at=$&t_after
meas tran cm1_held find cm1 at=$&t_held
meas tran cm2_held find cm2 at=$&t_held
let v1_mv = v1_held*1e3
let v2_mv = v2_held*1e3
let v1_after_mv = v1_after*1e3
let v2_after_mv = v2_after*1e3
compose ends values v1_mv v2_mv
let reset_residual_mv = vecmax(abs(ends))
print v1_mv v2_mv v1_after_mv v2_after_mv cm1_held cm2_held reset_residual_mv
.endc
.end
