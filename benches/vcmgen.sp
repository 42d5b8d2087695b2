vcmgen characterisation: settling after a supply ramp, ripple under a switched load
.option method=gear reltol=1e-4

.param tclk={1/70.4e6}
.param tgap=0.35n
.param tedge=100p
.param swing=0.125

* supplies, 1 us ramp
vvdda vdda 0 pwl(0 0 1u {vdd})
vvddd vddd 0 pwl(0 0 1u {vddd})

* two-phase clock, phi1 while clk is high
vphi1 phi1s 0 pulse(0 {vddd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vphi2 phi2s 0 pulse(0 {vddd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
rphi1 phi1s phi1 50
rphi2 phi2s phi2 50

* far plates toggle at fs/2 during phi2, +-0.125 V around 0.6 V on each side
vfarp farps 0 pulse({0.6-swing} {0.6+swing} {tclk/2+tgap} {tedge} {tedge} {tclk-tedge} {2*tclk})
vfarn farns 0 pulse({0.6+swing} {0.6-swing} {tclk/2+tgap} {tedge} {tedge} {tclk-tedge} {2*tclk})
rfarp farps farp 50
rfarn farns farn 50

* unloaded generator
xidle vdda 0 vcmi_idle vcmgen

* differential load, 1 pF per side, near plates on vcmi in phi1 and shorted together in phi2
xdiff vdda 0 vcmi_diff vcmgen
xcdp farp cdp cap_cmim w=25.8u l=25.8u
xcdn farn cdn cap_cmim w=25.8u l=25.8u
xsdp1 cdp phi1 vcmi_diff 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdn1 cdn phi1 vcmi_diff 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd2 cdp phi2 cdn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the p side alone, all of its charge common mode
xsingle vdda 0 vcmi_single vcmgen
xcsp farp csp cap_cmim w=25.8u l=25.8u
xcsn 0 csn cap_cmim w=25.8u l=25.8u
xssp1 csp phi1 vcmi_single 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xss2 csp phi2 csn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.tran 0.1n 6u

.control
run

* settling from the end of the ramp
meas tran vcmi_final find v(vcmi_idle) at=6u
meas tran vdda_final find v(vdda) at=6u
let target = vcmi_final - 1m
meas tran t_settle when v(vcmi_idle)=$&target rise=1
meas tran idd find i(vvdda) at=6u
let vcmi_v = vcmi_final
let ratio = vcmi_final / vdda_final
let settle_1mv_ns = (t_settle - 1u) * 1e9
let current_ua = -idd * 1e6 / 3

* ripple and shift over the last 2 us
meas tran diff_max max v(vcmi_diff) from=4u to=6u
meas tran diff_min min v(vcmi_diff) from=4u to=6u
meas tran diff_avg avg v(vcmi_diff) from=4u to=6u
meas tran single_max max v(vcmi_single) from=4u to=6u
meas tran single_min min v(vcmi_single) from=4u to=6u
meas tran single_avg avg v(vcmi_single) from=4u to=6u
let ripple_diff_mv = (diff_max - diff_min) * 1e3
let shift_diff_mv = (diff_avg - vcmi_final) * 1e3
let ripple_single_mv = (single_max - single_min) * 1e3
let shift_single_mv = (single_avg - vcmi_final) * 1e3

print vcmi_v ratio settle_1mv_ns current_ua
print ripple_diff_mv shift_diff_mv ripple_single_mv shift_single_mv
.endc
.end
