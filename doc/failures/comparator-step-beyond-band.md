# Comparator bench stepped onto the wrong side of the trip at ff, 1.32 V and -40 C

## Seen

In the first record of the crossed corners (runs/crossed.txt, schematic), the comparator bench at ff_1v32_cold
found no falling edge of hi after the latch rose (measure qf), so decision_ns and the figures after it were
not printed. Every other crossing ran.

## Cause

The second run of the bench places one decision 1 mV beyond the band in which the slow ramps flipped, each
way. At ff_1v32_cold the ramps flipped at 136.85 mV going up and 136.00 mV going down, so the falling step
went to 135.00 mV. The comparator decided high there, so hi stayed high and qf had nothing to find.

Static steps from the same bench show that the comparator decides every time and has no memory of the
direction of its last decision. After four decisions at 125 mV and after four at 150 mV alike, it decided low
at 134.5 mV and high at 135.0 mV. The flip points of the ramps are the issue. Each is the first decision to
change in a long run of decisions near the threshold, and at this corner they scatter by about 2 mV around
the trip of a lone step.
With a 0.1 ns time step in place of 0.5 ns, the rising ramp flipped at 132.99 mV, below the static trip,
and the falling one at 135.99 mV. That scatter is within the 5 mV offset budget and the ±125 mV thresholds,
so the cell stays as it is.

## Fix

The bench tries 1 mV beyond the band first and widens the step to 2 mV, 3 mV and 5 mV until the rising step
makes hi rise and the falling step makes it fall. It prints the step that it used as overdrive_mv. Where 1 mV
works, the figures are those of the old bench. At ff_1v32_cold the bench now uses 2 mV and reads a decision
time of 0.390 ns. At typical, slow_cold and fast_hot it still uses 1 mV and reads 0.558 ns, 0.976 ns and
0.469 ns, the same as before.

## Run

Scratch transients of the bench's second run at ff_1v32_cold over the step level (134.0 mV to 137.0 mV in
0.5 mV steps, after low and after high decisions) and of its first run with a 0.1 ns step, then
`signoff sim benches/crossed.toml comparator --corner ff_1v32_cold` and
`signoff sim signoff/snotrim.toml comparator --corner typical,slow_cold,fast_hot -j 2`, schematic.
