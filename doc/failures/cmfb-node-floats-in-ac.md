# Switched-capacitor CMFB node floats in a static AC bench

## Seen

With the clocks held at static levels, the OTA's operating point had no definite CMFB node. Without a DC path
the node took whatever the junction leakage gave it (0.53 V at typical in phase 1, 0.60 V at fast_hot), and
the outputs sat at a rail (40 mV at typical and fast_hot), so no loop gain could be taken from that point.

## Cause

Every element on the CMFB node is a capacitor or a gate. Its charge is set by the switching, which an AC
analysis does not have, so the node is undefined in DC. A weak keeper did not help at first: two diode-connected
0.15u/2u PMOS from each output to the node were weaker than the simulator's junction gmin.

## Fix

The CMFB half of the cell has a keeper of five 0.15u/10u PMOS in series from each output to the node, gate at
vss, some tens of Mohm. Clocked, the switched capacitors are about 20 times stronger, so the keeper moves the
output common mode by a few mV. With the clocks stopped it closes the CM loop at DC with the outputs near vbref
(0.59 V at typical, 0.64 V at slow_cold, 0.53 V at fast_hot) instead of vcm, so the static operating point of
the loop benches is off by up to 70 mV from the clocked one. The steering device is sized so that vbref sits
near vcm to keep that offset small.

## Run

Scratch decks of the OTA alone, schematic, typical, slow_cold and fast_hot, phases held static, `op`.
