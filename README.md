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
kit's sg13_lv transistors, MIM capacitors and rppd resistors. doc/blocks.md lists the ports and the signals
between blocks, doc/design.md explains the design, and doc/design_review.rst keeps the review of the plan.

## Results

The table gives each row of the specification with its worst figure over the corners and temperatures
that the row names, from the CI run of a fresh clone. runs/ci-values.csv is a copy of the figures table that
`signoff run` wrote in that run (signoff records no runs/signoff.csv in CI), and runs/ci.txt is its log.

| Row | Limit | Figure | At | Status |
|---|---|---|---|---|
| tone_sndr_typical | ≥ 48 dB | 54.7 dB (ideal loop 52.9 dB) | typical | met |
| analog_power | ≤ 6 mW | 2.35 mW | typical | met |
| dc_mean_error | ≤ 0.02 FS | 0.0031 FS | every corner | met |
| ota_dc_gain | ≥ 60 dB | 66.4 dB | slow_cold | met |
| ota_phase_margin | ≥ 60° | 62.2° | fast_hot | met |
| int1_settling | ≤ 0.5 % | 0.263 % | slow_cold, 85 °C | met |
| ota2_phase_margin | ≥ 60° | 68.6° | fast_hot | met |
| bias_startup | 5 µA to 50 µA | 12.2 µA to 30.9 µA | every corner, −40 °C and 85 °C | met |
| cmfb_startup | ≤ 2 µs | 1.60 µs | slow_cold, 85 °C | met |
| charge_spread (ours) | ≤ 0.2 % | 0.097 % | typical (0.048 % at slow_cold, 0.054 % at fast_hot) | met |
| sndr_trimmed, g1_trimmed_error, model_agreement | | not built | | open |
| logic_failures, logic_reset_unknown, flow_* | | not built | | open |

The charge bench places the trim codes around the design value ρ = 0.02592. Code 3 gives ρ = 0.02634
(+1.6 %) and code 4 gives 0.02574 (−0.7 %) at typical. The planted fault, the resonator's plate B left
without its reset, makes charge_spread fail at every corner, as it must.

The tone row's figure comes from one 1,024-sample record. Its SNDR moves by a few dB with small circuit
changes: in single-corner tone runs at typical during the CMFB fix (doc/failures/cmfb-replica-hot.md, schematic),
two variants of the OTA read 49.1 dB and 54.7 dB, while the ideal loop reads 52.9 dB. A figure from several
records is not built yet.

Every figure comes from the schematic (kit transistors, MIM capacitors and rppd resistors with junction
areas and estimated wire loads), and nothing is drawn or extracted yet. The rows of the model, the trim,
the logic and the flow print nothing, because those parts are not built. signoff/pending lists them with
the rows that are open.

## Running it

Two commands set up a fresh machine and run the main job, the whole modulator converting a -6 dBFS tone at
the typical corner, and then every test and the sign-off:

    make setup tone
    make setup ci

`make setup` installs the Python packages that the project imports into build/venv. `make tone` runs the
tone bench at typical and prints its SNDR and power. `make ci` is the test command that `.ci/run` calls: the
unit tests and `signoff run signoff/snotrim.toml`, whole. The whole CI run took 55 minutes on 8 cores,
against an aim of 30. The tone run is its critical path, at about 45 minutes of simulation for its 1,094
clock cycles.

The project needs these tools, which the machine image provides: ngspice, xschem, the IHP SG13G2 PDK under
$PDK_ROOT, and `signoff`, the sign-off command. `signoff run` builds nothing. It simulates the benches at
the typical, slow and fast corners, compares the project's copy of the locked limits with the lock where one sits beside the project, plants the faults and
judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints.
