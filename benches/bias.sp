bias characterisation: start from a supply ramp and from a forced zero-current state
.option method=gear reltol=1e-4

* supplies
vramp vdda_ramp 0 pwl(0 0 1u {vdd})
vconst vdda_const 0 {vdd}

* reference started by a 1 us ramp
xramp vdda_ramp 0 ramp_o1 ramp_o2 bias
vr1 vdda_ramp ramp_s1 0
vr2 vdda_ramp ramp_s2 0
xrl1 ramp_o1 ramp_o1 ramp_s1 ramp_s1 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrl2 ramp_o2 ramp_o2 ramp_s2 ramp_s2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reference held off at t = 0 by .ic, then left to start by itself
xheld vdda_const 0 held_o1 held_o2 bias
vh1 vdda_const held_s1 0
vh2 vdda_const held_s2 0
xhl1 held_o1 held_o1 held_s1 held_s1 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhl2 held_o2 held_o2 held_s2 held_s2 sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ic v(xheld.pg)={vdd} v(xheld.ng)=0 v(xheld.nr)=0

* replicas of the reference resistor at the same voltage, so i = v(nr)/R exactly
eramp ramp_nr 0 xramp.nr 0 1
xrepr ramp_nr ramp_rb 0 rppd w=1u l=24u b=0
vrepr ramp_rb 0 0
eheld held_nr 0 xheld.nr 0 1
xreph held_nr held_rb 0 rppd w=1u l=24u b=0
vreph held_rb 0 0

.tran 1n 4u

.control
save i(vrepr) i(vreph) i(vr1) i(vr2) i(vh1) i(vh2) i(vramp) i(vconst) @n.xheld.xms1.nsg13_lv_pmos[ids]
run

* ramp start, at 4 us
meas tran iref_ramp find i(vrepr) at=4u
meas tran ibias1_ramp find i(vr1) at=4u
meas tran ibias2_ramp find i(vr2) at=4u
meas tran idd_ramp find i(vramp) at=4u
let half_ramp = iref_ramp / 2
meas tran t_ramp when i(vrepr)=$&half_ramp rise=1

* forced start, at 4 us
meas tran iref_held find i(vreph) at=4u
meas tran ibias1_held find i(vh1) at=4u
meas tran ibias2_held find i(vh2) at=4u
meas tran idd_held find i(vconst) at=4u
let half_held = iref_held / 2
meas tran t_held when i(vreph)=$&half_held rise=1

let iref_ramp_ua = iref_ramp * 1e6
let ibias1_ramp_ua = ibias1_ramp * 1e6
let ibias2_ramp_ua = ibias2_ramp * 1e6
let supply_ramp_ua = -idd_ramp * 1e6
let start_ramp_us = t_ramp * 1e6
let iref_held_ua = iref_held * 1e6
let ibias1_held_ua = ibias1_held * 1e6
let ibias2_held_ua = ibias2_held * 1e6
let supply_held_ua = -idd_held * 1e6
let start_held_ns = t_held * 1e9

* start-up pull-up current once running
meas tran istart find @n.xheld.xms1.nsg13_lv_pmos[ids] at=4u
let startup_na = istart * 1e9
print iref_ramp_ua ibias1_ramp_ua ibias2_ramp_ua supply_ramp_ua start_ramp_us
print iref_held_ua ibias1_held_ua ibias2_held_ua supply_held_ua start_held_ns startup_na
.endc
.end
