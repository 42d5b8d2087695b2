# Trim step too small on the drawn cell

## Seen

With M on the top plates, C1 = C2 = 8 units and C3 grown until the design rho sat inside the trim, the
drawn int1_sc stepped 1.75 % of the design rho from code 3 to code 4 at typical, well under the 2.3 % that
the trim is laid out for.

## Cause

A step is the trim unit over everything on M, and for a given rho that sum grows with C1·C2. On the drawn
cell every C1 and C2 unit couples 0.6 fF to 0.8 fF more to M than its MIM, mostly because the TopMetal1
strip of M crosses the Metal5 margin of each bottom plate, and M carries about 25 fF of wiring to vss and
vcmi that the schematic does not have. A trim unit, on the other hand, gives up about a tenth of its 4 fF
to its switches. So the sum on M had to grow, and each code moved less.

## Fix

C2 went from 8 to 6 units (24 fF), which brings the sum on M down by a quarter for the same rho, and C3
was sized again to 13 units. The step from code 3 to code 4 is now 2.22 % at typical, 2.27 % at
slow_cold and 2.16 % at fast_hot.

## Run

`signoff sim signoff/int1.toml int1_rho --corner typical` (extracted layout) with C2 at 8 units and C3 at
21 units, and `make int1_rho` with C2 at 6 units and C3 at 13 units.
