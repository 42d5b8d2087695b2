# Charge bench read rho 3 % low

## Seen

On ideal stand-ins of known rho (tests/cases/rho_standin.sp, rho = 0.029257 at code 0), the first
int1_rho read 0.028316, 3.2 % low, and its DAC branch 123.3 fF a side instead of 125 fF.

## Cause

Each transfer reaches the held summing node as a spike of about 10 ps. The bench measured charge with
`meas integ` on the saved ammeter current, which integrates between the simulator's saved points and
misses part of every spike.

## Fix

Each ammeter's current now charges 1 pF inside the simulation, and the bench reads the charge from that
node's voltage. The stand-ins read 0.029281 (+0.08 %) and 124.9 fF, and tests/test_rho_bench.py holds the
bench to them. The extracted figures in doc/design.md are from the fixed bench.

## Run

ngspice on benches/int1_rho.sp with the stand-ins, as tests/test_rho_bench.py runs it, before and after.
