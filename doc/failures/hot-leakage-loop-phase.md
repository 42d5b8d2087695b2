# Loop gain phase rose at the low end at fast_hot

## Seen

At fast_hot the differential loop gain of both benches read 51 to 63 degrees at 1 kHz and rose to its plateau
only near 10 kHz, so the margin code refused the loop as not being negative feedback.

## Cause

At 85 C and the fast corner, the off reset and summing switches leak a few nS into the summing nodes. Below a
few kHz that conductance, not the capacitors, sets the feedback factor, which adds phase lead at the low end of
the sweep.

## Fix

The sign of a loop is judged where its gain peaks, not at the first frequency. The phase margin itself does not
change.

## Run

signoff sim signoff/snotrim.toml loop1 loop2 --corner fast_hot, schematic.
