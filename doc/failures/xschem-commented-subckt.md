# xschem wrote the OTA as a commented subcircuit

## Seen

The netlist rule gave `**.subckt ota ...` and `**.ends`, both commented out, and a hierarchical symbol from
cells/ came out as `IS MISSING`.

## Cause

xschem 3.4.7 knows the variable top_is_subckt, not top_subckt, and the kit's xschemrc puts only the kit's and
xschem's own folders on the symbol path.

## Fix

The rule sets top_is_subckt and appends cells/ to XSCHEM_LIBRARY_PATH, and fails when the netlist names a
missing symbol. build/cells/ota.spice also depends on the two halves' schematics and symbols.

## Run

`make netlists`, xschem 3.4.7 with the kit's xschemrc.
