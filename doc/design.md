# snotrim design

snotrim is a fully differential, second-order, discrete-time delta-sigma modulator with a three-level
quantizer. Both integrators sample in φ1 and integrate in φ2, and a small resonator branch feeds the second
integrator's output back into the first, which moves the two noise-transfer zeros from DC to 1.27 MHz. Every
capacitor, switch and transistor is the kit's (sg13_lv MOS, cap_cmim, rppd), and the schematics carry
junction areas and estimated wire loads. The figures that the benches print are in the README's table, each
with the run that made it.

## Loop

With y ∈ {−1, 0, +1} and FS = vrefp − vrefn = 0.5 V:

    v1[n+1] = v1[n] + a1·(x[n] − y[n]·FS) − ρ·a1·v2[n]      a1 = C_S1/C_I1 = 1/4
    v2[n+1] = v2[n] + a2·v1[n] − y[n]·FS                     a2 = C_S2/C_I2 = 2
    y[n]    = +1 above +FS/4, −1 below −FS/4, 0 between

so NTF(z) = ((z−1)² + g1)/(z² + g1) with g1 = ρ·a1·a2 = ρ/2. ρ is the charge that the resonator branch moves
into the first integrator for a step on v2, over the charge that the DAC branch moves for the same step. The
design value g1 = 0.01296 (ρ = 0.02592) puts the zero at 2.2 MHz/√3. snotrim/loop.py steps these equations,
and the tone bench's ideal_sndr_db comes from it.

## Levels

| Quantity | Value |
|---|---|
| vrefp, vrefn | 0.85 V, 0.35 V, from the bench |
| vcm (OTA outputs) | 0.6 V, set by each OTA's CMFB from vrefp and vrefn |
| vcmi (OTA inputs, summing nodes) | 0.3·vdda from vcmgen |
| Thresholds vthp − vthn | ±0.125 V around vcm |
| −6 dBFS tone | 0.25 V differential peak |

## First integrator (int1_sc)

C_S1 is 250 fF a side, built as two 125 fF halves of two 62.5 fF units each. In φ1 both halves sample the
input against vcmi (bottom-plate sampling: the vcmi switch opens on φ1, the input gates on φ1d). In φ2d each
half returns to vrefp through a PMOS or to vrefn through an NMOS, and the DAC level is which halves go where.
For +1 the p side's halves both go to vrefp, for −1 both go to vrefn, and for 0 they split. So the middle
level needs no switch at mid-rail, and every switch in an integration path sees at least 0.7 V of drive at
slow_cold and −40 °C. C_I1 is 1 pF (16 units), so a1 = 1/4.

The input gates are transmission gates with L = 0.3 µm, where the kit's thresholds are lower than at
minimum length. `make switches` sweeps every switch's on-resistance from 0.35 V to 0.85 V at slow_cold and
−40 °C on the schematic and records the result in runs/switches.txt. The first integrator's branch stays near 300 Ω and the
second's near 390 Ω, both under the 400 Ω that the settling budget assumes.

### Resonator and trim

ρ·C_S1 is only 6.5 fF, so each side uses a T-network: plate A (C1 = 32 fF) and plate B (C2 = 32 fF) meet at
node M, which has a shunt C3 to vcmi and three trim capacitors of 4, 8 and 16 fF. Then

    C_R = C1·C2 / (C1 + C2 + C3 + C_M + 4·k fF)

where k is the trim code and C_M the wiring and switch junctions at M. Every capacitor is built from 4 fF
units (1.585 µm square, nearly twice the kit's smallest MIM). C3 has 19 units instead of 20, because the
junctions and wiring at M supply about the last 4 fF. Each trim bit connects its capacitor from M to vcmi, or
shorts it to M when off, and the bit switches scale with their capacitors so that each bit's parasitic share
is the same. The design value falls between codes 3 and 4.

Per cycle, plate A samples v2 from the opposite side (for the minus sign) in φ1d and returns to the reference
pair in φ2d, plate B sits at vcmi in φ1 and on the summing node in φ2, and M is reset to vcmi in φ1. Like
C_S1, plate A is split into two 16 fF halves that return to vrefp and vrefn, so its φ2 level is the pair's
midpoint without a mid-rail switch. Resetting B and M every cycle keeps the branch from carrying charge from
one cycle to the next. The charge bench checks this by running five transfers back to back and comparing
the first with the last (row charge_spread, ours, at most 0.2 %).

## Second integrator (int2_sc)

C_S2 is 200 fF a side in four 50 fF plates and C_I2 is 100 fF, so a2 = 2. All four plates sample v1 in φ1. In
φ2 half A takes the DAC level like C_S1, and half B always splits between vrefp and vrefn, which gives the
"shorted pair" of the plan without a mid-rail switch. The summing switches are 16 µm NMOS at vcmi.

## Reset

ctrl holds reset from rst_n low until the second rising clk edge after rst_n rises. In reset the summing
nodes are tied to vcmi and each OTA's outputs are shorted together, so the CMFB keeps them at vcm and each
C_I holds vcm − vcmi. The summing switches are driven by phi2_run = ¬(φ2_b ∨ reset), so they stay open in
reset. Without that gate the OTA's virtual ground took the sampled charge into C_I past the reset switches,
and the integrators integrated while they were meant to be held.

## OTA

Both integrators use the same cell (cells/ota.sch): a two-stage Miller OTA with a PMOS input pair at vcmi,
cascoded NMOS loads, a class-A NMOS output stage and a 75 fF Miller capacitor with a 2.6 kΩ nulling resistor.
It draws about 0.9 mA from vdda at every corner (runs/ota_ac.txt, schematic). The CMFB is switched-capacitor. In φ2 four small capacitors are charged between
vrefp or vrefn and a bias voltage, and in φ1 they are put between the outputs and the control node beside
the sense capacitors, so the outputs settle at the midpoint of the pair. The CMFB steers 50 µA of a 60 µA source at the
loads' reference, against a 40 µA replica; that gain keeps the tail's current loss at 1.08 V from moving the
output common mode, and a 941 fF capacitor on the CMFB node divides it back down so that the continuous
common-mode loop is no faster than the integrators' reset margins allow (doc/failures/cmfb-replica-hot.md). Long keeper PMOS chains give the CMFB node a DC path, so the operating point is defined
before the clock starts. The xschem symbols pass no junction areas, and the kit's model then computes them
from the width, which is what we want on a schematic.

## Quantizer and logic

Each comparator is a StrongARM latch with a signal pair on v2 and a threshold pair on vthp and vthn, followed
by a NAND latch. The two comparators decide at the falling edge of φ2, when v2 is final. ctrl turns their
outputs into a one-hot DAC select (up = hi·lo, down = ¬hi·¬lo, the middle level otherwise, including
the bubble code), synchronises reset and registers dout on the falling clk edge. It is built from kit
standard cells for now.

## Bias and common mode

bias is a constant-gm reference with a K = 4 degenerated side, an rppd resistor of about 6.2 kΩ and a
start-up branch, giving 20 µA and two 10 µA sinks for the OTAs. vcmgen is an rppd divider of ten equal units
on vdda (three below the tap) with 3.8 pF of MIM decoupling.

## What is not built yet

The Python model of errors and noise, the production trim search, ctrl's SystemVerilog source with its
testbench and flow, and the layout of the first integrator are still to come. signoff/pending lists each of
them, and every row that is not met yet with its best figure.
