ctrl characterisation: every input code and both reset sequences, against a reference model
.option method=gear reltol=1e-4

.param tclk={1/70.4e6}

* supply and clock, rising edges at 1 ns + k tclk
vvddd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50

* comparator codes change 1.5 ns after each rising edge
* hi and lo swing to vdda, as the comparators' NAND latches do.
* Cycles 0 to 4 run under reset, 5 to 21 walk all sixteen code transitions, then the
* reset is asserted again in the middle of cycle 23 and removed in cycle 25.
vhi his 0 pwl(0 0 30.9091n 0 31.0091n {vdd} 59.3182n {vdd} 59.4182n 0 130.3409n 0 130.4409n {vdd}
+ 144.5455n {vdd} 144.6455n 0 158.7500n 0 158.8500n {vdd} 172.9545n {vdd} 173.0545n 0 201.3636n 0
+ 201.4636n {vdd} 215.5682n {vdd} 215.6682n 0 229.7727n 0 229.8727n {vdd} 300.7955n {vdd} 300.8955n 0
+ 315.0000n 0 315.1000n {vdd} 343.4091n {vdd} 343.5091n 0 371.8182n 0 371.9182n {vdd} 400.2273n {vdd}
+ 400.3273n 0)
vlo los 0 pwl(0 0 16.7045n 0 16.8045n {vdd} 45.1136n {vdd} 45.2136n 0 59.3182n 0 59.4182n {vdd}
+ 73.5227n {vdd} 73.6227n 0 101.9318n 0 102.0318n {vdd} 116.1364n {vdd} 116.2364n 0 158.7500n 0
+ 158.8500n {vdd} 201.3636n {vdd} 201.4636n 0 215.5682n 0 215.6682n {vdd} 243.9773n {vdd} 244.0773n 0
+ 272.3864n 0 272.4864n {vdd} 300.7955n {vdd} 300.8955n 0 315.0000n 0 315.1000n {vdd} 329.2045n {vdd}
+ 329.3045n 0 357.6136n 0 357.7136n {vdd} 386.0227n {vdd} 386.1227n 0 400.2273n 0 400.3273n {vdd}
+ 414.4318n {vdd} 414.5318n 0)
vrst rst_ns 0 pwl(0 0 49.6136n 0 49.7136n {vddd} 331.7045n {vddd} 331.8045n 0 362.1136n 0 362.2136n {vddd})
rhi his hi 50
rlo los lo 50
rrst rst_ns rst_n 50

xdut vddd 0 clk rst_n hi lo up mid down reset dout1 dout0 ctrl

* loads
xlup up 0 cparasitic c=30f
xlmid mid 0 cparasitic c=30f
xldown down 0 cparasitic c=30f
xlreset reset 0 cparasitic c=40f
xldout1 dout1 0 cparasitic c=20f
xldout0 dout0 0 cparasitic c=20f

.tran 50p 427n

.control
run
linearize v(vddd) v(clk) v(rst_n) v(hi) v(lo) v(up) v(mid) v(down) v(reset) v(dout1) v(dout0)
let half = v(vddd)[0] / 2
let period = 14.2045454545n
let grid = 50p
let failures = 0
let checks = 0

* reference model: the two synchroniser flops
let sync1 = 0
let sync2 = 0
let k = 0
while k < 29
  let edge = 1n + k * period + 0.05n

  * rising edge, or a reset held through it
  let i = floor(edge / grid + 0.5)
  if v(rst_n)[i] gt half
    let sync2 = sync1
    let sync1 = 1
  else
    let sync1 = 0
    let sync2 = 0
  end

  * select and reset, 5 ns after the edge; rst_n low here must have acted at once
  let i = floor((edge + 5n) / grid + 0.5)
  if v(rst_n)[i] lt half
    let sync1 = 0
    let sync2 = 0
  end
  let h = v(hi)[i] gt half
  let l = v(lo)[i] gt half
  let want_up = h * l * sync2
  let want_down = (1 - h) * (1 - l) * sync2
  let want_mid = 1 - want_up - want_down
  let failures = failures + ((v(up)[i] gt half) ne want_up)
  let failures = failures + ((v(mid)[i] gt half) ne want_mid)
  let failures = failures + ((v(down)[i] gt half) ne want_down)
  let failures = failures + ((v(reset)[i] gt half) ne (1 - sync2))
  let checks = checks + 4

  * output register, 3 ns after the falling edge and again just after the next rising edge
  let want_dout1 = sync2 * h
  let want_dout0 = sync2 * l + (1 - sync2)
  let i = floor((edge + period / 2 + 3n) / grid + 0.5)
  let failures = failures + ((v(dout1)[i] gt half) ne want_dout1)
  let failures = failures + ((v(dout0)[i] gt half) ne want_dout0)
  let i = floor((edge + period + 0.5n) / grid + 0.5)
  let failures = failures + ((v(dout1)[i] gt half) ne want_dout1)
  let failures = failures + ((v(dout0)[i] gt half) ne want_dout0)
  let checks = checks + 4

  let k = k + 1
end
print failures checks
.endc
.end
