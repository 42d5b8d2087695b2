# a1 moves with the switch supply

## Seen

The trim bench read the first integrator's a1 as 0.25027 at slow_cold and 0.24796 at fast_hot (nominal
matching, schematic), so the effective a1·a2 went from +0.59 % to −0.49 % of 1/2. That spread of 1.07 % is
wider than the 0.6 % window of row a1a2_effective, and scaling C_I2 can only centre it. a1 was also higher
at the slow corner, which is the wrong way round for a settling loss.

## Cause

We ran the charge bench at typical with one factor of the corners changed at a time (schematic, nominal
matching).

| Change from typical | a1 | Against typical |
|---|---|---|
| none | 0.24881 | |
| passives wcs, passives bcs | 0.24884, 0.24876 | +0.01 %, −0.02 % |
| process ss, process ff | 0.24880, 0.24885 | −0.01 %, +0.02 % |
| −40 °C, 85 °C | 0.24892, 0.24876 | +0.04 %, −0.02 % |
| vdda and vddd at 1.08 V, at 1.32 V | 0.24963, 0.24781 | +0.33 %, −0.40 % |
| vddd alone at 1.32 V | 0.24778 | −0.41 % |

Only vddd matters, so neither a fixed capacitance beside C_S1 or C_I1 nor the OTA's gain or settling is
behind it. The waveforms show where it happens. v1 is flat at the end of φ2 and then moves before it is
held in φ1, by +0.45 mV after an up transfer and −0.50 mV after a down transfer at typical, by +0.92 mV
and −0.94 mV at fast_hot, and by about −0.16 mV and +0.15 mV at slow_cold. After a middle-level transfer
it does not move. At fast_hot nearly all of that charge arrives while the summing switches (rps, rns) open,
before the DAC switches let go of the plates.

So part of the summing switch's channel and overlap charge lands on the summing node by DAC level. The
share depends on whether the plates behind C_S1 are held by the PMOS to vrefp or by the NMOS to vrefn, and
the charge grows with vddd, which drives the switch's gate. The result is a DAC gain error with the sign of
the level, and the bench reads it as a1 because it measures a1 on the DAC branch. The resonator branch has
no DAC level and stays put (ρ·a1 at code 0 moves by 0.07 % between 1.08 V and 1.32 V).

Changing the switch sizes confirms the source. With vdda and vddd at 1.08 V and at 1.32 V (typical
otherwise), a1 read:

| int1_sc | a1 at 1.08 V | a1 at 1.32 V | Difference |
|---|---|---|---|
| as it is (rps, rns 24 µm) | 0.24963 | 0.24781 | 0.73 % |
| NMOS DAC switches 20 µm | 0.24898 | 0.24723 | 0.70 % |
| PMOS DAC switches 32 µm | 0.24949 | 0.24724 | 0.90 % |
| rps, rns 12 µm | 0.24978 | 0.24900 | 0.31 % |

Wider DAC switches did not balance the split. They lowered a1 at both supplies, so we dropped the idea of
matched DAC switches. Halving the summing switches cut the supply term by more than half.

A smaller term comes from the bench. The charge bench reads v1 at 0.45 of the period, and at slow_cold v1
is still recovering there from the kick of the second integrator's sampling capacitors, which hold the last
DAC level. Read at 0.48 and 0.49 of the period, the same record gives a1 = 0.24993 and 0.24989 instead of
0.25025. Read earlier, the error grows fast, and a read at 0.33 of the period gives 0.2539 at slow_cold
with the fix below. The second integrator samples v1 only when φ1d falls, so a read late in φ1 is what the
loop sees.

## Fix

rps and rns go from 24 µm to 8 µm. They then carry a third of the charge, and the settling of the largest
step stays where it was. The trim bench reads, with nominal matching:

| int1_sc | Corner | a1 | a2 | a1·a2 error |
|---|---|---|---|---|
| rps, rns 24 µm | slow_cold | 0.25027 | 2.0095 | +0.586 % |
| rps, rns 24 µm | fast_hot | 0.24796 | 2.0066 | −0.488 % |
| rps, rns 12 µm | slow_cold | 0.25030 | 2.0088 | +0.559 % |
| rps, rns 12 µm | typical | 0.24946 | 2.0117 | +0.366 % |
| rps, rns 12 µm | fast_hot | 0.24892 | 2.0052 | −0.176 % |
| rps, rns 8 µm | slow_cold | 0.25031 | 2.0088 | +0.563 % |
| rps, rns 8 µm | typical | 0.24969 | 2.0117 | +0.458 % |
| rps, rns 8 µm | fast_hot | 0.24934 | 2.0052 | −0.008 % |

| settle1, slow_cold, error_pct | −40 °C | 85 °C |
|---|---|---|
| rps, rns 24 µm | 0.254 % | 0.286 % |
| rps, rns 12 µm | 0.253 % | 0.272 % |
| rps, rns 8 µm | 0.255 % | 0.273 % |

With 8 µm switches the corners span 0.57 %, so C_I2 must grow by about 0.28 % to centre them, which
leaves little margin at either end. The first-to-last spread of the transfers stays at 0.10 % at
slow_cold, 0.014 % at typical and 0.021 % at fast_hot. With both reads of v1 at 0.48 of the period, the
same records give a1 = 0.25000, 0.24969 and 0.24934 at slow_cold, typical and fast_hot, so a1 alone then
spans 0.27 %.

## Run

The charge bench through `signoff sim` on a configuration that includes signoff/snotrim.toml and adds the
one-factor corners, and with `--corner typical --at vddd=1.32`. The trim bench with `--samples 0` at
typical, slow_cold and fast_hot, and settle1 with `--corner slow_cold --at temp=-40,85`. All on the
schematic.
