* ctrl: DAC select, reset synchroniser and output register, from kit standard cells
.subckt ctrl vddd vss clk rst_n hi lo up mid down reset dout1 dout0

* reset synchroniser: asserted with rst_n, released on the second rising clk edge after it
xtie one vddd vss sg13g2_tiehi
xsync1 sync1 sync1_b clk one rst_n vddd vss sg13g2_dfrbp_1
xsync2 run reset clk sync1 rst_n vddd vss sg13g2_dfrbp_1

* one-hot DAC select, mid on the bubble code and during reset
xup up hi lo run vddd vss sg13g2_and3_2
xdown down hi lo reset vddd vss sg13g2_nor3_2
xmid mid up down vddd vss sg13g2_nor2_2

* output register on the falling clk edge
* dout0 is stored inverted, so the reset state reads 01, the code for mid.
xclkb clk_b clk vddd vss sg13g2_inv_1
xlob lo_b lo vddd vss sg13g2_inv_1
xout1 dout1 dout1_b clk_b hi run vddd vss sg13g2_dfrbp_1
xout0 dout0_b dout0 clk_b lo_b run vddd vss sg13g2_dfrbp_1

* wiring
xcrun run vss cparasitic c=3f
xcclkb clk_b vss cparasitic c=3f
.ends ctrl
