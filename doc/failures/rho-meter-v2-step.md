# Charge bench counted the v2 step as resonator charge

## Seen

With the resonator plates flipped (C2 at 6 units, C3 at 15), `int1_rho` on the extracted int1_sc read
rho = 0.02812 at code 0 and typical, about 4 % above the T-network that the extracted capacitances give.
On the schematic the two agreed within 0.2 %.

## Cause

The bench stepped v2 1 ns before the end of φ2 of each measured transfer. In φ2 plate B sits on the
summing node, so the drawn coupling from v2n to B and to the summing node (0.24 fF a side) moved charge
into the meter inside the measured window. Over the two measured transfers that added 1.5 times this
coupling to C_R, about 6 % of it. In the loop the same coupling moves charge in proportion to the change
of v2 in φ2, which averages out in the band and does not move the noise-transfer zero.

## Fix

v2 now steps 2 ns into φ1 of the first transfer of each pair, while B and M are held at vcmi, and the DAC
pair runs first with v2 at zero. The measured windows see a constant v2. The same cell then read 0.02650
at code 0, within 1 % of the capacitances, and the schematic agreed as before.

## Run

`signoff sim signoff/int1.toml int1_rho --corner typical` (extracted layout) before, and with
`--at all_codes=1` after.
