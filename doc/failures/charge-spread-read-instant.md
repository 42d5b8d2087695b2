# Charge spread under mismatch: the read instant (third attempt)

## Seen

Row trim_spread (ours, at most 0.2 % at every seed) still missed after the step-breakpoint fix
(doc/failures/charge-spread-step-breakpoint.md). In the CI run of a fresh clone recorded in runs/ci.txt,
5 of the 24 seeds missed: 0.471 % at slow_cold seed 8, 0.444 % at slow_cold seed 3, 0.325 % at fast_hot
seed 5, 0.227 % at typical seed 4 and 0.218 % at slow_cold seed 4 (extracted ota and int1_sc).

## What was tried

Two causes were left open by the second attempt: the linear interpolation of v1 between the saved time
points at the read, and the read itself, at 0.45 of the period, where v1 is still recovering.

**Interpolation.** The record's time points repeat in every cycle; around the read they sit at 0.438 and
0.479 of the period, so v1 at 0.45 was interpolated across 580 ps. A copy of the trim bench's charge deck
with one more pulse source, whose corner lies on the read instant in every cycle, put a time point
there. Run in a scratch folder on the CI run's own deck, header and netlist:

| Seed | spread, as the bench | spread, time point on the read |
|---|---|---|
| slow_cold seed 8 | 0.471 % | 0.452 % |
| fast_hot seed 5 | 0.325 % | 0.421 % |

So the interpolation is not the cause.

**Read instant.** snotrim.transfer reads v1 at a fixed fraction of the period (HOLD) for a1, rho and the
spread. With HOLD set to each value below, read_charge was run again on the 24 charge records of that
CI run (no new simulation). Worst seed at each corner:

| HOLD | typical | slow_cold | fast_hot | seeds above 0.2 % |
|---|---|---|---|---|
| 0.40 | 0.364 % | 0.513 % | 0.202 % | 12 |
| 0.43 | 0.295 % | 0.581 % | 0.160 % | 8 |
| 0.45 (the bench) | 0.227 % | 0.471 % | 0.325 % | 5 |
| 0.47 | 0.157 % | 0.335 % | 0.325 % | 3 |
| 0.48 | 0.125 % | 0.272 % | 0.326 % | 4 |
| 0.49 | 0.110 % | 0.497 % | 0.380 % | 6 |

At fast_hot the phase edges reach v1 from about 0.515 of the period, at typical from 0.52 and at
slow_cold from 0.53. No read instant meets the row at every seed. At fast_hot seed 5 the spread jumps from
0.085 % to 0.325 % between 0.43 and 0.45. There the transfers that end with a v2 step move by ±8.4 µV
between the two reads and the others by less than 0.2 µV: the direct coupling that code 0's third
transfer gives (2.75e-4 V/V at 0.43, 2.83e-4 at 0.45) no longer fits the steps of the other direction. So
the kick that a v2 step puts on the summing nodes in phase 1 is still settling at the read, and it settles
differently after a step up and after a step down.

## Outcome

The bench was not changed: no read instant closes the row, and moving it to the best one on these records
would be a choice made on the records it is judged on. trim_spread stays in signoff/pending with its
worst figure, 0.471 % at slow_cold seed 8, after three recorded attempts (this note and the two before
it). What would remove the rest is a v2 step that the T-network sees but the summing nodes do not, or a
charge reading that does not rest on the hold loop's settling, and neither was built in this attempt.
