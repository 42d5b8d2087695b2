# Non-overlap gap spread twice the allowed range

## Seen

With a feedback loop of minimum-length gates (NOR, two inverters and the 150 fF drivers) the gap between the
phases was 0.21 ns at fast_hot and 0.51 ns at slow_cold, against the specification's 0.25 ns to 0.5 ns. Adding
delay only moved both ends up.

## Cause

A minimum-length gate is 2.1 to 2.5 times slower at ss, 1.08 V and -40 C than at ff, 1.32 V and 85 C in this
kit, and the gap was made only of such gates. At 0.5 um the same inverter spreads 1.26 times, because the longer
device's threshold is lower and moves less with process.

## Fix

The loop closes through each driver's first inverter and one inverter 0.85 um long, and the 150 fF drivers sit
outside it, so only their rise and fall difference enters the gap. The gap is now 0.30 ns at fast_hot, 0.35 ns
at typical and 0.44 ns at slow_cold. Away from the three corners it still leaves the range: 0.55 ns at ss,
1.08 V and 85 C, and 0.23 ns at ff, 1.32 V and -40 C.

## Run

Scratch sweeps of the loop lengths at the three corners, then signoff sim signoff/snotrim.toml clkgen at
typical, slow_cold and fast_hot, schematic. The two off-corner figures come from the same deck with the
temperature changed.
