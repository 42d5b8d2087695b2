# Drawn OTA's first-stage outputs cost the hold margin

## Seen

The first drawn ota passed DRC and LVS, but loop1 with the extracted ota and the extracted int1_sc read
58.7° in the hold loop at fast_hot and −40 °C, where the schematic read 65.0° and the plan asks 60° of
every loop at both temperature ends. The integration loop read 68.1° against 74.9°. The extraction put
17.9 fF of wiring on xp and 43.2 fF on outp, where the schematic estimates 3 fF and 5 fF.

## Cause

xp drives the output stage's gate, so its capacitance lowers the second pole about four times as much per
femtofarad as the output's does. On the schematic (64.3° at that point, int1_sc's output reset shorts
having grown meanwhile) with the estimates raised to the extracted totals, xp alone cost 3.0° and outp
1.7°. An extracted ota with its Miller capacitors already moved, but with every wiring capacitance of xp
and xn taken out of the netlist, read 64.6° beside a schematic int1_sc, as much as the schematic itself, so
nearly all that the drawn ota lost sat on xp and xn. In the first layout the Miller capacitors stood
11 µm outside the input quad, so each of the three M2 tracks of xp ran that much further, and the pair
devices had their drains on the outer strips, which gave xp two strips a device.

## Fix

The layout changes below were measured one after another, each with DRC and LVS clean.

| Change | xp wiring | outp wiring | Hold margin, fast_hot, −40 °C |
|---|---|---|---|
| First layout | 17.9 fF | 43.2 fF | 58.7° |
| Miller capacitors beside the quad, xp on the pair's middle strips, outp on the output devices' inner strips | 14.0 fF | 40.3 fF | 59.3° |
| Empty slots beside the xp and xn tracks, sense columns 6.5 µm from the output columns | 13.4 fF | 39.4 fF | 59.4° |
| xp and xn tracks next to the loads' row | 12.9 fF | 39.4 fF | 59.5° |

A version with both pair rows facing one band shortened the xp column by 13 µm, but the tail drops of the
two rows then ran beside the xp drops, and xp lost only 0.14 fF, so it was not kept. What is left on xp is
mostly the Miller capacitor's bottom plate, the M1 strips of the devices and the M3 column between the
loads and the quad.

int1_sc changed twice during these steps. Its output reset shorts became four times wider between the
first and the second step, and its summing switches grew to 8 µm after the last one. With both changes the
schematic reads 64.5° at fast_hot and −40 °C, the drawn ota beside a schematic int1_sc 62.5°, and both
drawn 59.6°, so the drawn ota costs 2.1° and the drawn int1_sc 2.8°. The hold loop thus still falls 0.4°
short at this one point. Row ota_hold_margin, which runs at the corners' own temperatures, reads 63.9° at
fast_hot and 85 °C.

The extracted netlist of the last layout with 8.5 µm Miller capacitors instead of 8 µm (110 fF instead of
97 fF) read 64.9° in the hold loop at fast_hot and −40 °C and settled to 0.367 % instead of 0.353 % at
slow_cold and −40 °C (int1_sc before its summing switches grew). That would restore the margin, but it is a
change of the OTA's sizing on the schematic and was not made.

## Run

`signoff sim` on a copy of signoff/snotrim.toml that gives ota and int1_sc their layout key, loop1 at
fast_hot and −40 °C (extracted ota and int1_sc), and the same copy with int1_sc as a schematic. The
estimate runs used the schematic with Cwxp and Cwxn, or Cwoutp and Cwoutn, raised to the extracted totals.
Wiring figures are from `signoff extract signoff/int1.toml ota`.
