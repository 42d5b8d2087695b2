# snotrim

snotrim is a hard macro for IHP SG13G2: a second-order, discrete-time delta-sigma modulator with a
three-level quantizer for the baseband receive path of a broadband radio. It samples at 70.4 MHz with an
oversampling ratio of 16 over a 2.2 MHz band. A small resonator feedback g1 from the second integrator into
the first moves the noise-transfer zero from DC to 1.27 MHz, and a 3-bit trim of g1 lets a tester put that
zero back after mismatch and wiring have moved it.

```
             +-------- g1 (T-network, trim[2:0]) ---------+
             |                                            |
 inp/inn --(+)--> INT1 (1/4) --(+)--> INT2 (x2) ---+--> comparators hi, lo --> ctrl --> dout[1:0]
             ^                 ^                   |        (thresholds vthp, vthn)    |
             |                 |                   v                                   |
             +------- three-level DAC (vrefp, vrefn) <-------- up / down --------------+
```

Each block is one file in cells/. The OTA is an xschem schematic, the rest are SPICE subcircuits on the
kit's sg13_lv transistors, MIM capacitors and rppd resistors. The first integrator's OTA (ota) and its
switch and capacitor network (int1_sc) are also drawn, by Magic Tcl scripts in layout/, and the sign-off
simulates both from their extracted layouts. doc/blocks.md lists the ports and the signals between blocks,
doc/design.md explains the design, and doc/design_review.rst keeps the reviews with the test that covers
each finding.

## Results

The tables give each row with its worst figure over the corners, temperatures and seeds that the row
names, its margin to the limit and the netlist it ran on, from the CI run of a fresh clone (runs/ci.txt).
runs/ci-values.csv and runs/ci-values-int1.csv are copies of the figures tables that `signoff run` wrote
for the two configurations. "extracted ota, int1_sc" means that those two came from their layouts and every
other block from its schematic. Rows of the project's own are marked (ours), and signoff/pending lists every
row that is not met, with its reason.

signoff/snotrim.toml, the whole modulator and its blocks:

| Row | Limit | Worst figure | At | Margin | Source |
|---|---|---|---|---|---|
| g1_untrimmed (stretch) | none (printed) | −2.54 % to +0.15 % | slow_cold sample 3, fast_hot sample 8 |  | extracted ota, int1_sc |
| ota_dc_gain | ≥ 60 dB | 65.69 dB | fast_hot | +5.69 dB | extracted ota, int1_sc |
| ota_phase_margin | ≥ 60 deg | 77.91 deg | fast_hot | +17.9 deg | extracted ota, int1_sc |
| int1_settling | ≤ 0.5 % | 0.3453 % | slow_cold temp=-40 | +0.155 % | extracted ota, int1_sc |
| dc_mean_error | ≤ 0.02 FS | 0.00312 FS | typical | +0.0169 FS | extracted ota, int1_sc |
| tone_sndr_typical | ≥ 48 dB | 48.08 dB | typical | +0.076 dB | extracted ota, int1_sc |
| analog_power | ≤ 6 mW | 2.373 mW | typical | +3.63 mW | extracted ota, int1_sc |
| ota2_phase_margin | ≥ 60 deg | 68.25 deg | fast_hot | +8.25 deg | extracted ota, int1_sc |
| bias_startup | 5 to 50 µA | 12.17 µA to 30.90 µA | slow_cold temp=-40, fast_hot temp=85 | +7.17 µA | extracted ota, int1_sc |
| cmfb_startup | ≤ 2 µs | 1.600 µs | slow_cold temp=85 | +0.40 µs | extracted ota, int1_sc |
| charge_spread (ours) | ≤ 0.2 % | 0.1528 % | slow_cold | +0.0472 % | extracted ota, int1_sc |
| trim_spread (ours) | ≤ 0.2 % | 0.4705 % | slow_cold sample 8 | −0.271 % (unmet) | extracted ota, int1_sc |
| a1a2_effective (ours) | −0.3 to 0.3 % | −0.2511 % to +0.2344 % | fast_hot and typical, mean of 8 samples | +0.0489 % | extracted ota, int1_sc |
| ota_phase_margin_fast_ends (ours) | ≥ 60 deg | 74.74 deg | fast_hot temp=-40 | +14.7 deg | extracted ota, int1_sc |
| ota_hold_margin (ours) | ≥ 60 deg | 68.65 deg | fast_hot | +8.65 deg | extracted ota, int1_sc |
| reset_residual (ours) | ≤ 20 mV | 6.672 mV | typical sample 7 | +13.3 mV | extracted ota, int1_sc |
| cmfb_kick_recovery (ours) | ≤ 3 cycles | 0 cycles | slow_cold temp=-40 and 85 | +3 cycles | extracted ota, int1_sc |

signoff/int1.toml, the drawn first integrator (its own rows, ours):

| Row | Limit | Worst figure | At | Margin | Source |
|---|---|---|---|---|---|
| rho_trim_reach | 14.3 to 85.7 % | 43.7 % to 52.8 % | slow_cold, fast_hot | +29.4 % | extracted int1_sc alone |
| drawn_dc_gain | ≥ 60 dB | 65.68 dB | fast_hot | +5.68 dB | extracted ota (per finger), int1_sc; counted as schematic |
| drawn_phase_margin | ≥ 60 deg | 73.15 deg | fast_hot | +13.2 deg | extracted ota (per finger), int1_sc; counted as schematic |
| drawn_hold_margin | ≥ 60 deg | 63.92 deg | fast_hot | +3.92 deg | extracted ota (per finger), int1_sc; counted as schematic |

signoff labels every figure of signoff/snotrim.toml "schematic", because each bench holds blocks that are not
drawn; ota and int1_sc in them were simulated from their extracted layouts (the run's notes name the other
blocks as simulated from SPICE). In signoff/int1.toml the charge meter of rho_trim_reach holds int1_sc alone
and drives its gates itself, so signoff counts that row as met on the layout. The three drawn_* rows read
inside their limits, but loop1 also holds bias, int1_drive, ota2, int2_sc and the comparators, so signoff
counts them as schematic and they stand in signoff/pending. Both configurations end SIGNOFF OPEN: everything
that fails is on the pending list.

The tone row's 48.08 dB leaves 0.08 dB. It comes from one 1,024-sample record, whose SNDR moves by a few dB
with small circuit changes (54.7 dB on the schematic in an earlier CI run, 52.9 dB for the ideal loop).
trim_spread is unmet after three recorded attempts (doc/failures/charge-spread-extracted-v2.md,
doc/failures/charge-spread-step-breakpoint.md, doc/failures/charge-spread-read-instant.md) and stays
printed as unmet with its best figure.

The main configuration simulates the OTA with its extracted fingers merged into the schematic's
multi-finger devices, which reads about 4.7° more phase margin at fast_hot than Magic's per-finger netlist
(doc/design.md, "Layout"). signoff/int1.toml judges the drawn cells' DC gain and both loop margins on the
per-finger netlist. The rows of the model, the trim search, the logic and the flow print nothing, because
those parts are not built.

The crossings of the ranges (`make crossed`, runs/crossed.txt, outside CI, on the extracted ota and int1_sc)
ran each block's shortest bench at ss 1.08 V 85 °C, ff 1.32 V −40 °C, ff 1.08 V 85 °C, sf and fs at 1.08 V
−40 °C, ss with bcs passives and ff with wcs passives. Every row that those benches measure met there, the
least figures being ota_dc_gain 62.15 dB (ff 1.08 V 85 °C), ota_hold_margin 64.21 deg and
ota2_phase_margin 64.98 deg (ff 1.32 V −40 °C) and int1_settling 0.345 %. ctrl's 232 checks passed at every
crossing, and the comparators, clock generator, bias and vcmgen printed all their figures, with no failed
measure. An earlier run on
the schematic failed twice, both times in a bench (doc/failures/loop-hold-op-fs-cold.md,
doc/failures/comparator-step-beyond-band.md).

## Layout

| int1_sc, 25,324 µm² | ota, 8,902 µm² |
|---|---|
| ![int1_sc](doc/layout-int1_sc.png) | ![ota](doc/layout-ota.png) |

Both cells pass the kit's KLayout DRC with no violation and match their schematics in LVS, and the planted
layout fault (tests/faults/trim_drop_column.patch, the one-unit trim drop put in the two-unit drop's column) fails LVS, in
signoff/int1.toml of the CI run (runs/ci.txt). int1_sc holds C_S1 and C_I1 in one common-centroid array of 62.5 fF units and the
resonator's 4 fF units (C1, C2, C3 and the trim of both sides) in a second one, each ringed by dummies. The
OTA's input pair is a cross-quad in its own well, and the Miller capacitors sit beside it so that the
first-stage outputs stay short. `make layout` builds the GDS into build/layout from the scripts, and
`make layout_png` draws the pictures. doc/design.md ("Layout") gives the extracted wiring and what each
cell costs the loop.

## Trim codes

The trim bench runs on the drawn ota and int1_sc at each corner over 8 mismatch seeds. The table gives the
mean of the seeds and their range, from the CI run of a fresh clone (extracted). The design value
ρ = 0.02592 lies between codes 3 and 4, 45 % of the way at typical, near code 3 at slow_cold and at code 4
at fast_hot.

| Code | ρ at typical | ρ at slow_cold | ρ at fast_hot |
|---|---|---|---|
| 0 | 0.02814 (0.02805 to 0.02822) | 0.02797 (0.02785 to 0.02807) | 0.02837 (0.02828 to 0.02846) |
| 1 | 0.02743 (0.02735 to 0.02752) | 0.02725 (0.02714 to 0.02735) | 0.02767 (0.02759 to 0.02776) |
| 2 | 0.02680 (0.02671 to 0.02689) | 0.02660 (0.02649 to 0.02669) | 0.02706 (0.02698 to 0.02715) |
| 3 | 0.02617 (0.02608 to 0.02626) | 0.02596 (0.02585 to 0.02605) | 0.02644 (0.02636 to 0.02653) |
| 4 | 0.02559 (0.02551 to 0.02567) | 0.02537 (0.02526 to 0.02544) | 0.02588 (0.02580 to 0.02596) |
| 5 | 0.02507 (0.02499 to 0.02515) | 0.02483 (0.02473 to 0.02491) | 0.02537 (0.02529 to 0.02545) |
| 6 | 0.02455 (0.02447 to 0.02463) | 0.02430 (0.02420 to 0.02437) | 0.02487 (0.02478 to 0.02494) |
| 7 | 0.02407 (0.02399 to 0.02414) | 0.02381 (0.02370 to 0.02390) | 0.02440 (0.02431 to 0.02447) |
| a1 | 0.24921 (0.24896 to 0.24937) | 0.24954 (0.24920 to 0.25001) | 0.24884 (0.24860 to 0.24901) |
| a2 | 2.0110 (2.0068 to 2.0148) | 2.0080 (2.0027 to 2.0130) | 2.0043 (1.9984 to 2.0073) |
| effective a1·a2 against 1/2 | +0.234 % (+0.026 to +0.399) | +0.217 % (−0.184 to +0.408) | −0.251 % (−0.540 to −0.075) |
| g1 at code 4, untrimmed | −1.26 % (−1.59 to −0.97) | −2.14 % (−2.54 to −1.85) | −0.15 % (−0.46 to +0.15) |
| first-to-last spread | 0.131 % (0.057 to 0.227) | 0.237 % (0.141 to 0.471) | 0.151 % (0.077 to 0.325) |

The trim bench also prints ρ/2 and ρ·a1·a2 at every code (g1_codeN, g1_effective_codeN). The search that
picks a code from the modulator's spectra comes with the model, so sndr_trimmed and g1_trimmed_error print
nothing yet. A trim-bench run took 1.3 CPU-minutes on average in that CI run (1.15 for the charge deck, 0.19 for
the second integrator's transfer, with eight runs sharing the machine), at most 1.5. The plan budgets 6 for a
run that also holds the model's block runs and the search, which are not built.

## Running it

Two commands set up a fresh machine and run the main job, the whole modulator converting a -6 dBFS tone at
the typical corner, and then every test and the sign-off:

    make setup tone
    make setup ci

`make setup` installs the Python packages that the project imports into build/venv. `make tone` runs the
tone bench at typical and prints its SNDR and power. `make ci` is the test command that `.ci/run` calls: the
unit tests, the layouts and the OTA's merged extraction, then `signoff run signoff/snotrim.toml` and
`signoff run signoff/int1.toml`, whole. The last CI run of a fresh clone took 32 minutes of wall time and 135 CPU-minutes on 8 cores
(runs/ci.txt, from the shell's time of the whole run, with nothing else on the machine), with the spec stage at
28 minutes, the tone run leading it and taking 28 minutes of wall time (from its run folder's file times),
and the fault stages at 78 s and 6 s. Both configurations ended SIGNOFF OPEN. The plan budgets 110 minutes
and 560 CPU-minutes. The CI run before this one gave the same figures in 100 minutes and 380 CPU-minutes,
its tone run alone 76 minutes; why it was slower was not looked into. Each bench's CPU-minutes are not all
recorded yet (signoff/pending, ci-time).

The project needs these tools, which the machine image provides: ngspice, xschem, Magic, KLayout, the IHP
SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off command. `signoff run` builds nothing. It simulates
the benches at the typical, slow and fast corners, compares the project's copy of the locked limits with the
lock where one sits beside the project, runs DRC, LVS and extraction on the drawn cells, plants the faults
and judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which CI prints.

Other make targets record runs in runs/ outside CI: `make trim` (charge bench at every corner and the trim
bench over its seeds), `make crossed` (each block's shortest bench at crossings of the ranges),
`make int1_rho` (the drawn network's charge meter at every code), and the block characterisations
(`make ota_ac`, `settle2`, `switches`, `comparator`, `clkgen`, `bias`, `vcmgen`, `ctrl`).

## Where things go

| Folder | Holds |
|---|---|
| cells/ | one circuit per file: SPICE subcircuits and the OTA's xschem schematics and symbols |
| layout/ | Magic Tcl scripts that draw ota and int1_sc, the shared drawing procedures, the EXTBlock step, the finger merge and the picture script |
| benches/ | ngspice decks, their post scripts and benches/crossed.toml |
| snotrim/ | Python: the ideal loop, the stimulus, loop-gain and transfer measurements, the trim bench |
| signoff/ | sign-off configurations (snotrim.toml, int1.toml), the project's copy of the locked limits, and the pending list |
| tests/ | unit tests; tests/cases/ holds inputs the project wrote, tests/faults/ the planted faults |
| runs/ | recorded runs, each headed by the command that made it |
| doc/ | design notes, the reviews, layout pictures, and doc/failures/ with a note per design failure |

rtl/ (ctrl's SystemVerilog and its bench) and flow/ (its OpenROAD flow) are not written yet, nor is the
model of errors and noise. signoff/pending lists them.
