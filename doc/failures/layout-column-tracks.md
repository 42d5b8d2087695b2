# Column tracks loaded the summing node and M

## Seen

The first drawn int1_sc dropped both plates of every capacitor unit onto vertical M4 tracks, six or nine of
them under each array column, which then ran down or up to the switch bands. Its extraction put 70.5 fF
between sumn and outp (7 % of C_I1, in parallel with it) and 127 fF on M, where the schematic assumed 2 fF
of wiring.

## Cause

Tracks of different nets ran side by side 0.29 µm apart over the whole height of each array, about 0.08 fF
per µm each, and under the plates of other nets. In the small array M ran next to vcmi in every column.

## Fix

Rows now share their plate nets. In the big array each C_I1 row joins its top plates (sumn) on a TopMetal1
strip that leaves through the gap above the row to a TopMetal1 spine, and its bottom plates (outp) on one
M4 strip under the row. In the small array the rows with M on the top plates join them on TopMetal1 and the
rows with M on the bottom plates merge their Metal5, and both reach a Metal5 spine outside the array. The
same extraction now gives 12.7 fF between sumn and outp, of which 6.9 fF is the edge fringe that every
62.5 fF unit has (0.43 fF each, C_S1's units alike), and 47 fF on M.

## Run

`signoff extract signoff/int1.toml int1_sc` (extracted layout, Magic's capacitance), before and after.
