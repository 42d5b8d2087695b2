# Integrators kept integrating in reset

## Seen

In the settle1 bench at slow_cold, v1 grew by about 0.07 V a cycle while reset was still asserted, with the
input at 0.35 V. The first transfer after reset then started from 0.2 V instead of zero.

## Cause

Reset ties each summing node to vcmi through a 2 µm switch and shorts the outputs together. The phase-2
summing switches kept closing, and the OTA still held its summing nodes as a virtual ground through C_I. The
transferred charge therefore went into C_I rather than through the reset switch, and the OTA overpowered the
short across its outputs.

## Fix

The summing switches of both networks are driven by phi2 AND NOT reset (one NOR gate each), so no charge
reaches the summing nodes in reset. The summing nodes sit at vcmi, the outputs are shorted, and the CMFB
holds vcm.

## Run

`signoff sim signoff/snotrim.toml settle1 --corner slow_cold` (schematic), v1 read once a cycle in a copy of
the deck.
