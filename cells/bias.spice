* bias: constant-gm reference, 20 uA, with two 10 uA NMOS sinks
.subckt bias vdda vss ibias1 ibias2

* PMOS mirror, 1:1, 4 x 4u/1u each side so Vsg stays near 0.55 V at ss and -40 C
xmp1 ng pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 ng pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp3 ng pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 ng pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd1 pg pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd2 pg pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd3 pg pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd4 pg pg vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS diode, two 2u/2u units
xmn1 ng ng vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 ng ng vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* degenerated side, K = 4 (eight units)
xmk1 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk3 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk4 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk5 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk6 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk7 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk8 pg ng nr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference resistor, about 6.2 kohm, carries I_REF
xr nr vss vss rppd w=1u l=24u b=0

* output sinks, one unit each (half of the diode)
xmo1 ibias1 ng vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2 ibias2 ng vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
* The long PMOS holds st high while ng is low, so xms3 pulls pg down and the
* mirror conducts. Once ng is up, xms2 pulls st to ground and only the
* stacked pull-up's few hundred nA remain.
xms1 st vss nsu vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms0 nsu vss vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xms2 st ng vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms3 pg st vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wiring
xcng ng vss cparasitic c=10f
xcpg pg vss cparasitic c=10f
xcnr nr vss cparasitic c=5f
xcst st vss cparasitic c=2f
xco1 ibias1 vss cparasitic c=50f
xco2 ibias2 vss cparasitic c=50f
.ends bias
