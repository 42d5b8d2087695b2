* int1_rho: resonator-to-DAC charge ratio of the first integrator's network, summing nodes held

* This is a charge meter of the drawn network alone. The bench holds both summing nodes at 0.3 vdda
* through 50 ohm and integrates the charge that each transfer moves into them, and it drives every
* switch gate itself: the phases, vcmi and the gate logic of int1_drive are ideal sources here, so
* int1_sc is the deck's only cell and, from its layout, the only drawn one. Per trim code, after reset:
* one transfer with the DAC up and one down, v2 at zero, then two transfers with v2 at +0.5 V and two at
* -0.5 V. The second transfer of each pair is measured, and offsets and clock feedthrough cancel in the
* differences. rho is the resonator's charge per volt over the DAC branch's. all_codes = 1 runs every
* code instead of 0, 3, 4 and 7.

.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-12 rshunt=1e10
.param fclk=70.4meg period={1/fclk} vcm=0.6 vtest=0.5 code=0 all_codes=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
crefp vrefp 0 100p
crefn vrefn 0 100p

* input at vcm
vin in_src 0 {vcm}
rinp in_src inp 50
rinn in_src inn 50

* v2 changes early in phi1 of the first transfer of each pair: +V for transfers 5 and 6, -V for 7
* and 8. A step of v2 couples straight into B and the summing node, and only while B sits on the
* summing node (phi2) would that charge count as part of the branch.
vv2p v2p_src 0 pwl(0 {vcm} {5*period+2n} {vcm} {5*period+2.1n} {vcm+vtest/2} {7*period+2n} {vcm+vtest/2}
+ {7*period+2.1n} {vcm-vtest/2})
vv2n v2n_src 0 pwl(0 {vcm} {5*period+2n} {vcm} {5*period+2.1n} {vcm-vtest/2} {7*period+2n} {vcm-vtest/2}
+ {7*period+2.1n} {vcm+vtest/2})
rv2p v2p_src v2p 50
rv2n v2n_src v2n 50

* DAC select early in phi1: up for transfer 3, down for transfer 4
vup up_src 0 pulse(0 {vddd} {3*period+2n} 100p 100p {period-0.2n} {100*period})
vdown down_src 0 pulse(0 {vddd} {4*period+2n} 100p 100p {period-0.2n} {100*period})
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

* summing nodes held through 50 ohm and an ammeter each; outputs held at vcm
vhold hold 0 {0.3*vdd}
rholdp hold holdp 50
rholdn hold holdn 50
vamp holdp sump 0
vamn holdn sumn 0
vout out_src 0 {vcm}
routp out_src outp 50
routn out_src outn 50

* Phases as the clock generator makes them: phi1 in the first half of each period and phi2 in the second,
* 0.6 ns apart, the delayed phases 0.3 ns behind at both edges. The edges take 50 ps.
vphi1 phi1 0 pulse(0 {vddd} 0.25n 50p 50p {period/2-0.65n} {period})
vphi1d phi1d 0 pulse(0 {vddd} 0.55n 50p 50p {period/2-0.65n} {period})
vphi2 phi2 0 pulse(0 {vddd} {period/2+0.25n} 50p 50p {period/2-0.65n} {period})
vphi2d phi2d 0 pulse(0 {vddd} {period/2+0.55n} 50p 50p {period/2-0.65n} {period})
bphi1d_b phi1d_b 0 v = {vddd} - v(phi1d)
bphi2d_b phi2d_b 0 v = {vddd} - v(phi2d)

* vcmi from an ideal source through 50 ohm, decoupled as vcmgen is (3.76 pF)
vvcmi vcmi_src 0 {0.3*vdd}
rvcmi vcmi_src vcmi 50
cvcmi vcmi 0 3.76p

* The gate logic of int1_drive as products of levels scaled to 0..1. up, down, reset and the trim bits
* change only while phi2d is low, so every gate edge is a phase edge. p side: plate a high unless down,
* b high on up; n side: a high unless up, b high on down. The summing switches stay open in reset.
bgpah gpah_b 0 v = {vddd}*(1 - v(phi2d)/{vddd}*(1 - v(down)/{vddd}))
bgpal gpal 0 v = {vddd}*(v(phi2d)/{vddd})*(v(down)/{vddd})
bgpbh gpbh_b 0 v = {vddd}*(1 - v(phi2d)/{vddd}*v(up)/{vddd})
bgpbl gpbl 0 v = {vddd}*(v(phi2d)/{vddd})*(1 - v(up)/{vddd})
bgnah gnah_b 0 v = {vddd}*(1 - v(phi2d)/{vddd}*(1 - v(up)/{vddd}))
bgnal gnal 0 v = {vddd}*(v(phi2d)/{vddd})*(v(up)/{vddd})
bgnbh gnbh_b 0 v = {vddd}*(1 - v(phi2d)/{vddd}*v(down)/{vddd})
bgnbl gnbl 0 v = {vddd}*(v(phi2d)/{vddd})*(1 - v(down)/{vddd})
brun phi2_run 0 v = {vddd}*(v(phi2)/{vddd})*(1 - v(reset)/{vddd})
breset_b reset_b 0 v = {vddd} - v(reset)
btrim2_b trim2_b 0 v = {vddd} - v(trim2)
btrim1_b trim1_b 0 v = {vddd} - v(trim1)
btrim0_b trim0_b 0 v = {vddd} - v(trim0)

* the drawn network
xnet vdda 0 inp inn sump sumn outp outn v2p v2n vrefp vrefn vcmi
+ phi1 phi1d phi1d_b phi2_run phi2d phi2d_b gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl
+ reset reset_b trim2 trim2_b trim1 trim1_b trim0 trim0_b int1_sc

* all_codes, read once from its source
vall allcodes 0 {all_codes}

* charge meters: each ammeter's current on 1 pF, 1 V per pC. A meter integrated inside the
* simulation is exact, where a measure that integrates the saved current misses part of each
* 10 ps spike. The meters start at zero: left to the operating point, the leakage through rshunt put
* them near 11 V, and the time step control then blurred each femtocoulomb.
bqp 0 qp i = i(vamp)
cqp qp 0 1p
bqn 0 qn i = i(vamn)
cqn qn 0 1p
.ic v(qp)=0 v(qn)=0

.save v(qp) v(qn) v(allcodes)
.control
let rho = vector(8)
let design = 0.02592
set all = 0
foreach c 0 1 2 3 4 5 6 7
  if (($c = 1) | ($c = 2) | ($c = 5) | ($c = 6)) & ($all = 0)
    continue
  end
  alterparam code=$c
  reset
  let stop = 9/70.4e6
  tran 0.2n $&stop
  let flag = v(allcodes)[0]
  set all = "$&flag"

  * differential charge into the summing nodes in each measured cycle
  let charge = vector(4)
  let n = 0
  foreach k 6 8 3 4
    let from = $k/70.4e6
    let to = ($k + 1)/70.4e6
    meas tran qp_from find v(qp) at=$&from
    meas tran qp_to find v(qp) at=$&to
    meas tran qn_from find v(qn) at=$&from
    meas tran qn_to find v(qn) at=$&to
    let charge[n] = 1e-12*((qn_to - qn_from) - (qp_to - qp_from))
    let n = n + 1
  end
  let resonator = (charge[1] - charge[0])/(2*0.5)
  let dac = (charge[3] - charge[2])/(2*0.5)
  let rho[$c] = resonator/dac
  let this_rho = rho[$c]
  let this_cs = 1e15*dac/2
  echo "code $c: rho $&this_rho, DAC branch $&this_cs fF a side"
end

* rho at the ends and the middle of the trim, where the design value falls in that range, and the
* step from code 3 to code 4 in percent of the design value
let rho_code0 = rho[0]
let rho_code3 = rho[3]
let rho_code4 = rho[4]
let rho_code7 = rho[7]
print rho_code0 rho_code3 rho_code4 rho_code7
let rho_range_pct = 100*(rho_code0 - design)/(rho_code0 - rho_code7)
let step34_pct = 100*(rho_code3 - rho_code4)/design
print rho_range_pct step34_pct

* every code and step when all_codes is set
if $all > 0
  let rho_code1 = rho[1]
  let rho_code2 = rho[2]
  let rho_code5 = rho[5]
  let rho_code6 = rho[6]
  print rho_code1 rho_code2 rho_code5 rho_code6
  let step01_pct = 100*(rho[0] - rho[1])/design
  let step12_pct = 100*(rho[1] - rho[2])/design
  let step23_pct = 100*(rho[2] - rho[3])/design
  let step45_pct = 100*(rho[4] - rho[5])/design
  let step56_pct = 100*(rho[5] - rho[6])/design
  let step67_pct = 100*(rho[6] - rho[7])/design
  print step01_pct step12_pct step23_pct step45_pct step56_pct step67_pct
end

* 1/rho grows linearly with the 4 fF units on M, which gives the C3 change that centres the design
* between codes 3 and 4
let unit = (1/rho_code7 - 1/rho_code0)/7
let c3_change_units = (1/design - 1/rho_code0)/unit - 3.5
print c3_change_units
.endc
.end
