# Phase margin and second-integrator settling short with the bias cell's current

## Seen

With both OTAs biased from the bias cell instead of an ideal 10 uA, and one sizing for both integrators,
loop1 read 61.3 deg in the integration loop and 54.7 deg in the hold loop at fast_hot and -40 C, and
64.0 deg and 60.0 deg at fast_hot and 85 C, where at least 65 deg and 60 deg were wanted on the schematic.
The DC gain at slow_cold and 85 C was 64.03 dB against the 64 dB wanted. The second integrator settled its
0.2 V step to 0.44 % at slow_cold, where the trim budget needs 0.3 %.

## Cause

The bias cell's sink gives 6.2 uA at slow_cold and -40 C and 16.3 uA at fast_hot and 85 C, and every OTA
current follows it. The input pair works in moderate inversion, so its gm and the crossover follow the
current almost in proportion, while the output stage's gm, and with it the second pole, grows more slowly.
At fast_hot the crossover therefore comes closer to the second pole, most of all at -40 C. One sizing could
not give the first integrator's hold loop (feedback factor near 1, loaded by the second integrator's
sampling capacitors) that margin and still give the second integrator's phase-2 loop (feedback factor 0.3)
its speed at slow_cold, the lowest current.

## Fix

Two sizings of one core schematic, with the Miller capacitor, the input pair and the tail as parameters:

| | ota (first integrator) | ota2 (second integrator) |
|---|---|---|
| Miller capacitors | 8 um square, 97 fF | 7.5 um square, 86 fF |
| Input pair | 10 um by 0.4 um | 15 um by 0.3 um |
| Tail at 10 uA of bias | 60 uA | 80 uA |

The longer input pair gives ota about 1 dB more gain. The wider pair of ota2 lowers its gate-source voltage,
so its tail keeps its current at 1.08 V. A 10 um pair with the 80 uA tail put the second integrator's output
common mode 23 mV above vcm at slow_cold and 85 C in the cmkick bench, against 3 mV with 15 um.

With the fix, over typical, slow_cold and fast_hot at -40 C, 27 C and 85 C, loop1 reads at least 74.9 deg
in the integration loop and 65.0 deg in the hold loop (both at fast_hot and -40 C) and 65.1 dB of gain
(slow_cold, 85 C), loop2's worst loop reads 66.3 deg (hold, fast_hot, -40 C), settle1 reads 0.254 % and
0.287 % at slow_cold and -40 C and 85 C, and settle2 reads 0.231 % at slow_cold.

Tried on copies of the benches, all schematic:

| ota change | Integration loop, hold loop at fast_hot, -40 C |
|---|---|
| Miller 7.5 um square | 68.2 deg, 60.3 deg |
| Miller 8 um square | 74.8 deg, 65.8 deg |
| Nulling resistor 12 um or 8 um long, Miller 7 um | 60.6 deg and 60.0 deg, 54.7 deg and 53.3 deg |
| Input pair 0.5 um long | 61.1 deg, 52.3 deg |
| Output stage 90 fingers (450 uA) | 62.4 deg, 55.6 deg |

| ota2 change | settle2 at slow_cold | Hold loop at fast_hot, -40 C |
|---|---|---|
| Miller 6 um square | 0.05 % | 53.2 deg, common-mode hold loop 38.9 deg |
| Miller 6.5 um square | not run | 60.8 deg, common-mode hold loop 59.3 deg |
| Miller 6.75 um square | 0.29 % | 64.6 deg |
| Tail 70 uA | 0.29 % | 66.2 deg |
| Tail 80 uA | 0.20 % | 64.4 deg, common-mode hold loop 59.8 deg |
| Tail 80 uA, pair 15 um, Miller 7 um | 0.08 % | 59.5 deg |
| Tail 80 uA, pair 15 um, Miller 7.5 um (chosen) | 0.22 % | 66.1 deg |

## Run

The tried sizes come from copies of loop1, loop2, settle1, settle2 and cmkick run directly in ngspice with
the core's sizes as parameters (schematic). The figures of the fix come from signoff sim
signoff/snotrim.toml loop1 and loop2 at typical, slow_cold and fast_hot with --at temp=-40,85, settle1 at
slow_cold with --at temp=-40,85, and make settle2 (runs/settle2.txt), all on the schematic.
