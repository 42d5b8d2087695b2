Short output record for the bitstream reader tests
* Ideal sources: reset released at 1.5 T, cycle n starts at the rising clk
* edge (n + 2) T, and dout settles after each falling edge on the codes
* +1 0 -1 -1 0 +1 0 -1, with the mid code 01 during reset.
* short_record_truncated.dat keeps the first 199 lines of the record and part
* of the 200th, and short_record_garbled.dat has a warning written into line 176.

.param vddd = 1.2
.param per = 14.2045454545n
.param edge = 100p

vclk clk 0 pulse(0 {vddd} {per} {edge} {edge} {per/2-edge} {per})
vrst rst_n 0 pwl(0 0 {1.5*per} 0 {1.5*per+edge} {vddd})

* dout1: 0 1 0 0 0 1 0 0 for cycles 0 to 7, 0 during reset
vdout1 dout1 0 pwl(0 0
+ {1.5*per+200p} 0 {1.5*per+300p} {vddd}
+ {2.5*per+200p} {vddd} {2.5*per+300p} 0
+ {6.5*per+200p} 0 {6.5*per+300p} {vddd}
+ {7.5*per+200p} {vddd} {7.5*per+300p} 0)

* dout0: 1 1 0 0 1 1 1 0 for cycles 0 to 7, 1 during reset
vdout0 dout0 0 pwl(0 {vddd}
+ {3.5*per+200p} {vddd} {3.5*per+300p} 0
+ {5.5*per+200p} 0 {5.5*per+300p} {vddd}
+ {8.5*per+200p} {vddd} {8.5*per+300p} 0)

rclk clk 0 1meg
rrst rst_n 0 1meg
rdout1 dout1 0 1meg
rdout0 dout0 0 1meg

.control
tran 2n 150n
wrdata short_record.dat v(clk) v(rst_n) v(dout1) v(dout0)
.endc
.end
