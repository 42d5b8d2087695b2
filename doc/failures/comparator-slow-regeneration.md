# Comparator too slow at slow_cold

## Seen

The first sizing decided a 1 mV input in 1.15 ns to 1.5 ns at slow_cold (ss, 1.08 V, -40 C). Both outputs fell
together to about 0.55 V and stayed there for half a nanosecond before they parted.

## Cause

At 0.55 V on their gates and near 0 V on their sources, the minimum-length regenerative NMOS are barely on at
ss and -40 C (about 3 uA per um), and the PMOS pair at 0.53 V of gate drive is no stronger. The latch gain
around its balance point was small.

## Fix

The regenerative NMOS are 3 um by 0.3 um. At 0.3 um this kit's NMOS carries four times the current of a
0.13 um device near 0.5 V at ss and -40 C. The NAND latch was made larger as well. The decision at slow_cold
is now 0.98 ns.

## Run

Scratch transients of one comparator at slow_cold over the regenerative pair's width and length, then
signoff sim signoff/snotrim.toml comparator --corner slow_cold, schematic.
