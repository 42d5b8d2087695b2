# Charge spread under mismatch follows v1's level

## Seen

With the drawn ota and int1_sc and mismatch, the trim bench read trim_spread (at most 0.2 % at every seed)
as 0.12 % to 0.33 % at typical, 0.19 % to 1.05 % at slow_cold and 0.10 % to 0.54 % at fast_hot. With
nominal matching the charge bench read 0.142 %, 0.137 % and 0.253 % at the same corners. The worst classes
were the −V classes, whose second transfer is corrected for the direct coupling of a −V to +V step of v2,
and their spread grew from code 0 to code 7. Its sign followed the sign of v1's level. v1 sat at up to
100 mV after reset at slow_cold and drifted by up to 2 mV a cycle with the OTA's offset charge.

## Cause

It is the bench. A scratch copy of the deck gave codes 0 and 3 four transfers of each sign, so that two
transfers in the middle of each class have no v2 step on either side. At slow_cold seeds 1 and 2 those two
agreed within 1.8 µV (0.05 % of the 3.5 mV signal), so the T-network keeps no memory. The first transfer of
each class, which follows a step, differed from them by 2 to 6 µV, with the sign of v1's level and the same
sign after a step up and after a step down. The last transfer, which contains the step, carried the same
error with the other sign. Taken out, both step directions gave the same coupling (about 225 µV/V at seed 1).
The analysis took code 0's third transfer as the coupling, so in the −V classes the error was counted three
times and in the +V classes once.

An error that is even in the step and scales with v1 comes from the step control, not from the circuit. v1
is still recovering from the second integrator's sampling capacitors when it is read at 0.45 of the period,
and that tail is proportional to v1. The v2 step is a breakpoint, and Gear restarts small and at first
order after it, so the tail was integrated one way in the cycles with a step and another way in the rest.
The same breakpoints in every cycle brought the first transfers of the scratch deck within 1.3 µV of the
second at seed 1 and 0.8 µV at seed 2, and a 70 ps maximum step within 3.1 µV at seed 1.

| Scratch deck, slow_cold seed 1 | second minus first transfer | coupling, steps down | coupling, step up | CPU, 2 seeds |
|---|---|---|---|---|
| as the bench | 1.9 to 5.7 µV | 223.1 and 221.2 µV/V | 230.0 µV/V | 162 s |
| 70 ps maximum step | −3.1 to 1.0 µV | 227.5 and 226.2 µV/V | 224.9 µV/V | 248 s |
| reltol 1e-4 | −1.0 to 3.3 µV | 225.5 and 224.6 µV/V | 227.8 µV/V | 316 s |
| breakpoints at step_at in every cycle | −1.3 to 1.2 µV | 226.2 and 224.0 µV/V | 225.1 µV/V | 176 s |

The whole deck with the breakpoints alone still read 0.40 % at seed 2. The first +V transfers after reset
drifted by 10 µV a cycle there, which put 8 µV/V of error into the coupling and from it into every −V
class. Which node drifts was not traced. The transfers from cycle 7 on showed no drift.

## Fix

A pulse source on a node of its own (vmark) puts a breakpoint at step_at and 100 ps later in every cycle.
v2 now rests at zero through cycle 4, and code 0 starts at cycle 5 with first_cycle at 6. The transfers at
zero belong to no class. One run is 42.5 periods long instead of 39.5.

| spread_pct, seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| typical, before | 0.260 % | 0.223 % | 0.137 % | 0.165 % | 0.255 % | 0.120 % | 0.335 % | 0.218 % |
| typical, after | 0.142 % | 0.137 % | 0.129 % | 0.227 % | 0.090 % | 0.057 % | 0.097 % | 0.168 % |
| slow_cold, before | 0.543 % | 0.452 % | 1.050 % | 0.412 % | 0.187 % | 0.450 % | 0.536 % | 0.924 % |
| slow_cold, after | 0.154 % | 0.177 % | 0.444 % | 0.218 % | 0.146 % | 0.144 % | 0.141 % | 0.471 % |

rho_direct now varies by 5e-6 over the seeds at either corner, against 2.6e-5 before at slow_cold.

| Charge bench, nominal matching | spread_pct | rho_code0 | rho_code7 | a1 |
|---|---|---|---|---|
| typical, before | 0.142 % | 0.028162 | 0.024079 | 0.24919 |
| typical, after | 0.055 % | 0.028137 | 0.024075 | 0.24919 |
| fast_hot, before | 0.253 % | 0.028428 | 0.024412 | 0.24882 |
| fast_hot, after | 0.106 % | 0.028375 | 0.024403 | 0.24882 |

The planted fault tests/faults/b_plate_reset.patch reads 208.5 % at typical with int1_sc extracted. A run
costs about 15 % more CPU. With two runs at a time, the nominal run at typical took 154 s before and 177 s
after, and the mismatch runs took 173 s a seed at typical and 169 s at slow_cold.

This does not close trim_spread. Four of the sixteen seeds above still miss, against twelve before, and
fast_hot with mismatch has not been run since the change.
At slow_cold seeds 3 and 8, where v1 goes furthest from zero (seed 3 reaches 180 mV by code 7), the
first-to-last difference still grows with v1's level, by about 6e-5 of it, and has the same sign in both
classes, so it looks like what is left of the same step-control error. At typical seed 4 the −V classes,
whose last transfer holds a step up, read 6.5 µV against 1.5 µV for the +V classes at every code. We have
not run these seeds with a shorter maximum step.

## Run

Before, `make trim` (trim bench at typical, slow_cold and fast_hot, 8 seeds, drawn ota with its fingers
merged and drawn int1_sc). The scratch decks and the fixed deck ran through a configuration outside signoff/
that includes signoff/snotrim.toml and adds a bench with a mismatch row, as `signoff sim CONFIG BENCH
--corner CORNER --samples 8 -j 2` (2 seeds for the scratch decks). Nominal figures are from `signoff sim
signoff/snotrim.toml charge --corner CORNER`, and the planted fault ran at typical on a copy of the
project with the patch applied and int1_sc extracted (the ota from its schematic).
