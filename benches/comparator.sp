comparator characterisation: decision time, offset, kickback, input capacitance and current
.option method=gear reltol=1e-4

.param tclk={1/70.4e6}
.param thr=0.125 cm=0.6 overdrive=1m span=25m tramp=1.5u

* supplies, the decision instance on its own
vvdda vdda 0 {vdd}
vvdec vdec 0 {vdd}

* comparator clock, high from 1 ns for half a period less the gap
vlatch latchs 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-0.5n} {tclk})
rlatch latchs latch 50

* thresholds as in the quantizer, 100 pF on each pin
vthp vthps 0 {cm+thr/2}
vthn vthns 0 {cm-thr/2}
rthp vthps vthp 50
rthn vthns vthn 50
cthp vthp 0 100p
cthn vthn 0 100p

* decision time: +-1 mV around the upper threshold, alternating each period
* Its thresholds come through 50 ohm like its inputs, so kickback cancels and the
* nominal trip point sits at the threshold.
vdp decps 0 pulse({cm+(thr+overdrive)/2} {cm+(thr-overdrive)/2} {1n+tclk/2} 100p 100p {tclk-100p} {2*tclk})
vdn decns 0 pulse({cm-(thr+overdrive)/2} {cm-(thr-overdrive)/2} {1n+tclk/2} 100p 100p {tclk-100p} {2*tclk})
vdrp decrps 0 {cm+thr/2}
vdrn decrns 0 {cm-thr/2}
vkickp decps kickp 0
vkickn decns kickn 0
rdp kickp decp 50
rdn kickn decn 50
rdrp decrps decrp 50
rdrn decrns decrn 50
xdec vdec 0 decp decn decrp decrn latch dq dq_b comparator
xldq dq 0 cparasitic c=10f
xldqb dq_b 0 cparasitic c=10f

* offset: slow ramps of v2 across each threshold, up and then down
vhp hips 0 pwl(0 {cm+(thr-span)/2} {tramp} {cm+(thr+span)/2} {2*tramp} {cm+(thr-span)/2})
vhn hins 0 pwl(0 {cm-(thr-span)/2} {tramp} {cm-(thr+span)/2} {2*tramp} {cm-(thr-span)/2})
rhp hips hip 50
rhn hins hin 50
xhi vdda 0 hip hin vthp vthn latch hq hq_b comparator
xlhq hq 0 cparasitic c=10f
xlhqb hq_b 0 cparasitic c=10f
vlp lops 0 pwl(0 {cm+(-thr-span)/2} {tramp} {cm+(-thr+span)/2} {2*tramp} {cm+(-thr-span)/2})
vln lons 0 pwl(0 {cm-(-thr-span)/2} {tramp} {cm-(-thr+span)/2} {2*tramp} {cm-(-thr-span)/2})
rlp lops lop 50
rln lons lon 50
xlo vdda 0 lop lon vthn vthp latch lq lq_b comparator
xllq lq 0 cparasitic c=10f
xllqb lq_b 0 cparasitic c=10f

* input capacitance: 50 mV steps on inp, in reset at 11 ns and while latched at 19 ns
vcp caps 0 pwl(0 {cm+thr/2} 11n {cm+thr/2} 11.1n {cm+thr/2+50m} 19n {cm+thr/2+50m} 19.1n {cm+thr/2})
vcm capms caps 0
rcp capms capp 50
vcn capns 0 {cm-thr/2}
rcn capns capn 50
xcap vdda 0 capp capn vthp vthn latch cq cq_b comparator

.tran 0.5n {2*tramp+20n}

.control
save v(vdda) v(latch) v(dq) v(dq_b) v(hq) v(lq) v(hip) v(hin) v(lop) v(lon) i(vkickp) i(vkickn) i(vcm) i(vvdec)
run
let supply = v(vdda)[0]
let half = supply / 2
let period = 14.2045n

* decision time to q, over two rising and two falling decisions from the third period
let t0 = 1n + 2 * period
meas tran l1 when v(latch)=$&half rise=1 from=$&t0
meas tran l2 when v(latch)=$&half rise=2 from=$&t0
meas tran l3 when v(latch)=$&half rise=3 from=$&t0
meas tran l4 when v(latch)=$&half rise=4 from=$&t0
meas tran c1 when v(dq)=$&half cross=1 from=$&l1
meas tran c2 when v(dq)=$&half cross=1 from=$&l2
meas tran c3 when v(dq)=$&half cross=1 from=$&l3
meas tran c4 when v(dq)=$&half cross=1 from=$&l4
compose decisions values (c1-l1) (c2-l2) (c3-l3) (c4-l4)
let decision_ns = vecmax(decisions) * 1e9

* kickback charge drawn from each input over the decision, and supply current over eight periods
let tk = l1 + 1.5n
meas tran kickp integ i(vkickp) from=$&l1 to=$&tk
meas tran kickn integ i(vkickn) from=$&l1 to=$&tk
let kick_fc = abs(kickp) * 1e15
let kick_diff_fc = abs(kickp - kickn) * 1e15
let tend = t0 + 8 * period
meas tran idec avg i(vvdec) from=$&t0 to=$&tend
let current_ua = -idec * 1e6

* input capacitance from the charge of each 50 mV step
meas tran qreset integ i(vcm) from=10.9n to=12n
meas tran qlatched integ i(vcm) from=18.9n to=20n
let cin_reset_ff = abs(qreset) / 50m * 1e15
let cin_latched_ff = abs(qlatched) / 50m * 1e15

* trip points of the ramps, input referred to the threshold
let tturn = 1.5u
meas tran thu when v(hq)=$&half rise=1 from=100n
meas tran thd when v(hq)=$&half fall=1 from=$&tturn
meas tran tlu when v(lq)=$&half rise=1 from=100n
meas tran tld when v(lq)=$&half fall=1 from=$&tturn
let vhi = v(hip) - v(hin)
let vlo = v(lop) - v(lon)
meas tran dhu find vhi at=$&thu
meas tran dhd find vhi at=$&thd
meas tran dlu find vlo at=$&tlu
meas tran dld find vlo at=$&tld
let offset_hi_mv = ((dhu + dhd) / 2 - 0.125) * 1e3
let offset_lo_mv = ((dlu + dld) / 2 + 0.125) * 1e3
let hysteresis_hi_mv = (dhu - dhd) * 1e3
let hysteresis_lo_mv = (dlu - dld) * 1e3

print decision_ns kick_fc kick_diff_fc current_ua cin_reset_ff cin_latched_ff
print offset_hi_mv offset_lo_mv hysteresis_hi_mv hysteresis_lo_mv
.endc
.end
