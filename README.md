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

RESULTS_TABLE

Every figure above comes from the schematic (kit transistors, MIM capacitors and rppd resistors with junction
areas and estimated wire loads); nothing is drawn or extracted yet. The rows of the model, the trim, the
logic and the flow print nothing yet, because those parts are not built; signoff/pending lists them with the
other open items.

## Running it

Two commands set up a fresh machine and run the main job, the whole modulator converting a -6 dBFS tone at
the typical corner, and then every test and the sign-off:

    make setup tone
    make setup ci

`make setup` installs the Python packages that the project imports into build/venv. `make tone` runs the
tone bench at typical and prints its SNDR and power. `make ci` is the test command that `.ci/run` calls: the
unit tests and `signoff run signoff/snotrim.toml`, whole.

The project needs these tools, which the machine image provides: ngspice, xschem, the IHP SG13G2 PDK under
$PDK_ROOT, and `signoff`, the sign-off command. `signoff run` builds nothing. It simulates the benches at
the typical, slow and fast corners, compares the project's copy of the locked limits, plants the faults and
judges every row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints.
