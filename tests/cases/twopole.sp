twopole: ideal two-stage amplifier in a switched-capacitor integrator's phase-2 loop

.param gm1=1m r1=100k c1=9.2p gm2=12.8m r2=1k c2=311f
.param ci=1p cs=250f cp=30f lsum=1g
.param inj=1

* amplifier, inverting from the summing node
g1 x 0 sum 0 {gm1}
rx x 0 {r1}
cx x 0 {c1}
g2 0 o x 0 {gm2}
ro o 0 {r2}
co o 0 {c2}

* Tian's injection between the amplifier output and the network
vinj m o dc 0 ac {inj==1}
iinj 0 m dc 0 ac {inj==2}
vsense m n 0

* network: integrating capacitor, sampling capacitor, summing-node parasitic, DC path
cint n sum {ci}
csamp sum 0 {cs}
cpar sum 0 {cp}
lsum sum 0 {lsum}

* The same amplifier broken naively: the network is driven by an ideal source and no longer loads
* the output, which is left with its own capacitance.
g1b xb 0 sumb 0 {gm1}
rxb xb 0 {r1}
cxb xb 0 {c1}
g2b 0 ob xb 0 {gm2}
rob ob 0 {r2}
cob ob 0 {c2}
vdrive nb 0 dc 0 ac 1
cintb nb sumb {ci}
csampb sumb 0 {cs}
cparb sumb 0 {cp}
lsumb sumb 0 {lsum}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let va = v(o)
let vb = v(n)
let ia = -i(vinj)
let ib = i(vsense)
let vs = v(sum)
wrdata twopole_v.txt va vb ia ib vs
let va = v(ob)
let vb = v(nb)
let ia = 0*v(ob)
let ib = 0*v(ob)
let vs = v(sumb)
wrdata twopole_naive.txt va vb ia ib vs
alterparam inj=2
reset
ac dec 20 1k 10g
let va = v(o)
let vb = v(n)
let ia = -i(vinj)
let ib = i(vsense)
let vs = v(sum)
wrdata twopole_i.txt va vb ia ib vs
.endc
.end
