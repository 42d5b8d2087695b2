# Loop bench operating point failed at slow_cold

## Seen

At slow_cold the integration state's operating point failed in gmin and source stepping, and ngspice fell back
to a transient operating point. That point left the summing nodes at 0.92 V instead of vcmi (0.324 V) and v1 at
the rail, and loop2 read an integration crossover of 88 MHz with 116 degrees, both wrong.

## Cause

In phase 2 several plates float in DC (the T-network middle node, the CMFB node, trim plates), and the 1 GH
inductors on the summing nodes are invisible to a transient operating point, which stops long before they
settle. With only junction gmin on the floating plates the Newton iteration did not converge.

## Fix

The loop decks set rshunt to 10 Gohm (1 Tohm was not enough at slow_cold). It is 1.6 % of the admittance of
1 pF at 1 kHz and negligible at the crossovers. Every state at every corner now converges without the fallback,
and signoff prints no note about a transient operating point.

## Run

signoff sim signoff/snotrim.toml loop2 --corner slow_cold, schematic.
