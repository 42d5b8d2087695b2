# Tone run stopped at 2.05 µs

## Seen

The tone bench at typical stopped at 2.046 µs with "Timestep too small" at v2n, with reltol 1e-3, trtol 20 and
the default abstol and vntol. The same deck with another stop time, or with reltol 1e-4, ran through.

## Cause

At the rising clk edge that ends phi2, the 16 µm summing switches of the second integrator inject about
0.15 V of common mode into its summing nodes, and the comparators start to regenerate on v2 at the same
moment. The Newton iteration failed to converge there with the tight absolute tolerances.

## Fix

abstol 1e-10 and vntol 1e-5 in the whole-macro decks (tone, dc, startup). The run then passed the same edge.
The injection itself stays, and it is common mode.

## Run

`signoff sim signoff/snotrim.toml tone --corner typical` (schematic), and copies of its deck with other
options, each stopped at 2.3 µs.
