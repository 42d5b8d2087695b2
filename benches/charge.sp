* charge: first integrator's charge transfers at every trim code in one transient

.include cells/int1.spice
* 10 Gohm on every node gives the switched-capacitor nodes a DC level for the operating point
.option method=gear reltol=5e-4 vntol=1e-7 abstol=1e-12 rshunt=1e10
.param fclk=70.4meg period={1/fclk} vcm=0.6 vtest=0.5 vrefp=0.85 vrefn=0.35 first_cycle=6 step_at=0.15
.csparam stop_time={(first_cycle+36.5)*period}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
crefp vrefp 0 100p
crefn vrefn 0 100p

* The clock is high at the operating point, so the run starts in phi1 with M, B and every plate at
* its sampling level, and reset can end within that first phi1.
vclk clk_src 0 pulse({vddd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* Gear at large steps leaves v1 ringing by about 0.1 mV late in the hold phase, where v1 is read.
* The corners of this pulse, on no circuit node, are breakpoints that keep the steps short there.
vhold hold 0 pulse(0 1 {0.30*period} {0.04*period} {0.04*period} {0.02*period} {period})
rhold hold 0 1k

* The v2 step is a breakpoint, and Gear restarts small and at first order after it. Only the cycles with
* the step took that restart, so v1's hold-phase tail was integrated differently there and read off by
* about 1e-4 of v1's own level. This pulse gives every cycle the same breakpoints at step_at.
vmark mark 0 pulse(0 1 {step_at*period} 100p 100p {period/2} {period})
rmark mark 0 1k

* input at vcm
vin in_src 0 {vcm}
rinp in_src inp 50
rinn in_src inn 50

* reset from the operating point into phi1 of cycle 0
vrst rst_src 0 pwl(0 {vddd} {0.2*period} {vddd} {0.2*period+100p} 0)
rrst rst_src reset 50

* v2 at zero through cycle 4, then +V, +V, -V, -V for each code. The first transfer of each sign follows
* the other sign, so it shows any memory of the T-network. The transfers at zero are in no class. Under
* mismatch at slow_cold the first +V transfers that followed reset directly drifted by 10 uV a cycle.
* v2 steps early in phi1, while B and M are held at vcmi, but its drawn wiring still couples into the
* summing nodes. Code 0 gets a third +V transfer (vv2p_early, vv2n_early), whose difference from the
* second gives that coupling, and the analysis takes it out of every transfer that ends with a step.
vv2p v2p_train 0 pulse({vcm-vtest/2} {vcm+vtest/2} {(first_cycle+step_at)*period} 100p 100p {2*period-100p} {4*period} 8)
vv2n v2n_train 0 pulse({vcm+vtest/2} {vcm-vtest/2} {(first_cycle+step_at)*period} 100p 100p {2*period-100p} {4*period} 8)
vv2p_early v2p_early v2p_train pulse(0 {vtest} {(first_cycle-1+step_at)*period} 100p 100p {period-100p} {40*period} 1)
vv2n_early v2n_early v2n_train pulse(0 {-vtest} {(first_cycle-1+step_at)*period} 100p 100p {period-100p} {40*period} 1)
vv2p_idle v2p_src v2p_early pwl(0 {vtest/2} {(first_cycle-1+step_at)*period} {vtest/2} {(first_cycle-1+step_at)*period+100p} 0)
vv2n_idle v2n_src v2n_early pwl(0 {-vtest/2} {(first_cycle-1+step_at)*period} {-vtest/2} {(first_cycle-1+step_at)*period+100p} 0)
rv2p v2p_src v2p 50
rv2n v2n_src v2n 50

* trim code counts up every four cycles, changed in phi1 while M is reset
vtrim0 trim0_src 0 pulse(0 {vddd} {(first_cycle+4)*period+1.5n} 100p 100p {4*period-100p} {8*period} 4)
vtrim1 trim1_src 0 pulse(0 {vddd} {(first_cycle+8)*period+1.5n} 100p 100p {8*period-100p} {16*period} 2)
vtrim2 trim2_src 0 pulse(0 {vddd} {(first_cycle+16)*period+1.5n} 100p 100p {16*period-100p} {32*period} 1)
rtrim2 trim2_src trim2 50
rtrim1 trim1_src trim1 50
rtrim0 trim0_src trim0 50

* DAC up in the first and third cycle after the codes, down in the second and fourth, selected in phi1
vup up_src 0 pulse(0 {vddd} {(first_cycle+32)*period+2n} 100p 100p {period-0.2n} {2*period} 2)
vdown down_src 0 pulse(0 {vddd} {(first_cycle+33)*period+2n} 100p 100p {period-0.2n} {2*period} 2)
rup up_src up 50
rdown down_src down 50

* blocks
xclk vddd 0 clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch clkgen
xbias vdda 0 ibias1 ibias2 bias
xvcm vdda 0 vcmi vcmgen
xint1 vdda vddd 0 inp inn v1p v1n v2p v2n vrefp vrefn vcmi ibias1
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 int1

* next stage: the second network on an ideal virtual ground, and the second OTA's bias diode
xload vdda vddd 0 v1p v1n vcmi vcmi load_p load_n vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2_sc
xdiode ibias2 ibias2 vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload_p load_p 0 100f
cload_n load_n 0 100f

.save v(clk) v(reset) v(up) v(down) v(trim2) v(trim1) v(trim0) v(v2p) v(v2n) v(v1p) v(v1n) v(vrefp) v(vrefn)
.control
tran 12n $&stop_time
let v1 = v(v1p)-v(v1n)
let v2 = v(v2p)-v(v2n)
let reference = v(vrefp)-v(vrefn)
wrdata charge.dat v(clk) v(reset) v(up) v(down) v(trim2) v(trim1) v(trim0) v2 v1 reference
.endc
.end
