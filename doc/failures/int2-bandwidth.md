# Second integrator's loop far too slow with the first-cut OTA

## Seen

The first OTA (0.43 mA, Miller 145 fF) gave the first integrator's phase-2 loop 187 MHz and 72 degrees at
typical, but the second integrator's phase-2 loop crossed at 72 MHz. Settling to 0.3 % in the 6.3 ns window
needs about 150 MHz.

## Cause

One cell serves both integrators. With Miller compensation the crossover is beta times gm1/Cm, and the second
integrator's phase-2 beta (0.3) is a third of the first integrator's hold beta (0.95), whose load is also the
heaviest. So the cell needs about 550 MHz of gain-bandwidth, with its second pole above 1 GHz under the first
integrator's hold load.

## Fix

Tail 60 uA, second stage 360 uA a side, Miller 75 fF with 2.6 kohm, about 0.85 mA for each OTA instead of 0.6.
The second integrator's phase-2 loop crosses at 177 to 180 MHz, and a 0.2 V step settles to 0.28 % at
slow_cold, 0.15 % at typical and 0.09 % at fast_hot. The price is the first integrator's hold loop, 55.6 degrees
at fast_hot. Miller 85 fF gave that loop 61 degrees but left 0.63 % of the step at slow_cold; 55 fF settled to
0.02 % but took the first integrator's phase-2 loop down to 48 degrees at fast_hot. More current does not help:
20 % more in both stages with 15 % more bandwidth left the hold loop at 55 degrees. An indirect (cascode)
compensation into the stage-1 cascode source was also tried; with 20 uA in the cascode its zero sat near the
crossover and the hold loop peaked to 42 degrees, so it was dropped.

## Run

signoff sim signoff/snotrim.toml loop1 loop2 at typical, slow_cold and fast_hot, schematic. The settling figures
come from a scratch transient of the OTA with int2_sc, ideal non-overlapping phases, reset for 40 cycles and then
one step with phase 2 held for 60 ns, compared at the end of the ordinary phase 2; they are not a project bench.
