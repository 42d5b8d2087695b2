# Clock generator operating point failed at slow_cold

## Seen

At slow_cold the clkgen bench stopped at time zero: gmin stepping and source stepping both failed, ngspice
reported "Timestep too small; initial timepoint" at xdut.clk_i, and no figure was printed. Typical and
fast_hot converged. An earlier version with 0 V sources in the feedback paths failed the same way.

## Cause

The two NOR gates and their drivers form a latch closed through long inverters. From a flat start at ss and
-40 C every gate sits near threshold with high gain, and the Newton iteration does not find the one state that
clk low allows. Small changes (a wire load removed, a pass gate replaced) made it converge or fail, so it was
not a device problem.

## Fix

The cell carries `.nodeset v(a1)=0 v(fb1)=0`, the state with clk low. A nodeset is only a first guess, and the
bench also converges when clk starts high. The 0 V sources were removed from the loop.

## Run

signoff sim signoff/snotrim.toml clkgen --corner slow_cold, schematic.
