* settle1: first integrator, largest step, error at the end of phi2 against a ten times longer phi2

* x = 0.7 FS with the DAC at -1 moves v1 by (0.35 + 0.5)/4 = 0.21 V, the largest step in the loop.
* The clock's low half sets phi2. The second run stretches it tenfold, so that run's transfer
* is complete, and both runs read v1 in the following hold phase.

.include cells/int1.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13 rshunt=1e10
.param fclk=70.4meg half={0.5/fclk} stretch=1 low={half*stretch} cycle={half+low} vcm=0.6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
crefp vrefp 0 100p
crefn vrefn 0 100p
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {half-100p} {cycle})
rclk clk_src clk 50

* 0.35 V differential input, v2 at zero
vinp inp_src 0 {vcm+0.175}
vinn inn_src 0 {vcm-0.175}
rinp inp_src inp 50
rinn inn_src inn 50
vv2 v2_src 0 {vcm}
rv2p v2_src v2p 50
rv2n v2_src v2n 50

* reset for two cycles, then DAC down for the transfer in cycle 3
vrst rst_src 0 pwl(0 {vddd} {2*cycle+2n} {vddd} {2*cycle+2.1n} 0)
rrst rst_src reset 50
vup up_src 0 0
vdown down_src 0 pwl(0 0 {3*cycle+2n} 0 {3*cycle+2.1n} {vddd} {4*cycle+2n} {vddd} {4*cycle+2.1n} 0)
rup up_src up 50
rdown down_src down 50

* trim code 3
vtrim_hi trim_hi 0 {vddd}
rtrim2 0 trim2 50
rtrim1 trim_hi trim1 50
rtrim0 trim_hi trim0 50

* blocks
xclk vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen
xbias vdda 0 ibias1 ibias2 bias
xvcm vdda 0 vcmi vcmgen
xint1 vdda vddd 0 inp inn v1p v1n v2p v2n vrefp vrefn vcmi ibias1
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 int1

* next stage: the second network on an ideal virtual ground, and the second OTA's bias diode
xload vdda vddd 0 v1p v1n vcmi vcmi load_p load_n vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2_sc
xdiode ibias2 ibias2 vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload_p load_p 0 100f
cload_n load_n 0 100f

.save v(v1p) v(v1n)
.control
let steps = vector(2)
let index = 0
foreach factor 1 10
  alterparam stretch=$factor
  reset
  let cycle = (1 + $factor)*0.5/70.4e6
  let stop = 5*cycle
  tran 0.05n $&stop
  let v1 = v(v1p)-v(v1n)
  let before = 3*cycle + 0.4/70.4e6
  let after = 4*cycle + 0.4/70.4e6
  meas tran v1_before find v1 at=$&before
  meas tran v1_after find v1 at=$&after
  let steps[index] = v1_after - v1_before
  let index = index + 1
end
let step_v = steps[1]
let error_pct = 100*abs(steps[0] - steps[1])/abs(steps[1])
print step_v error_pct
.endc
.end
