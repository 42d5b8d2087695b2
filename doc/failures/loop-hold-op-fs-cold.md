# Loop bench hold state without gain at fs, 1.08 V and -40 C

## Seen

In the first record of the crossed corners (runs/crossed.txt, schematic), loop1 at fs_1v08_cold printed no
pm_hold_deg. The hold state's differential loop gain peaked at 0.00106 and its common-mode loop gain at 0.0162,
while the integration state of the same run read 77.8 degrees and settle1 at that crossing converted normally
(0.22 %).

## Cause

The operating point of the hold state failed in dynamic gmin, true gmin and source stepping, and ngspice fell
back to a transient operating point. That point is no DC solution. The summing nodes sat at -0.115 V although
1 GH inductors tie them to vcmi (0.324 V), the input pair was cut off with its tail at vdda, and both outputs
sat at 30 mV with the output stage in triode. So the OTA had no gain, but only in the static bench. With the
same netlist and the summing nodes started at vcmi, the point converges in dynamic gmin stepping with v1 at
0.525 V, which is the state that the clocked circuit is in.

The failure came from the netlist of that record, with 24 um summing switches and 2 um and 4 um output
shorts in both integrators. The present netlist (8 um summing switches, wider output shorts) converges
without the fallback, so the bench would have passed by luck and could fail again after any change.

## Fix

loop1 starts the operating point with .nodeset at vcmi on the four summing nodes. It also runs an operating
point in each state and checks that every summing node sits within 1 mV of vcmi, which holds in any true DC
solution. Otherwise it prints an error, which voids the run instead of letting the post script read a loop
gain from a false point.

## Run

The netlist of the record was rebuilt in a scratch copy of the run folder of
`signoff sim benches/crossed.toml loop1 --corner fs_1v08_cold`, schematic. Without the nodeset the check
printed "a summing node sits 0.438566 V from vcmi" in the hold state. With it every state converged without
the fallback, and the hold loop read 74.6 degrees and the integration loop 77.8 degrees as in the record.
The present netlist reads 74.4 degrees in hold and 79.3 degrees in integration with and without the nodeset.
