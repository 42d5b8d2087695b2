# Charge spread on the extracted int1_sc

## Seen

With int1_sc simulated from its layout (a configuration outside signoff/ that gives int1_sc its layout
key), the charge bench at typical read spread_pct = 13.1 % against the 0.2 % of row charge_spread, where
the schematic reads 0.097 %. In every resonator class the second transfer moved v1 by about 0.41 mV more
than the first, for example −3.91 mV against −3.50 mV at code 0. The layout as it was before the output
shorts were widened reads the same figures to the fourth digit. rho_code7 (0.02493) also falls off the
smooth run of the other codes.

## Cause

The bench steps v2 in phase 2, which puts the step inside the second transfer of each class while the
summing switches are closed. In the extraction the v2n wiring couples 0.10 fF to sumn, 0.13 fF to plate B
(bp) and 0.17 fF to M (mp), and v2p alike on the other side, so that step puts charge straight into C_I1.
With those six capacitors taken out of the extracted netlist the same run reads 4.8 %, and rho falls by
about 3.5 % at every code. The other 4.8 % is not traced yet.

## Fix

None yet, so charge_spread fails on the extracted int1_sc with or without the planted fault
tests/faults/b_plate_reset.patch (156.6 % with it). The coupling is also present in the modulator,
where v2 moves in phase 2 as well.

## Run

`signoff sim CONFIG charge --corner typical` with CONFIG a copy of signoff/snotrim.toml whose int1_sc has
`layout = "build/layout/{cell}.gds"` (extracted layout), on the layout before and after the output shorts
were widened and with the planted fault, and once more from the same run folder in ngspice with the six
capacitors removed.
