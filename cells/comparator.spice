* comparator: StrongARM with a signal pair and a threshold pair, NAND latch on its outputs

.subckt comparator_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends comparator_inv

.subckt comparator_nand y a b vdd vss
xna y a m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator_nand

.subckt comparator vdda vss inp inn refp refn latch q q_b

* tail
* A small tail keeps the input pairs near weak inversion, which raises the gain ahead of
* the regenerative pair and so divides its offset. 8 um was 7 % faster with a third more offset.
xt tail latch vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* signal and threshold pairs, 6u/0.7u each
* 4.2 um2 per device gives 1.9 mV of Vt sigma, 3.8 mV for the four together. Each input
* pin sees about 10 fF in reset and 50 fF once latched.
xs1 dp inp tail vss sg13_lv_nmos w=6u l=0.7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2 dn inn tail vss sg13_lv_nmos w=6u l=0.7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xr1 dp refn tail vss sg13_lv_nmos w=6u l=0.7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xr2 dn refp tail vss sg13_lv_nmos w=6u l=0.7u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* regenerative pair
* The NMOS are 0.3 um long because at ss and -40 C they carry four times the current
* of minimum-length devices near 0.5 V, where the outputs sit as regeneration begins.
xn1 outn outp dp vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn2 outp outn dn vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1 outn outp vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 outp outn vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset while latch is low
xq1 outn latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq2 outp latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq3 dp latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq4 dn latch vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers
* The NAND inputs load their drivers by an amount that depends on the stored state, which
* directly on outp and outn biased each decision toward the last one, so both sides are buffered.
xb1 outn bn vdda vss comparator_inv
xb2 bn set_b vdda vss comparator_inv
xb3 outp bp vdda vss comparator_inv
xb4 bp reset_b vdda vss comparator_inv

* NAND latch, holds q and q_b while the outputs are reset high
xl1 q set_b q_b vdda vss comparator_nand
xl2 q_b reset_b q vdda vss comparator_nand

* wiring
xcdp dp vss cparasitic c=2f
xcdn dn vss cparasitic c=2f
xcop outp vss cparasitic c=2f
xcon outn vss cparasitic c=2f
xctl tail vss cparasitic c=2f
xcq q vss cparasitic c=3f
xcqb q_b vss cparasitic c=3f
.ends comparator
