# Reset left the integrators at the OTA's open-loop offset

## Seen

In the reset bench at typical with mismatch, v1 left reset at +383 mV, +294 mV and -99 mV and v2 at
-397 mV, -100 mV and -409 mV for seeds 1 to 3, against 20 mV that the trim transfers allow.

## Cause

Reset ties both summing nodes to vcmi and shorts each OTA's outputs, so the OTA runs open loop. Its input
offset, times the first stage's gain, drives the output stage's current into the output short of a few
kilohms, and C_I keeps that voltage when reset ends. The OTA's offset then adds to it.

## Fix

Each OTA shorts its first-stage outputs (xp to xn, a 4 um NMOS) in reset, which collapses the open-loop
gain. With a 1 um short, v1 read 30, 6.6 and -1.7 mV and v2 -19, -25 and -17 mV for the same seeds, and a
4 um short took seed 1's v2 from -19 to -6 mV. What is left is the output stage's own mismatch current
through the output short, which no first-stage short can reach, so seed 2's v2 stayed at -23 mV with a
4 um or an 8 um short. The output shorts of int1_sc and int2_sc are therefore four times wider now (8 um
NMOS and 16 um PMOS at L = 0.3 um). The reset bench reads v1 and v2 as reset ends, where
the outputs are still shorted and the value is the charge that C_I keeps. With the old 2 um and 4 um output
shorts it read up to 31 mV over seeds 1 to 8 (v2 at seed 5). With the wider ones it reads 4.2 mV at most
for v1 and 7.0 mV for v2 (seed 5), so row reset_residual is met. At the end of the next phase 1, where each
OTA's offset has joined in, v1 reads 8.6 mV at most and v2 20.1 mV (seed 5).

## Run

signoff sim signoff/snotrim.toml reset --corner typical --samples 8 -j 2 (schematic), before and after the
output shorts were widened. The seeds 1 to 3 figures before the fix come from copies of the deck run directly
in ngspice.
