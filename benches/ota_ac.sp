ota_ac: OTA characterisation, open loop, output swing, CMFB loop and current

.option method=gear reltol=1e-4 rshunt=1e10
.param period={1/70.4meg}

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

* every OTA takes its current from a bias cell, two OTAs to a cell
xbias12 vdda 0 ibias1 ibias2 bias
xbias35 vdda 0 ibias3 ibias5 bias

* Static clocks for the small-signal copies, in the integration phase
vphi1 phi1_src 0 0
vphi1b phi1_b_src 0 {vddd}
vphi2 phi2_src 0 {vddd}
vphi2b phi2_b_src 0 0
rphi1 phi1_src phi1 50
rphi1b phi1_b_src phi1_b 50
rphi2 phi2_src phi2 50
rphi2b phi2_b_src phi2_b 50

* 1: each cell in open loop, inputs at vcmi, 0.3 pF of MIM a side, on a supply of its own for the current
vdda1 vdda1 0 {vdd}
vin1p in1p_src 0 dc {0.3*vdd} ac 0.5
vin1n in1n_src 0 dc {0.3*vdd} ac -0.5
rin1p in1p_src in1p 50
rin1n in1n_src in1n 50
xota1 vdda1 0 in1p in1n o1p o1n o1p o1n ibias1 vrefp vrefn phi1 phi1_b phi2 phi2_b 0 ota
xcl1p o1p 0 cap_cmim w=14u l=14u
xcl1n o1n 0 cap_cmim w=14u l=14u
vdda5 vdda5 0 {vdd}
rin5p in1p_src in5p 50
rin5n in1n_src in5n 50
xota5 vdda5 0 in5p in5n o5p o5n o5p o5n ibias5 vrefp vrefn phi1 phi1_b phi2 phi2_b 0 ota2
xcl5p o5p 0 cap_cmim w=14u l=14u
xcl5n o5n 0 cap_cmim w=14u l=14u

* 2: the core alone with a behavioural common-mode servo on its CMFB node, for the swing at vcm. The
* switched-capacitor CMFB sets no level in a DC sweep, and with the node held by a fixed source the
* outputs leave vcm as they swing. A DC sweep of vdiff2 moves the outputs across the rails.
vin2 in2 0 {0.3*vdd}
vdiff2 in2p in2 0
xcore2 vdda 0 in2p in2 o2p o2n ibias2 ctrl2 vbref2 0 ota_core cmw=8e-6 w1=10e-6 l1=0.4e-6 nt=12
bservo ctrl2 0 v=v(vbref2)+0.2*tanh(500*((v(o2p)+v(o2n))/2-0.6))
xcl2p o2p 0 cap_cmim w=14u l=14u
xcl2n o2n 0 cap_cmim w=14u l=14u

* 3: the common-mode loop broken at the cell's sense pins, Tian's double injection
.param inj=1
vin3 in3 0 {0.3*vdd}
xota3 vdda 0 in3 in3 o3p o3n s3p s3n ibias3 vrefp vrefn phi1 phi1_b phi2 phi2_b 0 ota
vinj3p m3p o3p dc 0 ac {inj==1}
vinj3n m3n o3n dc 0 ac {inj==1}
iinj3p 0 m3p dc 0 ac {inj==2}
iinj3n 0 m3n dc 0 ac {inj==2}
vsense3p m3p s3p 0
vsense3n m3n s3n 0
xcl3p s3p 0 cap_cmim w=14u l=14u
xcl3n s3n 0 cap_cmim w=14u l=14u

.control
* operating point and current of each cell
op
let idd_ua = -i(vdda1)*1e6
let idd2_ua = -i(vdda5)*1e6
print idd_ua idd2_ua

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
let a2 = v(o5p)-v(o5n)
let a2_db = db(a2)
let a2_deg = 180/pi*cph(a2)
meas ac gain2_db find a2_db at=1k
meas ac gbw2_hz when a2_db=0 fall=1
meas ac phase2_gbw find a2_deg at=gbw2_hz
let gbw2_mhz = gbw2_hz/1e6
let ol2_pm_deg = 180+phase2_gbw
print gbw_mhz ol_pm_deg gbw2_mhz ol2_pm_deg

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
.endc
.end
