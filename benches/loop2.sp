loop2: second integrator loop gain by double injection at the OTA outputs

* Plates that float in a static state, such as the T-network middle in phase 2, get 10 Gohm to ground,
* so that the operating point converges at slow_cold without the transient fallback. At 1 kHz that is
* 1.6 % of the admittance of 1 pF, and it is nothing at the crossovers.
.option method=gear reltol=1e-4 rshunt=1e10

* Loop state: 1 integration (phi2, phi2d), 2 hold (phi1, phi1d), 3 reset in phi1, 4 reset in phi2.
* inj 1 drives the series sources, inj 2 the shunt currents, dm 1 injects differentially, 0 in common.
.param state=1 inj=1 dm=1 vcm=0.6 trim_code=3
.param on1='(state==2)+(state==3)' on2='(state==1)+(state==4)' onrst='state>=3'
.param vamp='inj==1' iamp='inj==2' nsign='1-2*dm'

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_src vrefp_src 0 0.85
vrefn_src vrefn_src 0 0.35
vthp_src vthp_src 0 0.6625
vthn_src vthn_src 0 0.5375
vcmi_src vcmi_src 0 {0.3*vdd}
rrefp vrefp_src vrefp 50
rrefn vrefn_src vrefn 50
rthp vthp_src vthp 50
rthn vthn_src vthn 50
rcmi vcmi_src vcmi 50
crefp vrefp 0 100p
crefn vrefn 0 100p
cthp vthp 0 100p
cthn vthn 0 100p
ccmi vcmi 0 100p

* both OTAs' currents from the bias cell
xbias vdda 0 ibias1 ibias2 bias

* input held at vcm
vin_src in_src 0 {vcm}
rinp in_src inp 50
rinn in_src inn 50

* static clock and control levels
vphi1 phi1_src 0 {vddd*on1}
vphi1b phi1_b_src 0 {vddd*(1-on1)}
vphi1d phi1d_src 0 {vddd*on1}
vphi1db phi1d_b_src 0 {vddd*(1-on1)}
vphi2 phi2_src 0 {vddd*on2}
vphi2b phi2_b_src 0 {vddd*(1-on2)}
vphi2d phi2d_src 0 {vddd*on2}
vphi2db phi2d_b_src 0 {vddd*(1-on2)}
vreset reset_src 0 {vddd*onrst}
vlatch latch_src 0 {vddd*on1}
vup up_src 0 0
vdown down_src 0 0
vtrim2 trim2_src 0 {vddd*floor(trim_code/4)}
vtrim1 trim1_src 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0_src 0 {vddd*(trim_code-2*floor(trim_code/2))}
rphi1 phi1_src phi1 50
rphi1b phi1_b_src phi1_b 50
rphi1d phi1d_src phi1d 50
rphi1db phi1d_b_src phi1d_b 50
rphi2 phi2_src phi2 50
rphi2b phi2_b_src phi2_b 50
rphi2d phi2d_src phi2d 50
rphi2db phi2d_b_src phi2d_b 50
rreset reset_src reset 50
rlatch latch_src latch 50
rup up_src up 50
rdown down_src down 50
rtrim2 trim2_src trim2 50
rtrim1 trim1_src trim1 50
rtrim0 trim0_src trim0 50

* first integrator as the source of v1, in the same state
xota1 vdda 0 s1p s1n v1p v1n v1p v1n ibias1 vrefp vrefn phi1 phi1_b phi2 phi2_b reset ota
xnet1 vdda 0 inp inn s1p s1n v1p v1n v2p v2n vrefp vrefn vcmi
+ phi1 phi1d phi1d_b phi2_run phi2d phi2d_b gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl
+ reset reset_b trim2 trim2_b trim1 trim1_b trim0 trim0_b int1_sc
xdrive1 vddd 0 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0
+ phi2_run gpah_b gpal gpbh_b gpbl gnah_b gnal gnbh_b gnbl reset_b trim2_b trim1_b trim0_b int1_drive
xws1p s1p 0 cparasitic c=2f
xws1n s1n 0 cparasitic c=2f
xwv1p v1p 0 cparasitic c=4f
xwv1n v1n 0 cparasitic c=4f

* Second integrator, broken between the OTA's output stage (o2p, o2n) and its CMFB sense.
* The network and the CMFB both hang on v2p, v2n, so the common-mode loops through the CMFB and
* through the integrating capacitors are broken at the same point as the differential loop.
xota2 vdda 0 s2p s2n o2p o2n v2p v2n ibias2 vrefp vrefn phi1 phi1_b phi2 phi2_b reset ota2
xnet2 vdda vddd 0 v1p v1n s2p s2n v2p v2n vrefp vrefn vcmi
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset int2_sc

* Tian's injection: a series source after the driving side, a shunt current on the loaded side
vinjp m2p o2p dc 0 ac {vamp}
vinjn m2n o2n dc 0 ac {vamp*nsign}
iinjp 0 m2p dc 0 ac {iamp}
iinjn 0 m2n dc 0 ac {iamp*nsign}
vsensep m2p v2p 0
vsensen m2n v2n 0

* quantizer on v2, latching in phase 1 as the clock generator has it
xcmphi vdda 0 v2p v2n vthp vthn latch hi hi_b comparator
xcmplo vdda 0 v2p v2n vthn vthp latch lo lo_b comparator

* The summing nodes keep their DC through 1 GH to vcmi, which no leakage can move. With about 1.3 pF
* there the pair resonates near 4 Hz, so from 1 kHz up the inductor carries under 0.01 % of the current.
l1p s1p vcmi 1g
l1n s1n vcmi 1g
l2p s2p vcmi 1g
l2n s2n vcmi 1g

* Start the operating point with the summing nodes at vcmi, as in loop1, whose hold state once fell back
* to a transient operating point that is no DC solution.
.nodeset v(s1p)={0.3*vdd} v(s1n)={0.3*vdd} v(s2p)={0.3*vdd} v(s2n)={0.3*vdd}

.control
set wr_singlescale
set wr_vecnames
foreach st 1 2 3 4
  alterparam state=$st
  reset
  op

  * An inductor holds its node exactly at vcmi in any true DC solution, so a gap means the fallback
  let gap1p = abs(v(s1p) - v(vcmi))
  let gap1n = abs(v(s1n) - v(vcmi))
  let gap2p = abs(v(s2p) - v(vcmi))
  let gap2n = abs(v(s2n) - v(vcmi))
  compose gaps values gap1p gap1n gap2p gap2n
  let gap = vecmax(gaps)
  if gap gt 1m
    echo "Error: state $st: the operating point is no DC solution, a summing node sits $&gap V from vcmi"
  end

  foreach md 1 0
    foreach kind 1 2
      alterparam state=$st
      alterparam dm=$md
      alterparam inj=$kind
      reset
      ac dec 20 1k 10g
      let s = 1-2*$md
      let va = v(o2p)+s*v(o2n)
      let vb = v(m2p)+s*v(m2n)
      let ia = -(i(vinjp)+s*i(vinjn))
      let ib = i(vsensep)+s*i(vsensen)
      let vs = v(s2p)+s*v(s2n)
      wrdata loop2_s{$st}_m{$md}_i{$kind}.txt va vb ia ib vs
    end
  end
end
.endc
.end
