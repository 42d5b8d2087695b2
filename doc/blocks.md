# Blocks and their ports

Each leaf is one file in cells/. The two OTA sizings are xschem schematics that `make netlists` turns
into build/cells/ota.spice and build/cells/ota2.spice, and every other leaf is a hand-written SPICE
subcircuit. The wrappers int1 and int2 join an OTA to its switched-capacitor network (ota in int1, ota2 in
int2), and snotrim is the top.

## Conventions

Differential signals are named with a p and an n suffix, and the differential value is p minus n.
Full scale FS is vrefp − vrefn = 0.5 V differential peak. The clock generator runs on vddd, and everything
that touches a signal runs on vdda. Both supplies have the same value at every corner.

The sampling clock clk has its rising edges at k·T, T = 1/70.4 MHz. φ1 is high while clk is high and φ2
while clk is low, each shortened by the non-overlap gap. The input is sampled when φ1 falls, so sample n is
taken at (n + 1/2)·T. The comparators decide when φ2 falls (just after a rising clk edge), and ctrl
registers dout on the falling clk edge, so dout is stable at every rising edge.

The OTA's inputs sit at vcmi (about 0.3·vdda) and its outputs at vcm = (vrefp + vrefn)/2 = 0.6 V. An OTA
is non-inverting from inp to outp, so each integrating capacitor runs from outp to the summing node on inn
(sumn) and from outn to sump. A branch that samples a p-side voltage therefore delivers its charge to sumn.

An OTA's outp and outn are the drains of its output stage and senp and senn the inputs of its CMFB. The
wrappers join outp to senp and outn to senn, and the loop benches break the loop between them.

## Ports

| Cell | Ports, in order |
|---|---|
| ota, ota2 | vdda vss inp inn outp outn senp senn ibias vrefp vrefn phi1 phi1_b phi2 phi2_b reset |
| int1_sc | vdda vddd vss inp inn sump sumn outp outn v2p v2n vrefp vrefn vcmi phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 |
| int2_sc | vdda vddd vss v1p v1n sump sumn outp outn vrefp vrefn vcmi phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset |
| int1 | vdda vddd vss inp inn outp outn v2p v2n vrefp vrefn vcmi ibias phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset trim2 trim1 trim0 |
| int2 | vdda vddd vss v1p v1n outp outn vrefp vrefn vcmi ibias phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b up down reset |
| comparator | vdda vss inp inn refp refn latch q q_b |
| clkgen | vddd vss clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b latch |
| ctrl | vddd vss clk rst_n hi lo up mid down reset dout1 dout0 |
| bias | vdda vss ibias1 ibias2 |
| vcmgen | vdda vss vcmi |
| snotrim | vdda vddd vss inp inn vrefp vrefn vthp vthn clk rst_n trim2 trim1 trim0 dout1 dout0 |

## Signals between blocks

| Signal | From | Meaning |
|---|---|---|
| ibias1, ibias2 | bias | 10 µA each, sunk from a PMOS diode inside each OTA |
| vcmi | vcmgen | OTA input common mode, decoupled on a MIM capacitor |
| phi1, phi2 and their _b | clkgen | non-overlapping phases, gap 0.25 ns to 0.5 ns |
| phi1d, phi2d and their _b | clkgen | the same phases 0.3 ns later at both edges, for the input plates |
| latch | clkgen | comparator clock, high while the comparators decide and hold (from the fall of φ2 to its next rise) |
| q, q_b | comparator | decision, q high when inp − inn > refp − refn, held in a NAND latch while latch is low |
| hi, lo | comparators | hi = v2 > vthp − vthn, lo = v2 > −(vthp − vthn) (threshold pins swapped). vthp − vthn = FS/4 sets that threshold; in the loop the comparators' kickback on v2 moves the decisions beyond ±FS/4 (doc/design.md, "Quantizer and logic") |
| up, mid, down | ctrl | one-hot DAC select: up = hi·lo, down = ¬hi·¬lo, mid otherwise and during reset. The networks use up and down, and the middle level is the state with both low |
| reset | ctrl | integrators held in reset, high from rst_n low until two clk edges after rst_n rises |
| dout1, dout0 | ctrl | registered {hi, lo}: +1 = 11, 0 = 01, −1 = 00 |

During reset the summing nodes are tied to vcmi and the two outputs of each OTA are shorted together, so
the CMFB keeps the outputs at vcm and each integrating capacitor holds vcm − vcmi.
