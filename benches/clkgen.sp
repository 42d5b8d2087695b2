clkgen characterisation: gaps, delays, complement skew and the comparator clock
.option method=gear reltol=1e-4

.param tclk={1/70.4e6}

* supply and clock, 100 ps edges through 50 ohm
vvddd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50

xdut vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen

* loads: switch gates and wiring, two comparators on latch
xl1 phi1 0 cparasitic c=150f
xl2 phi1_b 0 cparasitic c=150f
xl3 phi1d 0 cparasitic c=150f
xl4 phi1d_b 0 cparasitic c=150f
xl5 phi2 0 cparasitic c=150f
xl6 phi2_b 0 cparasitic c=150f
xl7 phi2d 0 cparasitic c=150f
xl8 phi2d_b 0 cparasitic c=150f
xl9 latch 0 cparasitic c=40f

.tran 1p 50n

.control
run
let supply = v(vddd)[0]
let half = supply / 2

* third clock period, from the start of the clk rise
let t0 = 1n + 2 * 14.2045n
let t1 = t0 + 14.2045n
meas tran r1 when v(phi1)=$&half rise=1 from=$&t0
meas tran f1 when v(phi1)=$&half fall=1 from=$&t0
meas tran r2 when v(phi2)=$&half rise=1 from=$&t0
meas tran f2 when v(phi2)=$&half fall=1 from=$&t0
meas tran r1d when v(phi1d)=$&half rise=1 from=$&t0
meas tran f1d when v(phi1d)=$&half fall=1 from=$&t0
meas tran r2d when v(phi2d)=$&half rise=1 from=$&t0
meas tran f2d when v(phi2d)=$&half fall=1 from=$&t0
meas tran r1b when v(phi1_b)=$&half rise=1 from=$&t0
meas tran f1b when v(phi1_b)=$&half fall=1 from=$&t0
meas tran r2b when v(phi2_b)=$&half rise=1 from=$&t0
meas tran f2b when v(phi2_b)=$&half fall=1 from=$&t0
meas tran r1db when v(phi1d_b)=$&half rise=1 from=$&t0
meas tran f1db when v(phi1d_b)=$&half fall=1 from=$&t0
meas tran r2db when v(phi2d_b)=$&half rise=1 from=$&t0
meas tran f2db when v(phi2d_b)=$&half fall=1 from=$&t0
meas tran rl when v(latch)=$&half rise=1 from=$&t0
meas tran fl when v(latch)=$&half fall=1 from=$&t0
meas tran rclk when v(clk)=$&half rise=1 from=$&t0
meas tran idd avg i(vvddd) from=$&t0 to=$&t1

* phi2 falls just after t0 and phi1 rises after it, so phi1 falls before phi2 rises
let gap12_ns = (r2 - f1) * 1e9
let gap21_ns = (r1 - f2) * 1e9
let gapd12_ns = (r2d - f1d) * 1e9
let gapd21_ns = (r1d - f2d) * 1e9
let delay1r_ns = (r1d - r1) * 1e9
let delay1f_ns = (f1d - f1) * 1e9
let delay2r_ns = (r2d - r2) * 1e9
let delay2f_ns = (f2d - f2) * 1e9

* delayed phase against the next early phase
let d1_to_phi2_ns = (r2 - f1d) * 1e9
let d2_to_phi1_ns = (r1 - f2d) * 1e9

* complements, worst of both edges of all four phases
compose skews values (f1b-r1) (r1b-f1) (f2b-r2) (r2b-f2) (f1db-r1d) (r1db-f1d) (f2db-r2d) (r2db-f2d)
let skew_ps = vecmax(abs(skews)) * 1e12

* comparator clock against phi2, and phi1 against clk
let latch_rise_ns = (rl - f2) * 1e9
let latch_fall_ns = (fl - r2) * 1e9
let clk_to_phi1_ns = (r1 - rclk) * 1e9
let power_uw = -idd * supply * 1e6

print gap12_ns gap21_ns gapd12_ns gapd21_ns
print delay1r_ns delay1f_ns delay2r_ns delay2f_ns d1_to_phi2_ns d2_to_phi1_ns
print skew_ps latch_rise_ns latch_fall_ns clk_to_phi1_ns power_uw
.endc
.end
