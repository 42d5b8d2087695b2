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
and the tone bench's ideal_sndr_db comes from it. These are the design's equations: the transistor loop
decides further out than ±FS/4 (see "Quantizer and logic"), so snotrim/loop.py and ideal_sndr_db read a
higher SNDR than the transistors can reach.

## Levels

| Quantity | Value |
|---|---|
| vrefp, vrefn | 0.85 V, 0.35 V, from the bench |
| vcm (OTA outputs) | 0.6 V, set by each OTA's CMFB from vrefp and vrefn |
| vcmi (OTA inputs, summing nodes) | 0.3·vdda from vcmgen |
| Thresholds vthp − vthn | ±0.125 V around vcm, the pin setting; the loop's own thresholds lie beyond it (see "Quantizer and logic") |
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

ρ·C_S1 is only 6.5 fF, so each side uses a T-network: plate A (C1 = 32 fF) and plate B (C2 = 24 fF) meet at
node M, which has a shunt C3 to vcmi and three trim capacitors of 4, 8 and 16 fF. Then

    C_R = C1·C2 / (C1 + C2 + C3 + C_M + 4·k fF)

where k is the trim code and C_M the wiring and switch junctions at M. Every capacitor is built from 4 fF
units (1.585 µm square, nearly twice the kit's smallest MIM), and M is the top plate of every one. C2 and C3
(13 units) are sized on the drawn cell, whose wiring at M and unit fringe the schematic lacks (see Layout).
Each trim bit connects its capacitor from M to vcmi, or shorts it to M when off, and the bit switches scale
with their capacitors so that each bit's parasitic share is the same. The design value falls midway between
codes 3 and 4 on the drawn cell.

Per cycle, plate A samples v2 from the opposite side (for the minus sign) in φ1d and returns to the reference
pair in φ2d, plate B sits at vcmi in φ1 and on the summing node in φ2, and M is reset to vcmi in φ1. Like
C_S1, plate A is split into two 16 fF halves that return to vrefp and vrefn, so its φ2 level is the pair's
midpoint without a mid-rail switch. Resetting B and M every cycle keeps the branch from carrying charge from
one cycle to the next. The charge bench checks this. At each code it runs two transfers with v2 at +V and
two at −V, and compares the first of each sign, which follows the other sign, with the second (row
charge_spread, ours, at most 0.2 %).

The v2 wiring also couples straight into the summing nodes, so a step of v2 puts charge into C_I1 that never
passes through the T-network. In the loop that charge follows the change of v2 from one cycle to the next,
which the band hardly sees, and the charge bench keeps it out of ρ and out of the memory check. v2 steps at
0.15 of the period, while B and M are held at vcmi, and v1 is read at 0.45. Code 0 gets a third +V
transfer. The last two transfers of that class differ only by the step at the end of the last one, which
gives the coupling per volt, and the analysis takes it out of every transfer that ends with a step. The
bench prints it as rho_direct, in units of ρ. On the drawn int1_sc it reads −0.00100 at typical, about
3.5 % of ρ, and on the schematic it is nil (doc/failures/charge-spread-extracted-v2.md).

The step itself is a breakpoint of the simulation, and Gear restarts with small first-order steps after one.
Only the cycles with a step took that restart, so v1's tail from the second integrator's sampling kick was
integrated differently there, by about 1e-4 of v1's own level. A pulse on a node of its own now gives every
cycle the same breakpoints, and v2 rests at zero for the first cycles after reset
(doc/failures/charge-spread-step-breakpoint.md). Under mismatch the OTA's offset walks v1 by 1 mV to 2 mV a
cycle, so what remains of that error still reads up to 0.47 % at the seeds where v1 goes furthest (row
trim_spread, pending).

The trim bench (snotrim/trimbench.py, bench trim) runs the charge deck and a short transfer of the second
integrator (benches/int2_transfer.sp) at each corner and seed. It prints ρ at every code, a1, a2 and the
effective a1·a2, then ρ/2 and ρ·a1·a2 at every code (g1_codeN and g1_effective_codeN), the spread, and
g1_untrimmed_pct at code 4, the MSB alone, which is the untrimmed part. The summing switches were narrowed
from 24 µm to 8 µm, because part of their charge reached the summing node by DAC level as they opened and
made a1 follow vddd (doc/failures/a1-corner-spread.md). On the drawn cells the effective a1·a2 then averages
+0.235 % at typical, +0.231 % at slow_cold and −0.250 % at fast_hot over 8 seeds (runs/trim.txt, extracted),
inside the ±0.3 % of row a1a2_effective. The centre of those three is −0.008 %, so C_I2 was not scaled again.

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

Each OTA also shorts its own first-stage outputs in reset. Between tied summing nodes and shorted outputs the
OTA runs open loop, and without that short its offset drove the output stage's current through the output
short and left v1 at up to 0.4 V under mismatch. With it, what C_I keeps is the output stage's mismatch
current times the output short's resistance. That is why the output shorts of int1_sc and int2_sc are wide,
an 8 µm NMOS and a 16 µm PMOS at L = 0.3 µm (four and eight fingers in the drawn int1_sc). With 2 µm and
4 µm they left up to 31 mV (doc/failures/reset-open-loop-offset.md).

The reset bench reads v1 and v2 as reset ends, where the outputs are still shorted, at eight mismatch seeds
(row reset_residual, at most 20 mV). It also prints both at the end of the first phase 1, where each OTA's
own offset has joined in. The figures below are from
`signoff sim signoff/snotrim.toml reset --corner typical --samples 8 -j 2` on the schematic.

| Seed | v1 as reset ends | v2 as reset ends | v1 after phase 1 | v2 after phase 1 |
|---|---|---|---|---|
| 1 | 4.19 mV | 1.82 mV | 8.60 mV | −1.30 mV |
| 2 | −0.40 mV | −1.78 mV | 2.74 mV | 2.49 mV |
| 3 | 0.21 mV | 4.44 mV | −1.38 mV | 4.58 mV |
| 4 | −1.61 mV | −1.34 mV | −1.24 mV | 0.58 mV |
| 5 | 0.39 mV | 7.05 mV | 1.96 mV | 20.06 mV |
| 6 | 1.77 mV | −0.74 mV | −2.62 mV | 0.17 mV |
| 7 | −0.55 mV | −0.04 mV | 3.61 mV | −0.46 mV |
| 8 | −1.12 mV | −1.66 mV | −8.39 mV | −4.82 mV |

The wide shorts add junction capacitance at the outputs. At fast_hot and −40 °C on the schematic, loop1's
integration loop went from 74.9° to 74.1° and its hold loop from 65.0° to 64.3°, and loop2's worst loop
from 66.3° to 65.5°. The drawn fingers share their drains, so the extracted outputs carry less junction
than the schematic gives them.

## OTA

The two integrators use two sizings of one schematic. cells/ota.sch (first integrator) and cells/ota2.sch
(second) each place the core, cells/ota_core.sch, and the CMFB, cells/ota_cmfb.sch, and the core takes four
parameters.

| Parameter | ota | ota2 |
|---|---|---|
| Miller capacitors, cmw square | 8 µm, 97 fF | 7.5 µm, 86 fF |
| Input pair, w1 by l1 | 10 µm by 0.4 µm | 15 µm by 0.3 µm |
| Tail, nt fingers of 5 µA | 12, 60 µA | 16, 80 µA |

Both are two-stage Miller OTAs with a PMOS input pair at vcmi, cascoded NMOS loads, a class-A NMOS output
stage of 360 µA a side and 2.6 kΩ nulling resistors, with the currents given at 10 µA of bias. Every current
is mirrored from the bias cell's sink, which gives 6.2 µA at slow_cold and −40 °C and 16.3 µA at fast_hot and
85 °C, so each OTA draws IDD_RANGE (runs/ota_ac.txt and runs/ota_ac_temperatures.txt, schematic).

The first integrator's hold loop sets ota's Miller capacitors, because its feedback factor is near 1 and it
drives the second integrator's 200 fF sampling capacitors. The fast corner at −40 °C is its worst case: the
input pair's gm follows the bias current almost in proportion and the output stage's more slowly, so the
crossover comes closest to the second pole there. The longer input pair gives ota about 1 dB more gain. The
second integrator's phase-2 loop has a feedback factor of 0.3, so ota2 has more tail current and a wider
input pair for the speed, and its 0.2 V step settles to 0.23 % at slow_cold (runs/settle2.txt). The wider
pair also keeps its tail out of the triode region at 1.08 V, which would otherwise move its output common
mode by 20 mV at slow_cold and 85 °C. doc/failures/loop-margin-bias-cell.md lists the sizes that were tried.

| Loop bench, bias from the bias cell, schematic | Worst over the corners at −40 °C, 27 °C and 85 °C |
|---|---|
| loop1, integration loop | 74.1° (fast_hot, −40 °C) |
| loop1, hold loop | 64.3° (fast_hot, −40 °C) |
| loop1, DC gain | 65.1 dB (slow_cold, 85 °C) |
| loop2, worst of integration, hold and reset loops | 65.5° (hold, fast_hot, −40 °C) |

The figures are from `signoff sim signoff/snotrim.toml loop1` and `loop2` on the schematic at the three corners
and both temperature ends. The margins at fast_hot were run again after the reset shorts were widened, and the
DC gain is from the run before. The drawn cells' figures are under Layout.

The cell brings the break between its output stage and its CMFB out as pins. outp and outn are the
output-stage drains and senp and senn the CMFB's sense inputs. The wrappers join them, and loop1 and loop2
break the loop there with the whole cell in place, so the same benches run on the extracted cell. In reset a
4 µm NMOS shorts the first stage's outputs (see Reset).

The CMFB is switched-capacitor. In φ2 four small capacitors are charged between vrefp or vrefn and a bias
voltage, and in φ1 they are put between the outputs and the control node beside the sense capacitors, so
the outputs settle at the midpoint of the pair. The CMFB steers 50 µA of a 60 µA source at the loads'
reference, against a 40 µA replica. That gain keeps the tail's current loss at 1.08 V from moving the output
common mode, and a 941 fF capacitor on the CMFB node divides it back down so that the continuous
common-mode loop is no faster than the integrators' reset margins allow (doc/failures/cmfb-replica-hot.md).
Long keeper PMOS chains give the CMFB node a DC path, so the operating point is defined before the clock
starts. The xschem symbols pass no junction areas, and the kit's model then computes them from the width,
which is what we want on a schematic.

The loop benches freeze the switched capacitors in one phase, so their common-mode loops are only a guide.
At slow_cold and 85 °C loop1's reads −38° in the integration state and 4° in the hold state. The clocked
circuit is judged instead: the cmkick bench steps both integrators' output common modes by about 0.1 V
while they run, and both are back within 5 mV of their earlier values after at most one cycle at slow_cold,
−40 °C and 85 °C (row cmfb_kick_recovery).

## Quantizer and logic

Each comparator is a StrongARM latch with a signal pair on v2 and a threshold pair on vthp and vthn, followed
by a NAND latch. The two comparators decide at the falling edge of φ2, when v2 is final. ctrl turns their
outputs into a one-hot DAC select (up = hi·lo, down = ¬hi·¬lo, the middle level otherwise, including
the bubble code), synchronises reset and registers dout on the falling clk edge. It is built from kit
standard cells for now.

vthp − vthn = FS/4 sets the comparators' threshold for a v2 driven from a stiff source, as in the
comparator bench, whose v2 comes through 50 Ω. In the loop the decisions lie beyond ±FS/4. As latch rises,
both input pairs pull v2's common mode down for a few hundred picoseconds, faster than the second
integrator's OTA can hold it, while vthp and vthn stay put. With the input pairs near weak inversion, that
common-mode difference between the signal pair and the threshold pair scales the threshold. The tone bench,
whose threshold pins sit on 100 pF, has the same thresholds as the macro. No run of the project measures
the loop's thresholds yet.

## Bias and common mode

bias is a constant-gm reference with a K = 4 degenerated side, an rppd resistor of about 6.2 kΩ and a
start-up branch, giving 20 µA and two 10 µA sinks for the OTAs. vcmgen is an rppd divider of ten equal units
on vdda (three below the tap) with 3.8 pF of MIM decoupling.

## Layout

int1_sc is drawn by layout/int1_sc.tcl, a Magic script that places the kit's device generators and paints
straight wires. `make layout` writes build/layout/int1_sc.gds in about two seconds, and the script always
writes the same bytes. The cell is two halves, the p path on the left and its mirror image on the right, so
every net of one side, M included, is wired exactly like its twin. From the bottom up each half holds the
array of 4 fF units, the M2 track band S3, the trim switch row, its gate tracks G3, the band S2, the lower
switch row (the other resonator switches), the gate tracks G2, the band S1, the upper switch row (input,
DAC, summing and reset switches), the gate tracks G1 and the array of 62.5 fF units. The outputs' reset
switches and the pins sumn, sump, outp and outn sit above the big array, where the OTA goes. The other pins
are on M2 at the outer edges, the n side's own pins (inn, gn*, v2p) on the right. doc/layout-int1_sc.png
shows the cell (`make layout_png`).

The big array has four columns and five rows a side inside a ring of dummies on vss. C_S1 fills the middle
row (lpb, lpa, lpa, lpb from the seam) and C_I1 the two rows above and below it, so both share one centroid.
The top plates of each row are joined on TopMetal1 and leave through the gap above the row, to a TopMetal1
spine outside the ring for sumn and down to S1 for rp. The C_I1 bottom plates join on an M4 strip under
each row that runs to the outp spine, and each C_S1 bottom plate drops to S1 on an M3 line of its own.

The small array has four columns a side and, with C3 at 13 units, eleven rows inside a ring of dummies. M is
the top plate of every unit, so plates A and B and the trim nodes are all bottom plates on Metal5. Each row
joins its top plates on TopMetal1 and takes them to a Metal5 spine outside the outer column, whose dummies
belong to their rows and sit on M. The bottom plates of a row go down to an M4 strip of their own net under
the row, and each strip runs out past the spine to an M3 line of that net up to S2. The two C2 rows sit in
the middle of the common-centroid rows and the two C1 rows outside them, with C3 rows in between, so no A
plate lies beside a B plate. A capacitance between the plates would move charge past the T-network exactly
like C_R. C3's 13 units and seven dummies on M fill the five C3 rows in common centroid. A change of C3 is
one number in the script (c3_units), and the rows follow it. The two halves of the small array stand
4.8 µm apart at the seam, which keeps the M of one side from coupling much to the other's.

The trim units fill the two rows at the top of the small array, right under the trim switch row, t2 in the
lower row and t1, t0 and one dummy on M in the upper one. A trim node's wiring loads M only while its bit
is off, so every femtofarad of it that does not scale with the bit makes the steps uneven, and a coupling
between two trim nodes loads M only while their bits differ. Each trim node therefore drops 12 µm to 18 µm
on one M3 line to S3, between two M3 lines on M, and an M5 line on M runs between the two trim rows. The M3
lines stand 0.9 µm off the t1 drop, 1 µm off the t2 drop and 1.8 µm off the t0 drop, so that each trim unit
gains about the same from them against what it loses to its switches.

In the switch rows each device's sources and drains go down on M1 to their track in the band below and its
gate goes up to its track above, and multi-finger devices join their fingers on those tracks. Every run of
PMOS shares one well with its tie. Supplies, references, vcmi and the clocks run on to the seam, and M3
jumpers at the outer edge join the copies of a net in two bands. cells/int1.spice keeps 2 fF on each summing
node and 4 fF on each output for the wires to the OTA.

| Check (signoff/int1.toml, extracted layout) | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS against cells/int1_sc.spice | match |
| Area | 25,439 µm² (114 µm × 223 µm) |
| Wiring on sumn | 74 fF, of it 37 fF to vss, 12.7 fF to outp (6.9 fF the units' own edge fringe) and 9.3 fF to rp |
| Wiring on M | 45 fF, of it 15 fF to vss, 10 fF to vcmi, 8.5 fF to the trim nodes, 4.8 fF to bp, 4.6 fF to apa and apb, and 0.57 fF to the other side's M |
| Wiring on t0p, t1p, t2p | 4.3 fF, 4.6 fF, 7.0 fF, of it 2.2 fF, 2.5 fF and 3.8 fF to M |
| Between two trim nodes | 0.19 fF at most (t2p to t0p and to t1p) |
| Plate B to plate A | 0.30 fF (bp to apa and apb) |

The charge bench of the drawn cell (benches/int1_rho.sp) is a charge meter of the drawn network alone. It
holds both summing nodes through 50 Ω, so that it measures the network without the OTA, and compares the charge of the
resonator branch with the DAC branch's. Its meters integrate each summing node's current inside the
simulation and start from zero, and v2 steps only in φ1 of a transfer that is not measured. On ideal
stand-ins of known rho (tests/test_rho_bench.py) it reads within 0.1 %. CI runs codes 0, 3, 4 and 7 at
each corner. `make int1_rho` runs every code at the three corners, extracted and on the schematic, into
runs/int1_rho.txt and runs/int1_rho_schematic.txt, and the table below comes from there. Those records were
made while the bench still drove the gates through int1_drive and took its phases from clkgen and vcmi
from vcmgen.

The bench now drives every gate itself, so that int1_sc is the only cell in its deck and signoff judges row
rho_trim_reach on the drawn cell: ideal phases with clkgen's timing (0.6 ns apart, the delayed phases
0.3 ns behind), vcmi from a source through 50 Ω with vcmgen's 3.76 pF, and int1_drive's logic as products of
levels. At typical (signoff sim of int1_rho, extracted int1_sc) it reads code 0 at 0.02782, code 3 at
0.02589, code 4 at 0.02532 and code 7 at 0.02381, rho_trim_reach 47.4 %, where the deck with int1_drive
read 55.0 %. The resonator branch reads the same in both (0.02782 × 127.58 fF against 0.02818 × 125.94 fF);
the DAC branch reads 127.58 fF a side with the ideal gates and 126.05 fF with int1_drive's gates on the
same ideal phases (a diagnostic run of that deck in a scratch folder, 55.2 %). So the 1.3 % lies in how the
DAC plates' gates are driven, and the run did not find which edge makes it. vcmi's source impedance plays no
part: with vcmgen's 23.7 kΩ in place of 50 Ω the figures did not move in the fourth digit. The trim bench
keeps int1_drive, as the modulator has it, and reads the design value between codes 3 and 4 (README, "Trim
codes"), so the production trim follows the real gates, and this row only checks that the drawn network
reaches the design value with a code to spare at each end.

| int1_rho, rho | typical | slow_cold | fast_hot | typical, schematic | slow_cold, schematic | fast_hot, schematic |
|---|---|---|---|---|---|---|
| code 0 | 0.02815 | 0.02802 | 0.02834 | 0.02735 | 0.02741 | 0.02733 |
| code 1 | 0.02745 | 0.02731 | 0.02766 | 0.02651 | 0.02656 | 0.02651 |
| code 2 | 0.02682 | 0.02666 | 0.02705 | 0.02572 | 0.02575 | 0.02573 |
| code 3 | 0.02619 | 0.02602 | 0.02643 | 0.02498 | 0.02500 | 0.02500 |
| code 4 | 0.02562 | 0.02543 | 0.02588 | 0.02426 | 0.02427 | 0.02430 |
| code 5 | 0.02510 | 0.02490 | 0.02537 | 0.02360 | 0.02360 | 0.02365 |
| code 6 | 0.02457 | 0.02436 | 0.02486 | 0.02297 | 0.02296 | 0.02302 |
| code 7 | 0.02409 | 0.02387 | 0.02439 | 0.02238 | 0.02236 | 0.02244 |
| step from code 3 to 4 | 2.22 % | 2.27 % | 2.16 % | 2.76 % | 2.80 % | 2.73 % |
| design 0.02592 at code | 3.47 | 3.17 | 3.92 | 1.74 | 1.79 | 1.76 |
| rho_trim_reach | 55.0 % | 50.7 % | 61.3 % | 28.7 % | 29.5 % | 28.8 % |

Steps are in percent of the design rho, and "at code" is where the design value falls, 3.47 meaning 47 % of
the way from code 3 to code 4. On the drawn cell the design value lies midway between codes 3 and 4 at
typical and stays between them at both corners, so row rho_trim_reach (ours, at least 14.3 % and at most
85.7 %, a code to spare at each end) holds everywhere. The steps at typical are 2.69 %, 2.43 %, 2.43 %,
2.22 %, 2.01 %, 2.02 % and 1.84 % from code 0 up. They fall along the codes because every code adds to the
sum on M. Beyond that fall, the steps out of codes 0 and 2 run about 5 % high and those out of codes 4 and 6
about 5 % low, because t2p couples 0.19 fF to each of the other trim nodes.

With M on the top plate of every unit, C1 and C2 no longer couple 7 fF each to M, but each of their units
still couples 0.6 fF to 0.8 fF to M beyond its MIM, where the TopMetal1 strip of M crosses the unit's
Metal5 margin, and M carries about 25 fF of wiring to vss and vcmi. With C2 at 8 units the design value
then sat at a step of only 1.75 % (doc/failures/resonator-step-small.md), so C2 has 6 units, and C3 was
sized on this bench to 13. A C3 unit moves the design value by about 1.5 codes, because it also turns a
dummy on M into a plate on vcmi, so no count of whole units comes closer to midway. The schematic has
neither the wiring nor the fringe and puts the design value between codes 1 and 2 with steps near 2.8 %.
That is expected, and only the drawn cell counts once it is drawn. The planted fault
tests/faults/trim_drop_column.patch puts the t0 drop in the t1 drop's column, and LVS catches it.

### OTA

ota is drawn by layout/ota.tcl in the same way, with rows of generated devices, bands of M2 tracks between
the rows and M3 columns between the bands. `make layout` writes build/layout/ota.gds and then adds the
EXTBlock layer over the two rppd resistors, which Magic leaves out of its GDS (layout/extblock.py). The cell
is mirrored about its vertical centre line, with the p side on the left. From the bottom up it holds the
output stage (M6 and M8 of each side) with the small bias devices between them, the cascoded loads and the
reset short, the input pair, three rows of output-stage sources with the tail and the bias mirrors in the
middle, and the CMFB with its 941 fF capacitor in the middle. Each output-stage source (72 fingers) is drawn
as three devices of 24 fingers, which LVS merges. doc/layout-ota.png shows the cell.

The input pair is a cross-quad of two rows of two-finger devices with a dummy at each end, in an n-well of
its own on tail. The pair devices have xp or xn on their middle strip only, and the output devices have
outp or outn on their inner strips, one fewer than the outer ones, so that these nodes carry as little
junction and strip as possible. Each Miller capacitor
sits right beside the quad, at the height of the band that collects the pair's lower drains, and one M3
column takes xp from there to the upper drains and down to the loads and the output stage's gate. The xp
and xn tracks have an empty slot on each side. The nulling resistors stand further out and reach the
capacitors' top plates on TopMetal1. The CMFB's keepers are five stacked rows of single 10 µm fingers
beside the sense capacitors, because a joined gate line does not fit on a 0.15 µm finger. inp, inn, outp,
outn, senp and senn are pins on the bottom edge, which faces int1_sc, and every other pin is on the top edge.

LVS compares the cell with build/cells/ota_lvs.spice, which `make netlists` writes from the same schematic
with its estimated wire loads left out (they carry lvs_ignore=open). Its two halves are renamed there, so
that a deck holding ota2 as well never takes them for ota2's, whose estimates must stay. We checked both
kinds of deck that signoff writes: with the extracted ota, and with ota2 beside it, ota2's core keeps its
12 estimates.

| Check (signoff/int1.toml, extracted layout) | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS against build/cells/ota_lvs.spice | match |
| Area | 8,902 µm² (95.6 µm × 93.2 µm) |
| Wiring on xp, xn (3 fF estimated) | 12.9 fF, 12.7 fF, of it 6.3 fF to vss and 2.7 fF to tail |
| Wiring on outp, outn (5 fF estimated) | 39.4 fF, of it 18.6 fF to vdda and 7.6 fF to ibias |
| Wiring on tail, senp | 23.2 fF, 16.3 fF |

The figures below are from the drawn ota and the drawn int1_sc together, with every other block as a
schematic, run through a copy of signoff/snotrim.toml that gives both cells their layout key: loop1 with
`--corner typical,slow_cold,fast_hot` and with `--corner fast_hot --at temp=-40,85`, and settle1 with
`--corner slow_cold --at temp=-40,85`.

| Extracted ota and int1_sc | DC gain | Integration loop | Hold loop | Settling error |
|---|---|---|---|---|
| typical | 69.4 dB | 76.8° | 69.7° | |
| typical, −40 °C | 70.8 dB | 74.7° | 67.1° | |
| typical, 85 °C | 66.4 dB | 77.8° | 71.1° | |
| slow_cold (−40 °C) | 70.1 dB | 79.3° | 79.9° | 0.354 % |
| slow_cold, 85 °C | 65.3 dB | 82.1° | 79.6° | 0.322 % |
| fast_hot (85 °C) | 65.7 dB | 73.2° | 63.9° | |
| fast_hot, −40 °C | 71.3 dB | 70.1° | 59.6° | |

Every row holds on the drawn cells, ota_hold_margin with 63.9° at fast_hot. The hold loop at fast_hot and
−40 °C, which no row judges, reads 59.6° and so falls 0.4° short of the 60° that the plan asks of every loop
at both temperature ends. The schematic reads 64.5° there, the drawn ota takes 2.1° of it, most of that on
xp and xn, and the drawn int1_sc 2.8° (doc/failures/layout-ota-first-stage.md).
signoff/int1.toml holds the DC gain and both loop margins as rows on the drawn cells at its three corners,
with the other blocks of loop1 listed as schematics (layout = "").

Magic writes every finger as a device of its own, so the drawn OTA has 261 MOS where the schematic has 54,
and a transient of the whole first integrator took about twice the CPU of the schematic. signoff/snotrim.toml
therefore simulates the OTA from build/layout/ota_extracted.spice, which `make extracted` writes from
signoff's own extraction with layout/merge_fingers.py. That script joins fingers in parallel (same nets,
length and finger width) into one device with the schematic's ng, summed width and summed junction areas, and
passes every capacitor unchanged. One 72-finger output device reads the same drain current either way, but as
72 instances the kit's model gives it 2.4 % more gate and 3 % more drain capacitance (a bench of one device at
fast_hot). On loop1 at fast_hot the merged netlist reads 77.9° and 68.7° in the integration and hold loops,
Magic's per-finger netlist 73.2° and 63.9°, and the DC gain is the same. The per-finger figures are the
conservative ones, and signoff/int1.toml judges its rows on them.

## Crossed corners

Beyond the three locked corners, `make crossed` runs each block's shortest bench once at crossings of the
ranges (ss at 1.08 V and 85 °C, ff at 1.32 V and −40 °C, ff at 1.08 V and 85 °C, sf and fs at 1.08 V and
−40 °C, and ss and ff with the opposite passives), from benches/crossed.toml, and records runs/crossed.txt.
It stays out of CI. The first record (an earlier version of runs/crossed.txt, schematic, before the summing
switches were narrowed and the reset shorts widened) had two failures, and both were the benches'. Everything else held there. The
least margins were 62.0 dB of DC gain at ff, 1.08 V and 85 °C, a settling error of 0.48 % with ss and bcs
passives at 85 °C, and 66.3° in the second integrator's hold loop at ff, 1.32 V and −40 °C.

At fs, 1.08 V and −40 °C, loop1's hold state got its operating point from ngspice's transient fallback, a
point with the summing nodes far from vcmi and the OTA cut off, and so read no loop gain
(doc/failures/loop-hold-op-fs-cold.md). loop1 now starts its operating point at vcmi on the summing nodes and
voids the run when a summing node is not within 1 mV of vcmi. At ff, 1.32 V and −40 °C, the comparator bench
stepped 1 mV past the band of its ramps and landed on the wrong side of the trip, which the ramps place up to
2 mV off there (doc/failures/comparator-step-beyond-band.md). It now widens the step until both decisions go
the intended way and prints the step as overdrive_mv.

The figures below come from `signoff sim benches/crossed.toml loop1 --corner fs_1v08_cold` and
`signoff sim benches/crossed.toml comparator --corner ff_1v32_cold` on the schematic.

| Crossing, schematic | Figure | Value |
|---|---|---|
| fs_1v08_cold, −40 °C | loop1 pm_hold_deg, pm_deg | 74.4°, 79.3° |
| ff_1v32_cold | comparator decision_ns at overdrive_mv | 0.390 ns at 2 mV |

Neither case is kept as a row. fs is no locked corner, and the check in loop1 catches the same fallback at
every corner where CI runs it. The comparator's figures have no row, and its bench is characterisation
that runs from make targets only.

The crossings ran again on the drawn cells, with ota and int1_sc from their extracted layouts and the other
blocks from their schematics (runs/crossed.txt as committed, `make crossed JOBS=4`). Nothing failed. Each
crossing that holds a row's temperature ends ran at both; in the table are the least figures and where they
fell.

| Crossings, extracted ota and int1_sc | Least figure | At |
|---|---|---|
| ota_dc_gain (loop1 gain_db) | 62.15 dB | ff, 1.08 V, 85 °C |
| ota_phase_margin (loop1 pm_deg) | 74.74° | ff, 1.32 V, −40 °C |
| ota_hold_margin (loop1 pm_hold_deg) | 64.21° | ff, 1.32 V, −40 °C |
| ota2_phase_margin (loop2) | 64.98° | ff, 1.32 V, −40 °C |
| int1_settling (largest error) | 0.345 % | ss, 1.08 V, −40 °C (the slow_cold corner itself) |
| int2 settling (settle2, largest error) | 0.238 % | ss, 1.08 V, 85 °C |
| ctrl | 0 failures of 232 checks | every crossing |
| bias reference current | 14.2 µA to 28.8 µA | fs 1.08 V −40 °C, ff 1.08 V 85 °C |

The settling error with ss and bcs passives at 85 °C is 0.12 % now, against the 0.48 % of the schematic
record, and the second integrator's hold loop at ff, 1.32 V and −40 °C reads 64.98° against 66.3°.

## What is not built yet

The Python model of errors and noise, the production trim search, and ctrl's SystemVerilog source with its
testbench and flow are still to come. signoff/pending lists each of
them, and every row that is not met yet with its best figure.
