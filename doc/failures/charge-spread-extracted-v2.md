# Charge spread on the extracted int1_sc

## Seen

With int1_sc simulated from its layout (a configuration outside signoff/ that gives int1_sc its layout
key), the charge bench at typical read spread_pct = 13.1 % against the 0.2 % of row charge_spread, where
the schematic reads 0.097 %. In every resonator class the second transfer moved v1 by about 0.41 mV more
than the first, for example −3.91 mV against −3.50 mV at code 0. The layout as it was before the output
shorts were widened reads the same figures to the fourth digit. rho_code7 (0.02493) also falls off the
smooth run of the other codes. With the planted fault tests/faults/b_plate_reset.patch the spread read
156.6 %. With the summing switches at 8 µm the bench still reads 13.1 %.

## Cause

The bench stepped v2 in phase 2, which put the step inside the second transfer of each class while the
summing switches were closed. In the extraction the v2n wiring couples 0.10 fF to sumn, 0.13 fF to plate B
(bp) and 0.17 fF to M (mp), and v2p alike on the other side, so that step put charge straight into C_I1.
With those six capacitors taken out of the extracted netlist the same run read 4.8 %, and rho fell by
about 3.5 % at every code.

That charge is not memory of the T-network. It follows the change of v2, so in the loop it is a
derivative of v2 that the band hardly sees, and it belongs in neither the memory check nor rho.

We first tried to step v2 in phase 1 between two reads of v1 (0.33 and 0.46 of the period), so that the
step fell outside every transfer. That does not work, because v1 is not settled early in phase 1. It
still moves by 0.22 % of its own value between 0.33 and 0.46 of the period as it recovers from the
second integrator's sampling capacitors, and the spread read 0.21 % on the schematic and 0.47 % extracted
at typical (both with the 24 µm summing switches of that time). A later first read leaves no room for v1
to ring out after the step. The extracted hold loop rings for about 0.1 of a period after it, and reads
at 0.49 and 0.355 of the period still gave 0.18 %.

## Fix

v2 now steps at 0.15 of the period, early in phase 1, while B and M are held at vcmi, so only the
summing nodes take the step's charge. v1 is read at 0.45 of the period as before, and the DAC transfers
are measured as before. Code 0 starts one cycle early, so its +V class has three transfers. Its last
two both follow a +V transfer, and only the last ends with a step. Their difference is the direct
coupling per volt of v2 step, and the analysis takes it out of every transfer that ends with a step
before it computes rho and the spread. The bench prints it as rho_direct, in units of rho.

| Charge bench, int1_sc | Corner | spread_pct | rho_code0 | rho_code7 | rho_direct | a1 |
|---|---|---|---|---|---|---|
| extracted, step in phase 2 | typical | 13.1 % | 0.02978 | 0.02489 | | 0.24918 |
| extracted | typical | 0.0042 % | 0.02812 | 0.02407 | −0.00100 | 0.24917 |
| extracted | slow_cold | 0.130 % | 0.02794 | 0.02381 | −0.00091 | 0.24984 |
| extracted | fast_hot | 0.017 % | 0.02836 | 0.02440 | −0.00110 | 0.24879 |
| schematic | typical | 0.0036 % | 0.02738 | 0.02240 | 0.000001 | 0.24969 |
| schematic | slow_cold | 0.103 % | 0.02735 | 0.02231 | 0.000001 | 0.25030 |
| schematic | fast_hot | 0.011 % | 0.02742 | 0.02251 | 0.000001 | 0.24934 |
| extracted, planted fault | typical | 171 % | 0.02592 | 0.02489 | 0.00158 | 0.24891 |
| schematic, planted fault | typical | 140 % | 0.03094 | 0.02771 | 0.00426 | 0.24932 |

a1 is the same as with the step in phase 2 to the fourth digit, and the planted fault is still caught.

The extracted rho now agrees with the charge meter of the drawn network (int1_rho, 0.02815 and 0.02409 at
codes 0 and 7), and code 7 is back on the smooth run. The direct coupling is about −3.5 % of rho, or
0.25 mV of v1 per volt of v2 step. That is more than the 0.10 fF to each summing node gives alone, so more
of the drawn wiring couples v2 to the summing nodes in phase 1. With it taken out, the resonator
transfers of one sign agree within 1 µV. The 4.8 % that was left with the six capacitors removed is
therefore not memory either, and it does not come back with the step in phase 1. Which wiring carried it
in phase 2 was not traced.

At slow_cold the worst class is the DAC's up level, whose first and last transfers differ by 0.13 %
extracted (0.10 % on the schematic), while the resonator classes agree within 0.03 %. The second up
transfer follows a 128 mV DAC transfer, and v1 is still recovering from it at 0.45 of the period. Read at
0.48 of the period, the same extracted record gives 0.067 %. We left the read where it is because it sets
a1.

One run costs one more cycle than before, 39.5 periods in all. Started together at typical on the
schematic, on a machine shared with other runs, the deck before and after the change took 140.1 s and
143.6 s of CPU for the whole `signoff sim`, about 2.5 % more. An earlier run of the new deck at the same
corner, with less beside it, took 107.4 s.

## Run

`signoff sim CONFIG charge --corner CORNER` with CONFIG a copy of signoff/snotrim.toml whose int1_sc has
`layout = "build/layout/{cell}.gds"` (extracted layout). Before the change at typical, with the 24 µm and
the 8 µm summing switches, and once in ngspice with the six capacitors removed. After it at typical,
slow_cold and fast_hot, extracted and on the schematic, and at typical on a copy of the project with the
planted fault applied, extracted and on the schematic. The reads at 0.33 and 0.46 of the period were run
at typical, extracted and on the schematic, and the other read points come from the same records.
