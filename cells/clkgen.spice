* clkgen: non-overlapping two-phase clock, delayed phases and comparator clock

.subckt clkgen_inv a y vdd vss wn=1u wp=2u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_inv

.subckt clkgen_nor2 a b y vdd vss wn=1u wp=4u l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa mid a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b mid vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nor2

* pass gate held on, stands in for one inverter so a phase and its complement switch together
.subckt clkgen_pass a y vdd vss
xn y vdd a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp y vss a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clkgen_pass

* phase driver for 150 fF per output
.subckt clkgen_drive a y y_b an vdd vss
xi1 a an vdd vss clkgen_inv wn=1u wp=2u
xpg an ap vdd vss clkgen_pass
xi2 ap y vdd vss clkgen_inv wn=4u wp=8u
xi3 an at vdd vss clkgen_inv wn=1u wp=2u
xi4 at y_b vdd vss clkgen_inv wn=4u wp=8u
xcan an vss cparasitic c=2f
xcap ap vss cparasitic c=2f
xcat at vss cparasitic c=2f
.ends clkgen_drive

* two-inverter delay
.subckt clkgen_delay a y vdd vss l=0.5u
xi1 a m vdd vss clkgen_inv wn=0.5u wp=1u l={l}
xi2 m y vdd vss clkgen_inv wn=0.5u wp=1u l={l}
xcm m vss cparasitic c=1f
xcy y vss cparasitic c=2f
.ends clkgen_delay

.subckt clkgen vddd vss clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch

* input buffer
xin1 clk clk_b vddd vss clkgen_inv wn=1u wp=2u
xin2 clk_b clk_i vddd vss clkgen_inv wn=1u wp=2u

* non-overlap loop
* The loop closes through the drivers' first stage and one long inverter, so the big
* drivers stay outside it. Most of the gap comes from the 0.85 um inverter, whose
* corner spread is about half that of a minimum-length gate.
xnor1 clk_b fb2 a1 vddd vss clkgen_nor2 wn=1u wp=4u
xnor2 clk_i fb1 a2 vddd vss clkgen_nor2 wn=1u wp=4u
xdr1 a1 phi1 phi1_b an1 vddd vss clkgen_drive
xdr2 a2 phi2 phi2_b an2 vddd vss clkgen_drive
xfb1 an1 fb1 vddd vss clkgen_inv wn=1u wp=2u l=0.85u
xfb2 an2 fb2 vddd vss clkgen_inv wn=1u wp=2u l=0.85u

* delayed phases, 0.3 ns at both edges
xdl1 a1 a1d vddd vss clkgen_delay l=0.4u
xdl2 a2 a2d vddd vss clkgen_delay l=0.4u
xdr1d a1d phi1d phi1d_b an1d vddd vss clkgen_drive
xdr2d a2d phi2d phi2d_b an2d vddd vss clkgen_drive

* dummies, so the delayed drivers see the loop's load
xdm1 an1d dm1 vddd vss clkgen_inv wn=1u wp=2u l=0.85u
xdm2 an2d dm2 vddd vss clkgen_inv wn=1u wp=2u l=0.85u

* comparator clock
* It is taken from phi2 itself, so it can never rise before phi2 has fallen.
xla1 phi2 la1 vddd vss clkgen_inv wn=0.5u wp=1u
xla2 la1 la2 vddd vss clkgen_inv wn=1u wp=2u
xla3 la2 latch vddd vss clkgen_inv wn=2u wp=4u

* wiring
xca1 a1 vss cparasitic c=2f
xca2 a2 vss cparasitic c=2f
xca1d a1d vss cparasitic c=2f
xca2d a2d vss cparasitic c=2f
xcfb1 fb1 vss cparasitic c=2f
xcfb2 fb2 vss cparasitic c=2f

* The operating point often fails at ss and -40 C from a flat start, so the loop
* is given the state it has with clk low.
.nodeset v(a1)=0 v(fb1)=0
.ends clkgen
