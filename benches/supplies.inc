* supplies, references, clock and trim pins for benches of the whole macro
.param fclk=70.4meg period={1/fclk} vcm=0.6 trim_code=3

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references through 50 ohm, 100 pF on each pin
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

* static trim code
vtrim2 trim2_src 0 {vddd*floor(trim_code/4)}
vtrim1 trim1_src 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_src 0 {vddd*(trim_code-2*floor(trim_code/2))}
rtrim2 trim2_src trim2 50
rtrim1 trim1_src trim1 50
rtrim0 trim0_src trim0 50

* output loads
cdout1 dout1 0 20f
cdout0 dout0 0 20f
