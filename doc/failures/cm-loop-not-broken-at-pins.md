# Common-mode loop gain read at the OTA pins was meaningless

## Seen

loop1 at typical, with common-mode injection at the OTA output pins, read a loop gain of 0.005 at 1 kHz with
174 degrees of phase, and no crossover. Breaking at the CMFB node instead gave a loop that started at 180 degrees
(gain 184) in the integration and hold states.

## Cause

The CMFB senses the OTA's own output pins, so a break between the OTA and its network leaves the CMFB loop
closed and measures only the tiny loop through the input pair. There is a second common-mode loop, from the
outputs through the integrating capacitors to the floating summing nodes and back through the input pair's
common mode, which is positive feedback with a gain above one while the CMFB is open. A break at the CMFB node
leaves that loop closed, so the measured return ratio carries a right-half-plane pole.

## Fix

The OTA schematic is two halves, ota_core and ota_cmfb, joined only at the top level. The loop benches place the
halves themselves and break after the output stage and before the CMFB sense, where both common-mode loops and
the differential loop pass. A test checks that the benches join the halves exactly as cells/ota.sch does.

## Run

signoff sim signoff/snotrim.toml loop1 --corner typical, schematic, with the first two break points.
