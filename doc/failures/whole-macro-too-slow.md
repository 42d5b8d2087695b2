# Whole-macro runs too slow for CI

## Seen

The dc bench (168 cycles, 2.4 µs) took 17.7 minutes at typical, about 7 minutes per simulated microsecond.
The tone bench's 15.5 µs would have taken nearly two hours.

## Cause

Model evaluation took 90 % of the time (about 600 PSP transistors, four Newton iterations a time point) and
each cycle has about ten groups of clock edges, each resolved in small steps. Loosening reltol to 1e-3 halved
the time points, and trtol 20 cut them further.

## Fix

reltol 1e-3 and trtol 20 in the whole-macro decks. The dc bench gave the same 160 output codes as with reltol
1e-4 (mean 0.29688 in both) in a third of the time. The charge and settling benches keep reltol 1e-4 or
tighter, because they read microvolts.

## Run

`signoff sim signoff/snotrim.toml dc --corner typical` (schematic) and copies of its deck with other options.
