# Common-mode loop refused at slow_cold and -40 C

## Seen

With the bias cell in the loop benches, loop1 and loop2 at slow_cold and -40 C stopped in loop_post with
"common-mode loop in integration: the loop gain has -51 degrees at its peak (1e+03 Hz)", and the bench
printed no figure at all, its differential margins and the gain included.

## Cause

The CMFB keepers are tens of gigaohms at ss and -40 C, so the static common-mode loop has two poles below
the 1 kHz start of the sweep. Its gain is 95 dB at 1 kHz and still falls there at about 15 dB a decade, and
its phase of -50 degrees is the phase of that fall, not a swapped sign. The margin routine judged the sign
from the phase at the peak alone, which holds only where the peak is flat.

## Fix

margin() takes off the phase that the local slope accounts for, 90 degrees for every 20 dB a decade (Bode's
gain-phase relation), before it judges the sign at the peak. A peak inside the sweep is flat, so nothing
changes there, and a loop with a swapped sign still reads near 180 degrees. With the final sizings, loop1's
common-mode loops at slow_cold and -40 C read 136, 127, 106 and 139 degrees in the integration, hold and
two reset states, and loop2's 142, 118, 110 and 144 degrees. loop_post also judges each loop on its own, prints every figure
that it can and names the loop that it cannot, and a missing or garbled run still stops it. Tests cover a
loop with two poles below the sweep, read with its true margin and refused with its sign swapped, and a
run with one loop that cannot be judged.

## Run

signoff sim signoff/snotrim.toml loop1 loop2 --corner slow_cold, schematic, and the same runs read again
with the changed routine.
