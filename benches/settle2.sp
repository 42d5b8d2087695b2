* settle2: second integrator, 0.2 V step, error at the end of phi2 against a ten times longer phi2

* v1 = 0.1 V with the middle DAC level moves v2 by 2 x 0.1 V. The second run stretches phi2
* tenfold, and both runs read v2 in the following hold phase.

.include cells/int2.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13 rshunt=1e10
.param fclk=70.4meg half={0.5/fclk} stretch=1 low={half*stretch} cycle={half+low} vcm=0.6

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
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {half-100p} {cycle})
rclk clk_src clk 50

* v1 steps to 0.1 V differential for the transfer in cycle 3
vv1p v1p_src 0 pwl(0 {vcm} {3*cycle-1n} {vcm} {3*cycle-0.9n} {vcm+0.05})
vv1n v1n_src 0 pwl(0 {vcm} {3*cycle-1n} {vcm} {3*cycle-0.9n} {vcm-0.05})
rv1p v1p_src v1p 50
rv1n v1n_src v1n 50

vrst rst_src 0 pwl(0 {vddd} {2*cycle+2n} {vddd} {2*cycle+2.1n} 0)
rrst rst_src reset 50
vsel sel_src 0 0
rup sel_src up 50
rdown sel_src down 50

* blocks, with both comparators on v2
xclk vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen
xbias vdda 0 ibias1 ibias2 bias
xvcm vdda 0 vcmi vcmgen
xint2 vdda vddd 0 v1p v1n v2p v2n vrefp vrefn vcmi ibias2
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2
xcmphi vdda 0 v2p v2n vthp vthn latch hi hi_b comparator
xcmplo vdda 0 v2p v2n vthn vthp latch lo lo_b comparator
xdiode ibias1 ibias1 vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.save v(v2p) v(v2n)
.control
let steps = vector(2)
let index = 0
foreach factor 1 10
  alterparam stretch=$factor
  reset
  let cycle = (1 + $factor)*0.5/70.4e6
  let stop = 5*cycle
  tran 0.05n $&stop
  let v2 = v(v2p)-v(v2n)
  let before = 3*cycle + 0.4/70.4e6
  let after = 4*cycle + 0.4/70.4e6
  meas tran v2_before find v2 at=$&before
  meas tran v2_after find v2 at=$&after
  let steps[index] = v2_after - v2_before
  let index = index + 1
end
let step_v = steps[1]
let int2_error_pct = 100*abs(steps[0] - steps[1])/abs(steps[1])
print step_v int2_error_pct
.endc
.end
