* startup: whole modulator from a 1 us supply ramp, and the bias alone from its zero-current state

.include cells/int1.spice
.include cells/int2.spice
.include cells/snotrim.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point.
* Keep the default trtol: at 20 the step control let comparator and clock edges through in single
* 120 ps steps, and the next step failed with "timestep too small". reltol 2e-3 pays for it.
.option method=gear reltol=2e-3 itl4=40 abstol=1e-10 vntol=1e-5 rshunt=1e10
.param fclk=70.4meg period={1/fclk} vcm=0.6 ramp=1u trim_code=3

* supplies and every bench level ramp together over 1 us
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vrefp_src vrefp_src 0 pwl(0 0 {ramp} 0.85)
vrefn_src vrefn_src 0 pwl(0 0 {ramp} 0.35)
vthp_src vthp_src 0 pwl(0 0 {ramp} 0.6625)
vthn_src vthn_src 0 pwl(0 0 {ramp} 0.5375)
vcm_src vcm_src 0 pwl(0 0 {ramp} {vcm})
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rthp vthp_src vthp 50
rthn vthn_src vthn 50
crefp vrefp 0 100p
crefn vrefn 0 100p
cthp vthp 0 100p
cthn vthn 0 100p
rinp vcm_src inp 50
rinn vcm_src inn 50

* clock running from the start, reset released after the ramp
vclk clk_src 0 pulse(0 {vddd} 0 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.2u 0 1.2001u {vddd})
rrst rst_src rst_n 50
vtrim trim_src 0 pwl(0 0 {ramp} {vddd})
rtrim1 trim_src trim1 50
rtrim0 trim_src trim0 50
rtrim2 0 trim2 50
* Tester pin loads on the static trim inputs. Without them trim2 held only the drawn wiring's coupling, and
* the fast_hot start at -40 C stopped on a timestep too small at that node.
ctrim2 trim2 0 1p
ctrim1 trim1 0 1p
ctrim0 trim0 0 1p
cdout1 dout1 0 20f
cdout0 dout0 0 20f

xdut vdda vddd 0 inp inn vrefp vrefn vthp vthn clk rst_n trim2 trim1 trim0 dout1 dout0 snotrim

* bias alone at constant supply, loaded by two OTA bias diodes, started from zero current
vsteady steady 0 {vdd}
xalone steady 0 load1 load2 bias
xload1 load1 load1 steady steady sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 load2 load2 steady steady sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ic v(xalone.ng)=0 v(xalone.pg)={vdd}

* replica of the reference resistor, to read I_REF from the voltage on it
vreplica replica 0 0.1
xreplica replica 0 0 rppd w=1u l=24u b=0

.save v(clk) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vrefp_src) v(vrefn_src) v(xdut.xbias.nr) v(xalone.nr) i(vreplica)
.control
tran 1n 3.5u
let resistance = -0.1/i(vreplica)[0]
meas tran nr_modulator find v(xdut.xbias.nr) at=3.5u
meas tran nr_alone find v(xalone.nr) at=3.5u
let ibias_modulator_ua = nr_modulator/resistance*1e6
let ibias_alone_ua = nr_alone/resistance*1e6
print ibias_modulator_ua ibias_alone_ua
if abs(ibias_alone_ua - 20) > abs(ibias_modulator_ua - 20)
  let ibias_ua = ibias_alone_ua
else
  let ibias_ua = ibias_modulator_ua
end
print ibias_ua

* output common modes against vcm
let vcm_now = 0.6
let cm1_error = abs((v(xdut.v1p)+v(xdut.v1n))/2 - vcm_now)
let cm2_error = abs((v(xdut.v2p)+v(xdut.v2n))/2 - vcm_now)
wrdata startup.dat cm1_error cm2_error v(clk)
.endc
.end
