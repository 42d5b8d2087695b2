ota_start: OTA start-up in the reset configuration from a supply ramp, and its output common mode

.option method=gear reltol=1e-4 rshunt=1e10
.param period={1/70.4meg}

* references
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
crefp vrefp 0 100p
crefn vrefn 0 100p

* A 1 us supply ramp with the clock running. Outputs shorted, 1 pF from each to the input common mode,
* as C_I is in reset, and the OTA's own reset asserted. The bias cell, vcmgen and clock generator ramp
* with the supply.
vramp vdda4 0 pwl(0 0 1u {vdd})
xbias4 vdda4 0 ibias4 spare4 bias
xspare4 spare4 spare4 vdda4 vdda4 sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvcm4 vdda4 0 cmi4 vcmgen
vclk4 clk4_src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk4 clk4_src clk4 50
xclk4 vdda4 0 clk4 phi14 phi1b4 phi1d4 phi1db4 phi24 phi2b4 phi2d4 phi2db4 latch4 clkgen
xota4 vdda4 0 cmi4 cmi4 o4p o4n o4p o4n ibias4 vrefp vrefn phi14 phi1b4 phi24 phi2b4 vdda4 ota
xshortn4 o4p vdda4 o4n 0 sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshortp4 o4p 0 o4n vdda4 sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xci4p o4p cmi4 cap_cmim w=25.6u l=25.6u
xci4n o4n cmi4 cap_cmim w=25.6u l=25.6u

.control
tran 1n 2u
let cmerr4 = abs((v(o4p)+v(o4n))/2-0.6)
let cms4 = (v(o4p)+v(o4n))/2-0.6
meas tran ready_s when cmerr4=0.025 fall=last
meas tran cm_end avg cmerr4 from=1.8u to=2u
meas tran cms_end avg cms4 from=1.8u to=2u
let ready_us = ready_s*1e6
let cm_error_mv = cm_end*1e3
let cm_signed_mv = cms_end*1e3
print ready_us cm_error_mv cm_signed_mv
.endc
.end
