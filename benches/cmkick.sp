* cmkick: common-mode step on both integrators' outputs while they are clocked, and the cycles to recover

.include cells/int1.spice
.include cells/int2.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
* reltol 1e-3: the row counts cycles against a 5 mV band, and against 1e-4 the kick's peaks moved by 1.4 mV
* and the count not at all, at 55 % of the CPU (signoff sim of cmkick at slow_cold, -40 C)
.option method=gear reltol=1e-3 rshunt=1e10
.param fclk=70.4meg period={1/fclk} held=12 kick={36*period+0.5n} vcm=0.6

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

* reset released at the start of a phase 1, then the integrators run at the middle DAC level
vrst rst_src 0 pwl(0 {vddd} {held*period+0.2n} {vddd} {held*period+0.3n} 0)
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

* The kick, 24 cycles after reset: a step of the supply just after phase 1 starts, through 40 fF of MIM
* on each output
vkick kick_src 0 pwl(0 0 {kick} 0 {kick+100p} {vdd})
rkick kick_src kick 50
xk1p kick v1p cap_cmim w=5.1u l=5.1u
xk1n kick v1n cap_cmim w=5.1u l=5.1u
xk2p kick v2p cap_cmim w=5.1u l=5.1u
xk2n kick v2n cap_cmim w=5.1u l=5.1u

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

.save v(v1p) v(v1n) v(v2p) v(v2n) v(phi2) v(kick) v(vddd)
.control
tran 1n 650n
let cm1 = (v(v1p)+v(v1n))/2
let cm2 = (v(v2p)+v(v2n))/2
let half = v(vddd)[0]/2
let period = 1/70.4e6
meas tran t_kick when v(kick)=$&half rise=1

* Largest displacement in the first nanosecond, to show that the kick landed
let t_end = t_kick + 1n
meas tran peak1 max cm1 from=$&t_kick to=$&t_end
meas tran peak2 max cm2 from=$&t_kick to=$&t_end

* Common modes at the end of both phases of every cycle after the kick, against those at the same phase
* ends in the cycle before it. Phase 1 ends at the falling clock edge and phase 2 at the rising one.
let first = t_kick - 0.5n
let t_a = first - 0.5*period - 0.3n
let t_b = first - 0.3n
meas tran ref1a find cm1 at=$&t_a
meas tran ref2a find cm2 at=$&t_a
meas tran ref1b find cm1 at=$&t_b
meas tran ref2b find cm2 at=$&t_b
let cycles = 8
let errors = vector(cycles)*0
let k = 0
while k < cycles
  let t_a = first + (k + 0.5)*period - 0.3n
  let t_b = first + (k + 1)*period - 0.3n
  meas tran now1a find cm1 at=$&t_a
  meas tran now2a find cm2 at=$&t_a
  meas tran now1b find cm1 at=$&t_b
  meas tran now2b find cm2 at=$&t_b
  let e1a = abs(now1a - ref1a)
  let e2a = abs(now2a - ref2a)
  let e1b = abs(now1b - ref1b)
  let e2b = abs(now2b - ref2b)
  compose here values e1a e2a e1b e2b
  let errors[k] = vecmax(here)
  let k = k + 1
end

* cycles until both common modes stay within the band
let band = 5e-3
let settle_cycles = 0
let k = 0
while k < cycles
  if errors[k] > band
    let settle_cycles = k + 1
  end
  let k = k + 1
end
let kick1_mv = (peak1 - ref1b)*1e3
let kick2_mv = (peak2 - ref2b)*1e3

* A kick that moved a common mode by less than four bands tests nothing, so it reads as never settling.
if kick1_mv < 20
  let settle_cycles = cycles + 1
end
if kick2_mv < 20
  let settle_cycles = cycles + 1
end
let cm1_mv = (ref1b - 0.6)*1e3
let cm2_mv = (ref2b - 0.6)*1e3
print kick1_mv kick2_mv cm1_mv cm2_mv settle_cycles
.endc
.end
