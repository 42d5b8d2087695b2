# Operating point failed on switched-capacitor nodes

## Seen

The charge bench stopped before its first time step: "Transient op failed, timestep too small" with trouble
at vrefp, at typical.

## Cause

Plates, summing nodes and the CMFB node connect only to capacitors and gates, so they have no DC level for
the operating point. With rshunt at 1 Tohm the Newton iteration still found no solution.

## Fix

`.option rshunt=1e10` in every transistor deck of the whole integrator or macro. The leakage it adds is the
same in every transfer, so it cancels in the charge bench's differences.

## Run

`signoff sim signoff/snotrim.toml charge --corner typical` (schematic), and an operating point of the same
deck in a scratch copy.
