comparator characterisation: offset, decision time, kickback, input capacitance and current
.option method=gear reltol=1e-4

.param tclk={1/70.4e6}
.param thr=0.125 cm=0.6 span=25m tramp=1.5u
.param ramp=1 center=0.125 steps=0 below=0 rise_at=0 above=0 fall_at=0

* supplies, the upper comparator on its own
vvdda vdda 0 {vdd}
vvhi vdhi 0 {vdd}

* comparator clock, high from 1 ns for half a period less the gap
vlatch latchs 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-0.5n} {tclk})
rlatch latchs latch 50

* thresholds, 100 pF on each pin
vthp vthps 0 {cm+thr/2}
vthn vthns 0 {cm-thr/2}
rthp vthps vthp 50
rthn vthns vthn 50
cthp vthp 0 100p
cthn vthn 0 100p

* v2, shared by both comparators as in the quantizer
* First run: a slow ramp up and down across +thr, then across -thr.
* Second run: four periods below the upper trip point, one just above it, four above
* and one just below, with each level set while the comparators are in reset.
vv2a v2a 0 {center}
vv2b v2b v2a pwl(0 {-ramp*span} {tramp} {ramp*span} {2*tramp} {-ramp*span} {2*tramp+10n} {-ramp*(2*thr+span)}
+ {3*tramp+10n} {-ramp*(2*thr-span)} {4*tramp+10n} {-ramp*(2*thr+span)})
vv2c v2c v2b pwl(0 {steps*below} {4.5*tclk+1.5n} {steps*below} {4.5*tclk+1.6n} {steps*rise_at}
+ {5.5*tclk+1.5n} {steps*rise_at} {5.5*tclk+1.6n} {steps*above} {9.5*tclk+1.5n} {steps*above}
+ {9.5*tclk+1.6n} {steps*fall_at})
ev2p v2ps 0 v2c 0 0.5
ev2n 0 v2ns v2c 0 0.5
vkickp v2pk v2ps {cm}
vkickn v2nk v2ns {cm}
rv2p v2pk v2p 50
rv2n v2nk v2n 50

* the quantizer
xhi vdhi 0 v2p v2n vthp vthn latch hi hi_b comparator
xlo vdda 0 v2p v2n vthn vthp latch lo lo_b comparator
xlhi hi 0 cparasitic c=10f
xlhib hi_b 0 cparasitic c=10f
xllo lo 0 cparasitic c=10f
xllob lo_b 0 cparasitic c=10f

* input capacitance: 50 mV steps on inp, in reset at 11 ns and while latched at 19 ns
vcp caps 0 pwl(0 {cm+thr/2} 11n {cm+thr/2} 11.1n {cm+thr/2+50m} 19n {cm+thr/2+50m} 19.1n {cm+thr/2})
vcm capms caps 0
rcp capms capp 50
vcn capns 0 {cm-thr/2}
rcn capns capn 50
vcrp caprs 0 {cm+thr/2}
vcrn caprns 0 {cm-thr/2}
rcrp caprs capr 50
rcrn caprns caprn 50
ccrp capr 0 100p
ccrn caprn 0 100p
xcap vdda 0 capp capn capr caprn latch cq cq_b comparator

.tran 0.5n {4*tramp+20n}

.control
save v(vdda) v(latch) v(hi) v(lo) v(v2p) v(v2n) i(vkickp) i(vkickn) i(vcm) i(vvhi)
run
let half = v(vdda)[0] / 2
let tramp = 1.5u

* trip points of the ramps, input referred to the thresholds
let ta = 100n
let tb = tramp
let tc = 2 * tramp + 100n
let td = 3 * tramp
meas tran thu when v(hi)=$&half rise=1 from=$&ta
meas tran thd when v(hi)=$&half fall=1 from=$&tb
meas tran tlu when v(lo)=$&half rise=1 from=$&tc
meas tran tld when v(lo)=$&half fall=1 from=$&td
let v2 = v(v2p) - v(v2n)
meas tran dhu find v2 at=$&thu
meas tran dhd find v2 at=$&thd
meas tran dlu find v2 at=$&tlu
meas tran dld find v2 at=$&tld
let trip = (dhu + dhd) / 2
let offset_hi_mv = (trip - 0.125) * 1e3
let offset_lo_mv = ((dlu + dld) / 2 + 0.125) * 1e3
let hysteresis_hi_mv = (dhu - dhd) * 1e3
let hysteresis_lo_mv = (dlu - dld) * 1e3
print offset_hi_mv offset_lo_mv hysteresis_hi_mv hysteresis_lo_mv

* second run: one decision just beyond the band in which the ramps flipped, each way
* Near its trip point the comparator tends to alternate, so the up and down ramps
* can flip in either order. The ramps' flip points can also sit up to 2 mV from the trip of a lone
* step (ff_1v32_cold), so a level 1 mV beyond the band can fall on the wrong side. We then widen
* the step until both decisions go the intended way, and print the overdrive used.
compose trips values dhu dhd
let upper = vecmax(trips)
let lower = vecmin(trips)
set upper = $&upper
set lower = $&lower
alterparam ramp=0
alterparam center=0
alterparam steps=1
foreach overdrive 1m 2m 3m 5m
  let below = $lower - 10m
  let rise_at = $upper + $overdrive
  let above = $upper + 10m
  let fall_at = $lower - $overdrive
  alterparam below=$&below
  alterparam rise_at=$&rise_at
  alterparam above=$&above
  alterparam fall_at=$&fall_at
  reset
  tran 0.1n 160n
  let half = v(vdda)[0] / 2
  let period = 14.2045n
  let tr = 1n + 5 * period - 1n
  let tf = 1n + 10 * period - 1n
  let tr_check = tr + 4n
  let tf_check = tf + 4n
  meas tran hi_rise find v(hi) at=$&tr_check
  meas tran hi_fall find v(hi) at=$&tf_check
  set used = $overdrive
  if (hi_rise gt half) & (hi_fall lt half)
    break
  end
end
let t0 = 1n + 2 * period
let overdrive_mv = $used * 1e3
meas tran lr when v(latch)=$&half rise=1 from=$&tr
meas tran lf when v(latch)=$&half rise=1 from=$&tf
meas tran qr when v(hi)=$&half rise=1 from=$&lr
meas tran qf when v(hi)=$&half fall=1 from=$&lf
compose decisions values (qr-lr) (qf-lf)
let decision_ns = vecmax(decisions) * 1e9

* kickback charge drawn from each side of v2 by both comparators over the rising decision
let l1 = lr
let tk = l1 + 1.5n
meas tran kickp integ i(vkickp) from=$&l1 to=$&tk
meas tran kickn integ i(vkickn) from=$&l1 to=$&tk
let kick_fc = abs(kickp) * 1e15
let kick_diff_fc = abs(kickp - kickn) * 1e15

* supply current of one comparator over eight periods
let tend = t0 + 8 * period
meas tran ihi avg i(vvhi) from=$&t0 to=$&tend
let current_ua = -ihi * 1e6

* input capacitance from the charge of each 50 mV step
meas tran qreset integ i(vcm) from=10.9n to=12n
meas tran qlatched integ i(vcm) from=18.9n to=20n
let cin_reset_ff = abs(qreset) / 50m * 1e15
let cin_latched_ff = abs(qlatched) / 50m * 1e15

print overdrive_mv decision_ns kick_fc kick_diff_fc current_ua cin_reset_ff cin_latched_ff
.endc
.end
