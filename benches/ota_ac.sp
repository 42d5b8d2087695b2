ota_ac: OTA characterisation, open loop, output swing, CMFB loop, current and start-up

.option method=gear reltol=1e-4 rshunt=1e10
.param vcm=0.6 cload=0.3p period={1/70.4meg} gap=0.35n edge=0.1n

* supplies and references
vdda vdda 0 {vdd}
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
vcmi_src vcmi_src 0 {0.3*vdd}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rcmi vcmi_src vcmi 50
crefp vrefp 0 100p
crefn vrefn 0 100p
ccmi vcmi 0 100p

* Static clocks for the small-signal copies, in the integration phase
vphi1 phi1_src 0 0
vphi1b phi1_b_src 0 {vddd}
vphi2 phi2_src 0 {vddd}
vphi2b phi2_b_src 0 0
rphi1 phi1_src phi1 50
rphi1b phi1_b_src phi1_b 50
rphi2 phi2_src phi2 50
rphi2b phi2_b_src phi2_b 50

* 1: the whole cell in open loop, inputs at vcmi, 0.3 pF a side, on a supply of its own for the current
vdda1 vdda1 0 {vdd}
ib1 ibias1 0 10u
vin1p in1p_src 0 dc {0.3*vdd} ac 0.5
vin1n in1n_src 0 dc {0.3*vdd} ac -0.5
rin1p in1p_src in1p 50
rin1n in1n_src in1n 50
xota1 vdda1 0 in1p in1n o1p o1n ibias1 vrefp vrefn phi1 phi1_b phi2 phi2_b ota
cl1p o1p 0 {cload}
cl1n o1n 0 {cload}

* 2: the core alone with an ideal common-mode servo on its CMFB node, for the swing at vcm.
* A DC sweep of vdiff2 moves the outputs across the rails.
ib2 ibias2 0 10u
vin2 in2 0 {0.3*vdd}
vdiff2 in2p in2 0
xcore2 vdda 0 in2p in2 o2p o2n ibias2 ctrl2 vbref2 ota_core
bservo ctrl2 0 v=v(vbref2)+0.2*tanh(500*((v(o2p)+v(o2n))/2-{vcm}))
cl2p o2p 0 {cload}
cl2n o2n 0 {cload}

* 3: common-mode loop broken between the core and the CMFB sense, Tian's double injection
.param inj=1
ib3 ibias3 0 10u
vin3 in3 0 {0.3*vdd}
xcore3 vdda 0 in3 in3 o3p o3n ibias3 ctrl3 vbref3 ota_core
xcmfb3 vdda 0 s3p s3n ctrl3 vbref3 vrefp vrefn phi1 phi1_b phi2 phi2_b ota_cmfb
vinj3p m3p o3p dc 0 ac {inj==1}
vinj3n m3n o3n dc 0 ac {inj==1}
iinj3p 0 m3p dc 0 ac {inj==2}
iinj3n 0 m3n dc 0 ac {inj==2}
vsense3p m3p s3p 0
vsense3n m3n s3n 0
cl3p s3p 0 {cload}
cl3n s3n 0 {cload}

* 4: start-up in the reset configuration, from a 1 us supply ramp with the clock running.
* Outputs shorted, 1 pF from each to the input common mode, as C_I is in reset.
vramp vdda4 0 pwl(0 0 1u {vdd})
bib4 ibias4 0 i=10u*v(vdda4)/{vdd}
bcmi4 cmi4_src 0 v=0.3*v(vdda4)
rcmi4 cmi4_src cmi4 50
vclk1 unit1 0 pulse(0 1 {gap} {edge} {edge} {period/2-gap-edge} {period})
vclk2 unit2 0 pulse(0 1 {period/2+gap} {edge} {edge} {period/2-gap-edge} {period})
bphi14 phi14 0 v=v(vdda4)*v(unit1)
bphi1b4 phi1b4 0 v=v(vdda4)*(1-v(unit1))
bphi24 phi24 0 v=v(vdda4)*v(unit2)
bphi2b4 phi2b4 0 v=v(vdda4)*(1-v(unit2))
xota4 vdda4 0 cmi4 cmi4 o4p o4n ibias4 vrefp vrefn phi14 phi1b4 phi24 phi2b4 ota
rshort4 o4p o4n 1k
ci4p o4p cmi4 1p
ci4n o4n cmi4 1p
bcm4 cmerr4 0 v=abs((v(o4p)+v(o4n))/2-{vcm})
bcms4 cms4 0 v=(v(o4p)+v(o4n))/2-{vcm}

.control
* operating point and current of the whole cell
op
let idd_ua = -i(vdda1)*1e6
print idd_ua

* open loop, plot ac1
ac dec 40 1k 10g
let a = v(o1p)-v(o1n)
let a_db = db(a)
let a_deg = 180/pi*cph(a)
meas ac gain_db find a_db at=1k
meas ac gbw_hz when a_db=0 fall=1
meas ac phase_gbw find a_deg at=gbw_hz
let gbw_mhz = gbw_hz/1e6
let ol_pm_deg = 180+phase_gbw
print gbw_mhz ol_pm_deg

* common-mode loop, plots ac2 and ac3
ac dec 40 1k 10g
let tv = -(v(o3p)+v(o3n))/(v(m3p)+v(m3n))
alterparam inj=2
reset
ac dec 40 1k 10g
let ti = (i(vinj3p)+i(vinj3n))/(i(vsense3p)+i(vsense3n))
let tcm = (ac2.tv*ti-1)/(ac2.tv+ti+2)
let tcm_mag = mag(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tcm_mag=1 fall=1
meas ac cm_phase find tcm_deg at=cm_ugf_hz
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_pm_deg = 180+cm_phase
print cm_ugf_mhz cm_pm_deg

* swing: incremental gain with the outputs at vcm +/- 0.25 V a side
dc vdiff2 -0.6m 0.6m 2u
let vout = v(o2p)-v(o2n)
let gain = deriv(vout)
meas dc vd_high when vout=0.5
meas dc vd_low when vout=-0.5
meas dc vd_mid when vout=0
meas dc gain_high find gain at=vd_high
meas dc gain_low find gain at=vd_low
meas dc gain_mid find gain at=vd_mid
let swing_high_db = 20*log10(gain_high)
let swing_low_db = 20*log10(gain_low)
let swing_mid_db = 20*log10(gain_mid)
print swing_high_db swing_low_db swing_mid_db

* start-up
tran 0.1n 3u
meas tran ready_s when v(cmerr4)=0.025 fall=last
meas tran cm_end avg v(cmerr4) from=2.8u to=3u
meas tran cms_end avg v(cms4) from=2.8u to=3u
let cm_signed_mv = cms_end*1e3
print cm_signed_mv
let ready_us = ready_s*1e6
let cm_error_mv = cm_end*1e3
print ready_us cm_error_mv
.endc
.end
