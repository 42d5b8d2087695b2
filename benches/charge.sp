* charge: rho = C_R/C_S1 of the first integrator at every trim code, from back-to-back transfers

* Per code, after reset: five transfers with v2 at +0.5 V, five at -0.5 V, then DAC up, down, up,
* down, up, down with v2 at zero. Offsets and injection are the same in every transfer, so they
* cancel in the differences between groups, and rho is the resonator's charge per volt over the
* DAC branch's charge per volt. The first and last transfer of each group must agree, which
* they only do if the T-network forgets the previous cycle.

.include cells/int1.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-12 rshunt=1e10
.param fclk=70.4meg period={1/fclk} vcm=0.6 vtest=0.5 code=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
crefp vrefp 0 100p
crefn vrefn 0 100p
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* input at vcm
vin in_src 0 {vcm}
rinp in_src inp 50
rinn in_src inn 50

* v2 in phi2 of the cycle before each transfer: +V for transfers 3 to 7, -V for 8 to 12, then zero
vv2p v2p_src 0 pwl(0 {vcm} {3*period-1n} {vcm} {3*period-0.9n} {vcm+vtest/2} {8*period-1n} {vcm+vtest/2}
+ {8*period-0.9n} {vcm-vtest/2} {13*period-1n} {vcm-vtest/2} {13*period-0.9n} {vcm})
vv2n v2n_src 0 pwl(0 {vcm} {3*period-1n} {vcm} {3*period-0.9n} {vcm-vtest/2} {8*period-1n} {vcm-vtest/2}
+ {8*period-0.9n} {vcm+vtest/2} {13*period-1n} {vcm+vtest/2} {13*period-0.9n} {vcm})
rv2p v2p_src v2p 50
rv2n v2n_src v2n 50

* DAC select early in phi1: up for transfers 13, 15, 17 and down for 14, 16, 18
vup up_src 0 pulse(0 {vddd} {13*period+2n} 100p 100p {period-0.2n} {2*period} 3)
vdown down_src 0 pulse(0 {vddd} {14*period+2n} 100p 100p {period-0.2n} {2*period} 3)
rup up_src up 50
rdown down_src down 50
vrst rst_src 0 pwl(0 {vddd} {2*period+2n} {vddd} {2*period+2.1n} 0)
rrst rst_src reset 50

* trim code
vtrim2 trim2_src 0 {vddd*floor(code/4)}
vtrim1 trim1_src 0 {vddd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_src 0 {vddd*(code-2*floor(code/2))}
rtrim2 trim2_src trim2 50
rtrim1 trim1_src trim1 50
rtrim0 trim0_src trim0 50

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
let rho = 0*vector(8)
let spread = 0*vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  let stop = 20/70.4e6
  tran 0.2n $&stop

  * v1 late in the hold phase before and after each transfer
  let v1 = v(v1p)-v(v1n)
  let step = vector(16)
  let k = 3
  while k < 19
    let before = (k + 0.45)/70.4e6
    let after = (k + 1.45)/70.4e6
    meas tran v1_before find v1 at=$&before
    meas tran v1_after find v1 at=$&after
    let step[k-3] = v1_after - v1_before
    let k = k + 1
  end

  * resonator and DAC charge per volt, relative to C_I1
  let plus = mean(step[0,4])
  let minus = mean(step[5,9])
  let resonator = (minus - plus)/(2*0.5)
  let up = (step[10] + step[12] + step[14])/3
  let down = (step[11] + step[13] + step[15])/3
  let dac = (down - up)/(2*0.5)
  let rho[$c] = resonator/dac
  let groups = vector(4)
  let groups[0] = abs(step[4] - step[0])/abs(plus)
  let groups[1] = abs(step[9] - step[5])/abs(minus)
  let groups[2] = abs(step[14] - step[10])/abs(up)
  let groups[3] = abs(step[15] - step[11])/abs(down)
  let spread[$c] = 100*vecmax(groups)
  let this_rho = rho[$c]
  let this_spread = spread[$c]
  echo "code $c: rho $&this_rho, first-to-last spread $&this_spread %, a1 $&dac"
end

* rho, g1 = rho*a1*a2 with the design a1*a2 = 1/2, and the worst spread
let g1 = rho/2
let rho_code0 = rho[0]
let rho_code1 = rho[1]
let rho_code2 = rho[2]
let rho_code3 = rho[3]
let rho_code4 = rho[4]
let rho_code5 = rho[5]
let rho_code6 = rho[6]
let rho_code7 = rho[7]
print rho_code0 rho_code1 rho_code2 rho_code3 rho_code4 rho_code5 rho_code6 rho_code7
let g1_code3 = g1[3]
let g1_code4 = g1[4]
print g1_code3 g1_code4
let spread_pct = vecmax(spread)
print spread_pct
.endc
.end
