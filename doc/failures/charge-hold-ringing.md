# Charge and int2 transfers read off by the step control

## Seen

With every code and the DAC in one transient, the charge deck at typical read a1 0.13 % high at reltol 3e-4
and 0.036 % high at reltol 1e-4, against the same deck at reltol 1e-5 with 20 ps steps. At 1e-4 it cost 3.5
CPU-minutes, more than the whole trim bench may spend. The second integrator's deck read a2 = 1.99746 at
3e-4 and 1.99658 at 1e-4, against 1.99530 with 20 ps steps and 1.99532 at reltol 1e-6 with 10 ps steps.

## Cause

The outputs are read late in the hold phase, where nothing switches and the step grows to about 1 ns. After
a DAC transfer the coarse runs still moved by 0.5 mV at 0.3 T into the hold phase and by 0.1 mV at 0.45 T,
where the fine run was flat from 0.3 T on. Gear's numerical transient decays more slowly than the circuit.
The second integrator settles less completely, and there the settling tail late in phi2 was also taken in
long steps.

## Fix

A pulse source on a node of its own (vhold) puts four breakpoints between 0.30 T and 0.40 T of every cycle,
and the int2 deck has a second one (vtail) between 0.80 T and 0.90 T. Each breakpoint restarts the step
small and at first order. With them the charge deck at reltol 5e-4 reads rho and a1 within 0.03 % of the
fine run at typical (rho within 0.04 % and a1 within 0.06 % at slow_cold), and the int2 deck at 3e-4 reads
a2 within 0.01 % at typical and 0.03 % at slow_cold. A vtail group in the charge deck changed nothing there.
The trim bench then costs 2.5 to 2.7 CPU-minutes a run.

## Run

`signoff sim` at typical and slow_cold on scratch copies of benches/charge.sp and benches/int2_transfer.sp
with the tolerances above (schematic, int1_sc without its wire estimates).
