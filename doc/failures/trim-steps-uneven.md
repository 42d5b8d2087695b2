# Trim steps uneven, and the codes off centre

## Seen

The first charge runs, with 0.5 µm trim switches for every bit and an ideal amplifier in a development deck,
gave rho steps of 1.7 % for bit 0 and 3.3 % from code 3 to code 4. With switches scaled to 0.5, 1 and 2 µm the
steps shrank to 1.7 % and the design value fell near code 1.

## Cause

A bit that is off ties its capacitor's far plate to M through an on switch, so the junctions and channel of
both its switches load M. That parasitic comes and goes with the bit and takes part of each step. With equal
switches it took the same absolute amount from every bit, which made the MSB step the largest. Wide switches
took a third of each step.

## Fix

The trim switches are 0.15, 0.3 and 0.6 µm, near minimum and scaled with their bits, so every bit loses the
same small share. The resonator's 4 fF unit is 1.585 µm square instead of 1.58 µm, which raises rho by 0.55 %
and puts the design value between codes 3 and 4.

## Run

`signoff sim signoff/snotrim.toml charge --corner typical` (schematic), with the OTA: code 3 reads
rho = 0.026325 (+1.6 %) and code 4 reads 0.025730 (-0.7 %), against the design 0.02592.
