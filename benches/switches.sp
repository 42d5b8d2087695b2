* switches: on-resistance of the network switches over the node range they pass

* Each switch carries 1 mV between its node and a copy of it, so the DC sweep reads the small-signal
* resistance at every node voltage. Sizes are those of int1_sc and int2_sc.
vdda vdda 0 {vdd}
vlo lo 0 0
vsweep node 0 0.6

* input gate of int1_sc, 4u/8u at L = 0.3u
e1 c1 0 node 0 1
v1 c1 t1 1m
xn1 node vdda t1 0 sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1 node lo t1 vdda sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* v1 sampling gate of int2_sc, 2u/4u at L = 0.3u
e2 c2 0 node 0 1
v2 c2 t2 1m
xn2 node vdda t2 0 sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 node lo t2 vdda sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* resonator sampling gate, 1u/2u at L = 0.3u
e3 c3 0 node 0 1
v3 c3 t3 1m
xn3 node vdda t3 0 sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 node lo t3 vdda sg13_lv_pmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* minimum-length gate of the same input size, for comparison
e4 c4 0 node 0 1
v4 c4 t4 1m
xn4 node vdda t4 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp4 node lo t4 vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* int1_sc reference and summing switches
e5 c5 0 node 0 1
v5 c5 t5 1m
xp5 node lo t5 vdda sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
e6 c6 0 node 0 1
v6 c6 t6 1m
xn6 node vdda t6 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
e7 c7 0 node 0 1
v7 c7 t7 1m
xn7 node vdda t7 0 sg13_lv_nmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* int2_sc reference and summing switches
e8 c8 0 node 0 1
v8 c8 t8 1m
xp8 node lo t8 vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
e9 c9 0 node 0 1
v9 c9 t9 1m
xn9 node vdda t9 0 sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
e10 c10 0 node 0 1
v10 c10 t10 1m
xn10 node vdda t10 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

.control
dc vsweep 0.30 0.90 0.01
let r_in = 1m/abs(i(v1))
let r_v1 = 1m/abs(i(v2))
let r_res = 1m/abs(i(v3))
let r_min = 1m/abs(i(v4))
let r_refp = 1m/abs(i(v5))
let r_refn = 1m/abs(i(v6))
let r_sum = 1m/abs(i(v7))
let r2_refp = 1m/abs(i(v8))
let r2_refn = 1m/abs(i(v9))
let r2_sum = 1m/abs(i(v10))

* worst over 0.35 V to 0.85 V for the mid-rail gates
meas dc input_gate_max_ohm max r_in from=0.35 to=0.85
meas dc v1_gate_max_ohm max r_v1 from=0.35 to=0.85
meas dc resonator_gate_max_ohm max r_res from=0.35 to=0.85
meas dc min_length_gate_max_ohm max r_min from=0.35 to=0.85

* single devices where they work
meas dc vrefp_switch_ohm find r_refp at=0.85
meas dc vrefn_switch_ohm find r_refn at=0.35
meas dc summing_switch_max_ohm max r_sum from=0.30 to=0.40

* int1 branch: summing switch plus a half-plate reference switch, scaled to the whole 250 fF
let int1_branch_ohm = summing_switch_max_ohm + max(vrefp_switch_ohm, vrefn_switch_ohm)/2
print int1_branch_ohm

* int2 branch: four 50 fF plates share one summing switch
meas dc int2_vrefp_switch_ohm find r2_refp at=0.85
meas dc int2_vrefn_switch_ohm find r2_refn at=0.35
meas dc int2_summing_switch_max_ohm max r2_sum from=0.30 to=0.40
let int2_branch_ohm = int2_summing_switch_max_ohm + max(int2_vrefp_switch_ohm, int2_vrefn_switch_ohm)/4
print int2_branch_ohm
.endc
.end
