# Start-up stops at the trim pin on the drawn cells

## Seen

In the first CI run with ota and int1_sc simulated from their layouts, the start-up bench at fast_hot and
−40 °C stopped at 0.599 µs with "timestep too small ... trouble with node trim2", so rows bias_startup and
cmfb_startup had no figure there (runs/ci.txt). The other five start-up runs and the same bench on the
schematic ran.

## Cause

The bench held the static trim pins through 50 Ω and nothing else. With int1_sc drawn, trim2 carries only
its wiring's small coupling capacitances, to nodes that move during the supply ramp, so the node had a time
constant of well under a picosecond, and the step control gave up there.

## Fix

Each trim pin gets 1 pF to ground in the bench, the load of a tester's driver.

## Run

`signoff sim signoff/snotrim.toml startup --corner fast_hot --at temp=-40` after the change (extracted ota
and int1_sc): the run completes, with 18.6 µA of bias (bias_startup, 5 µA to 50 µA) and the common mode
ready at 1.27 µs (cmfb_startup, at most 2 µs). The other corners were not run again.
