# Clocked output common mode 25 mV off at slow_cold

## Seen

With the clocks running, the outputs settled at 0.625 V at slow_cold, 25 mV above vcm, while typical read
0.616 V and fast_hot 0.610 V.

## Cause

The output common mode is vcm plus the difference between the CMFB node and vbref. That difference is the
current error of the stage-1 balance divided by the CMFB transconductance. At 1.08 V the tail keeps only 0.17 V
to 0.2 V of Vsd and gives 7 % less than its mirror ratio, and the loads ran at a drain voltage other than their
reference's.

## Fix

The loads are mirrored from a reference whose drain is held by a cascode as theirs are, the steering current
was raised to 20 uA with three times the reference's gain, and the replica Mr is 5 % narrower than Me, so that
vbref sits about 10 mV high. The clocked common mode is now 0.602 V at typical, 0.613 V at slow_cold and
0.594 V at fast_hot.

## Run

Scratch transient of the OTA alone, 2 us with the 70.4 MHz phases, 0.3 pF a side, schematic, three corners.
