* vcmgen: OTA input common mode vcmi = 0.3 vdda
.subckt vcmgen vdda vss vcmi

* divider, ten equal rppd units of about 11.3 kohm
* The ratio is set by unit count (3 of 10), so move a unit between legs to change it.
xru1 vdda nu1 vss rppd w=0.5u l=22u b=0
xru2 nu1 nu2 vss rppd w=0.5u l=22u b=0
xru3 nu2 nu3 vss rppd w=0.5u l=22u b=0
xru4 nu3 nu4 vss rppd w=0.5u l=22u b=0
xru5 nu4 nu5 vss rppd w=0.5u l=22u b=0
xru6 nu5 nu6 vss rppd w=0.5u l=22u b=0
xru7 nu6 vcmi vss rppd w=0.5u l=22u b=0
xrl1 vcmi nl1 vss rppd w=0.5u l=22u b=0
xrl2 nl1 nl2 vss rppd w=0.5u l=22u b=0
xrl3 nl2 vss vss rppd w=0.5u l=22u b=0

* decoupling, 4 x 0.94 pF
xcd1 vcmi vss cap_cmim w=25u l=25u
xcd2 vcmi vss cap_cmim w=25u l=25u
xcd3 vcmi vss cap_cmim w=25u l=25u
xcd4 vcmi vss cap_cmim w=25u l=25u

* wiring
xcw1 vcmi vss cparasitic c=20f
.ends vcmgen
