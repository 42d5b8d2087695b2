# Whole-macro runs too slow for CI

## Seen

The dc bench (168 cycles, 2.4 µs) took 17.7 minutes at typical with reltol 1e-4, about 7 minutes per
simulated microsecond, so the tone bench's 15.5 µs would have taken nearly two hours.

## Cause

Model evaluation takes about 90 % of the time. The macro has 604 PSP transistors (ctrl 162, int1_sc 102,
int2_sc 78, the two OTAs 106, clkgen 74, the comparators 58, bias 24), and a clock cycle needs about 86
time points with four to five Newton iterations each. Most of the points sit in the 2 ns after each clk
edge, where the phases, the comparators and the DAC drivers switch one after another.

## Fix

reltol 2e-3 with the default trtol and a 1 ns maximum step. The loop tolerates this. The dc bench gave
an output mean of 37/128 with these options and 38/128 with reltol 1e-4 (0.3 expected), both within the
row, and a 0.3 µs stretch of the tone deck needed 9,823 Newton iterations against 13,309 with reltol 1e-3.
The charge and settling benches keep reltol 1e-4, because they read microvolts.

The tone run still takes about an hour on a loaded machine, so CI misses its 30-minute aim. Fewer
transistors in ctrl and the DAC drivers would help.

## Run

`signoff sim signoff/snotrim.toml dc --corner typical` and `tone --corner typical` (schematic), and
0.3 µs copies of the tone deck with `rusage all`.
