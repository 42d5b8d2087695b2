# Output common mode 32 mV off at slow_cold and 85 C

## Seen

In the startup bench at slow_cold and 85 C the second integrator's output common mode sat 17 mV (end of one
phase) and 32.5 mV (end of the other) above vcm, so it never stayed within the 25 mV of the cmfb_startup row.
The OTA alone, in the reset configuration of ota_ac, read a mean error magnitude of 11.3 mV there; the signed
mean, added to the bench in this fix, read +2.5 mV at typical and -5.8 mV at fast_hot.

## Cause

The clocked output common mode is vcm plus the CMFB node's distance from vbref, and that distance is the
stage-1 current error divided by the steering transistor's transconductance. With 20 uA in Me, the tail's
current loss at 0.2 V of Vsd and the mirrors' drain-voltage errors moved the output common mode by 20 mV over
the corners, and the switching of the integrator added to it at the hot end.

## Tried

- Me three times wider at the same current (2.4 um, replica 2.3 um): in a scratch transient of the OTA alone
  with the clocks running (2 us, read at the end), 20 mV of spread fell to 6 mV, but with the
  clocks stopped the outputs sat at the new vbref of 0.44 V, which moved the OTA's operating point in ota_ac and
  cost it 2.6 dB of DC gain at typical and 85 C.
- Four times the steering current (Me 3.2 um at 80 uA): the common-mode loop crossed at 240 MHz with 48 deg at
  typical and did not settle within the ota_ac record.
- Two and a half times the steering current (Me 2 um at 50 uA, replica 1.52 um at 40 uA): the static error fell to
  -7.9 mV to +0.2 mV over the corners and the startup row was met at 1.27 us, but the common-mode loop in the
  second integrator's reset state kept 45.9 deg at fast_hot, so loop2's pm_deg missed its 60 deg.
- Sense capacitors cut from 19 fF to 7.5 fF instead: the continuous common-mode loop gain fell below one from
  0.9 MHz up, and ota_ac's margin routine read that crossing.

## Fix

Steering at 50 uA (Me 2 um, Mie 60 uA), replica at 40 uA (Mr 1.52 um, Mir 40 uA), and the CMFB node's
capacitor grown from 16 um to 25 um a side (387 fF to 941 fF), so that the larger transconductance is
divided back down and the continuous common-mode loop crosses about where it did before (98 MHz against
97 MHz in loop2's reset state at fast_hot). The switched capacitors still fix the DC level, so the static
error keeps its 2.5-fold cut. In ota_ac's static integration state the continuous common-mode loop now crosses unity near 5 MHz, where it
crossed at 71 MHz before (typical); there the switched capacitors hold the level from cycle to cycle.

With the fix, the six startup runs (three corners, -40 C and 85 C) are ready within 1.19 us to 1.60 us, the
slowest at slow_cold and 85 C, and loop2 keeps 68.6 deg at fast_hot. The typical tone read 54.7 dB, against
51.4 dB before the fix and 49.1 dB for the variant with the fast common-mode loop. The SNDR of one
1,094-cycle record moves by a few dB with small circuit changes (the ideal loop reads 52.9 dB), so none of
the variants was chosen on it.

## Run

signoff sim signoff/snotrim.toml ota_ac, startup, loop1, loop2, settle1 and tone, one corner at a time,
schematic, except the scratch transient named above. The figures after the fix are in runs/ota_ac.txt,
runs/ota_ac_temperatures.txt and the CI record (runs/ci.txt, runs/ci-values.csv).
