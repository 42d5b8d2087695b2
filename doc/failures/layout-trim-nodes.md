# Trim codes out of order after extraction

## Seen

`int1_rho` on the extracted int1_sc read rho = 0.0302, 0.0277, 0.0278 and 0.0279 at codes 0, 3, 4 and 7
(with its first charge meter, see rho-meter.md), while the schematic stepped evenly from 0.0284 to 0.0243.

## Cause

The trim units sat in common centroid in the middle of the small array, and their drops to S2 ran 1 µm
apart between the columns. That coupled t1p to t2p by 10.7 fF and t0p to t1p by 7.1 fF. A trim node rests
on M while its bit is off and on vcmi while it is on, so the coupling between two trim nodes loads M only
when their bits differ, and each trim node's own wiring loads M whenever its bit is off, which cancels part
of its step (see trim-steps-uneven.md for the same effect of the switches).

## Fix

The trim units fill the two A rows next to the switch row, each bit on one rail and one drop a column from
the next, and the trim switches sit at the seam end of the lower row right above their drops. The trim
nodes now carry 5.6 fF (t0p), 6.0 fF (t1p) and 7.0 fF (t2p) of wiring and fringe, and couple to each other
by 0.5 fF at most. The codes are in order again (0.0326, 0.0312, 0.0308 and 0.0297 at typical), but the
wiring is not scaled with the bits as the switches are, so bit 0 keeps only part of its step.

## Run

`signoff sim signoff/int1.toml int1_rho --corner typical` (extracted layout), before and after.
