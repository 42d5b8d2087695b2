# Charge bench spread after the DAC transfers

## Seen

The first one-transient charge deck ran the DAC transfers first and the codes after them. Its spread read
0.44 %, against the 0.2 % of row charge_spread. Every pair of equal resonator transfers agreed within 2.3 µV
except the first v2 = +V transfer of code 0, which differed from the second by 15 µV on 3.5 mV.

## Cause

That transfer came straight after a DAC transfer that had moved v1 by 128 mV. A settling tail of 0.012 % of
that step was still in v1 when the next transfer was read, and on a resonator transfer it is 0.4 %.

## Fix

The codes come first and the DAC transfers last, where a tail of the same size is 0.01 % of the step. The
first transfer of code 0 follows a resonator transfer with v2 at -V, like the first of every other code. The
spread then reads 0.02 % to 0.03 % at typical.

## Run

`signoff sim signoff/snotrim.toml charge --corner typical` (schematic), before and after the change of order.
