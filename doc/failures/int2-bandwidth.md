# Second integrator's loop far too slow with the first-cut OTA

## Seen

The first OTA (0.43 mA, Miller 145 fF) gave the first integrator's phase-2 loop 187 MHz and 72 degrees at
typical, but the second integrator's phase-2 loop crossed at 72 MHz. Settling to 0.3 % in the 6.3 ns window
needs about 150 MHz.

## Cause

One cell serves both integrators. With Miller compensation the crossover is beta times gm1/Cm, and the second
integrator's phase-2 beta (0.3) is a third of the first integrator's hold beta (0.95), whose load is also the
heaviest. So the cell needs about 500 MHz of gain-bandwidth, and a second pole above 1 GHz with the first
integrator's hold load.

## Fix

Tail 60 uA, second stage 360 uA a side, Miller 85 fF with 2.6 kohm, about 0.85 mA for each OTA instead of 0.6.
The second integrator's phase-2 loop then crosses at 155 MHz at every corner with 89 to 97 degrees, and the
first integrator's hold loop keeps 61 degrees at fast_hot, its worst case. An indirect (cascode) compensation
into the stage-1 cascode source was tried; with only 20 uA in the cascode its zero sat near the crossover and
the hold loop peaked to 42 degrees, so it was dropped.

## Run

signoff sim signoff/snotrim.toml loop1 loop2 at typical, slow_cold and fast_hot, schematic.
