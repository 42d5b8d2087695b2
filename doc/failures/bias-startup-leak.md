# Bias start-up branch drew a microampere while running

## Seen

With a single 0.15 um by 10 um PMOS as the start-up pull-up, the branch still drew 1.06 uA at fast_hot and
-40 C with the reference running, about 2 % of the block's supply current.

## Cause

The pull-up's gate is on vss, so it conducts whatever the reference does, and at ff and -40 C its current is
highest.

## Fix

Two such PMOS in series. The branch now draws 0.15 uA to 0.53 uA over the corners and both temperature ends,
and the reference still starts from a forced zero-current state within 5.3 ns.

## Run

signoff sim signoff/snotrim.toml bias --corner fast_hot --at temp=-40,85, schematic.
