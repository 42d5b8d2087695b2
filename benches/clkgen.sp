clkgen characterisation: gaps, delays, complement skew and the comparator clock
* 10 Gohm on every node gives the floating capacitor plates of the loads a DC level.
.option method=gear reltol=1e-4 rshunt=1e10

.param tclk={1/70.4e6}

* supply and clock, 100 ps edges through 50 ohm
vvddd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50

xdut vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen

* loads: both switch networks, both CMFBs and both comparators, as in the top
vvdda vdda 0 {vdd}
vvrefp vrefp 0 0.85
vvrefn vrefn 0 0.35
vvcmi vcmi 0 {0.3*vdd}
vvcm vcm 0 0.6
vup up 0 0
vdown down 0 0
vreset reset 0 0
xload1 vdda 0 vcm vcm vcmi vcmi vcm vcm vcm vcm vrefp vrefn vcmi
+ phi1 phi1d phi1d_b phi2_run phi2d phi2d_b gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl
+ reset reset_b 0 t2_b 0 t1_b 0 t0_b int1_sc
xdrive1 vddd 0 phi2_b phi2d phi2d_b up down reset 0 0 0
+ phi2_run gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl reset_b t2_b t1_b t0_b int1_drive
xload2 vdda vddd 0 vcm vcm vcmi vcmi vcm vcm vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2_sc
xota1 vdda 0 vcmi vcmi vcm vcm vcm vcm ib1 vrefp vrefn phi1 phi1_b phi2 phi2_b reset ota
xota2 vdda 0 vcmi vcmi vcm vcm vcm vcm ib2 vrefp vrefn phi1 phi1_b phi2 phi2_b reset ota2
iib1 ib1 0 10u
iib2 ib2 0 10u
xcmphi vdda 0 vcm vcm vcm vcm latch hi hi_b comparator
xcmplo vdda 0 vcm vcm vcm vcm latch lo lo_b comparator

.tran 20p 50n

.control
run
let supply = v(vddd)[0]
let half = supply / 2

* third clock period, from the start of the clk rise; phi2 falls first in it
let t0 = 1n + 2 * 14.2045n
let t1 = t0 + 14.2045n
meas tran gap12 trig v(phi1) val=$&half fall=1 td=$&t0 targ v(phi2) val=$&half rise=1 td=$&t0
meas tran gap21 trig v(phi2) val=$&half fall=1 td=$&t0 targ v(phi1) val=$&half rise=1 td=$&t0
meas tran gapd12 trig v(phi1d) val=$&half fall=1 td=$&t0 targ v(phi2d) val=$&half rise=1 td=$&t0
meas tran gapd21 trig v(phi2d) val=$&half fall=1 td=$&t0 targ v(phi1d) val=$&half rise=1 td=$&t0
meas tran delay1r trig v(phi1) val=$&half rise=1 td=$&t0 targ v(phi1d) val=$&half rise=1 td=$&t0
meas tran delay1f trig v(phi1) val=$&half fall=1 td=$&t0 targ v(phi1d) val=$&half fall=1 td=$&t0
meas tran delay2r trig v(phi2) val=$&half rise=1 td=$&t0 targ v(phi2d) val=$&half rise=1 td=$&t0
meas tran delay2f trig v(phi2) val=$&half fall=1 td=$&t0 targ v(phi2d) val=$&half fall=1 td=$&t0

* each delayed phase against the next early phase
meas tran after1 trig v(phi1d) val=$&half fall=1 td=$&t0 targ v(phi2) val=$&half rise=1 td=$&t0
meas tran after2 trig v(phi2d) val=$&half fall=1 td=$&t0 targ v(phi1) val=$&half rise=1 td=$&t0

* early phases against their complements, both edges
meas tran skew1r trig v(phi1) val=$&half rise=1 td=$&t0 targ v(phi1_b) val=$&half fall=1 td=$&t0
meas tran skew1f trig v(phi1) val=$&half fall=1 td=$&t0 targ v(phi1_b) val=$&half rise=1 td=$&t0
meas tran skew2r trig v(phi2) val=$&half rise=1 td=$&t0 targ v(phi2_b) val=$&half fall=1 td=$&t0
meas tran skew2f trig v(phi2) val=$&half fall=1 td=$&t0 targ v(phi2_b) val=$&half rise=1 td=$&t0

* comparator clock after the fall of phi2, and the supply
meas tran latch trig v(phi2) val=$&half fall=1 td=$&t0 targ v(latch) val=$&half rise=1 td=$&t0
meas tran idd avg i(vvddd) from=$&t0 to=$&t1

let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
let gapd12_ns = gapd12 * 1e9
let gapd21_ns = gapd21 * 1e9
let delay1r_ns = delay1r * 1e9
let delay1f_ns = delay1f * 1e9
let delay2r_ns = delay2r * 1e9
let delay2f_ns = delay2f * 1e9
let d1_to_phi2_ns = after1 * 1e9
let d2_to_phi1_ns = after2 * 1e9
compose skews values skew1r skew1f skew2r skew2f
let skew_ps = vecmax(abs(skews)) * 1e12
let latch_rise_ns = latch * 1e9
let power_uw = -idd * supply * 1e6

print gap12_ns gap21_ns gapd12_ns gapd21_ns
print delay1r_ns delay1f_ns delay2r_ns delay2f_ns d1_to_phi2_ns d2_to_phi1_ns
print skew_ps latch_rise_ns power_uw
.endc
.end
