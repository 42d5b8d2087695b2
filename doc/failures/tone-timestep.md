# Whole-macro runs stopped with "timestep too small"

## Seen

The tone bench at typical stopped with "Timestep too small" at 2.05 µs (node v2n), and after a first fix at
10.97 µs (plate A of the resonator). Copies of the deck with other tolerances stopped at 0.19 µs (vrefp)
and 3.14 µs (vrefn). Each run stopped at the same time when it was repeated, but any change to the options
or to the circuit moved the failure somewhere else.

## Cause

All of these decks ran with trtol = 20, which we had set to save time points. Saving every node of the
0.19 µs failure showed the last accepted steps: 120 ps each, in the middle of the edge group that follows
the rising clk edge, with the comparator outputs and the clock generator's delay nodes moving by 0.7 V in
a single step. The truncation-error check, loosened twentyfold, let these steps through. The next step's
Newton iteration then started far from the solution and failed, and the step was cut down to 1e-21 s,
where the charge currents are lost in rounding and no step converges.

## Fix

The whole-macro decks (tone, dc, startup) run with the default trtol and reltol = 2e-3, abstol = 1e-10,
vntol = 1e-5 and a 1 ns maximum step. The looser reltol pays for the tighter truncation check, so a run
costs about as many Newton iterations as before.

The tone's SNDR agrees across the options that run through: 51.4 dB with these options (71 minutes) and
51.1 dB with reltol 1e-3 (94 minutes), against 52.9 dB for the ideal loop on the same stimulus. With trtol 20
two runs that got through gave 50.8 dB, and 44.4 dB when a 0.1 fF shunt was added to every node, which is
below the worst of 2,000 ideal-loop draws over ±0.5 % of amplitude and ±3° of phase (47.5 dB in
runs/stimulus.txt, from `make stimulus`). We take that spread as the
error of the loose step control, and keep trtol at its default.

## Run

`signoff sim signoff/snotrim.toml tone --corner typical` (schematic) and copies of its deck with other
options. The 0.19 µs failure was kept with `.save all` and `write` after the aborted `tran`.
