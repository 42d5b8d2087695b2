# Charge meter readings scattered by 0.2 %

## Seen

On the schematic, `int1_rho` with every code gave steps of 2.78 %, 2.78 %, 2.47 %, 2.47 %, 2.16 %, 2.16 %
and 2.16 %, in equal pairs, where the capacitances give a smooth fall from 2.83 % to 2.05 %. Each rho was
off by up to 0.2 %, a tenth of a code.

## Cause

The operating point left each meter capacitor at about 11 V, the nanoampere of leakage through the
ammeter times rshunt (10 GΩ). A transfer moves a few femtocoulombs, a few millivolts on the meter, and
the simulator's relative tolerance on an 11 V node is about a millivolt. A tighter reltol (1e-5) moved
the readings by as much again without settling them.

## Fix

The meters start from `.ic v(qp)=0 v(qn)=0`. The schematic steps now fall smoothly, 3.22 %, 3.07 %,
2.85 %, 2.76 %, 2.54 %, 2.44 % and 2.28 % at typical (with C3 at 13 units by then).

## Run

`signoff sim signoff/int1.toml int1_rho --corner typical --at all_codes=1 --schematic` before, the same
deck in ngspice with reltol 1e-5, and `make int1_rho` after.
