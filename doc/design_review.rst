Design review
=============

The plan was reviewed twice before circuit work by reviewers who had no part in it. They worked cases
through the loop equations, the level plan and the budgets, and simulated no circuit. Each finding that
held is listed below with the fix that is now in the design and the test or run that covers it. A
finding whose part is not built yet says so, and its case stands on the pending list
(signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A per-code fit of the noise-transfer zero errs by about 8 kHz rms with a 5 to 9 kHz bias,
       against 16 kHz between codes, so the trim keeps a code outside the 2 % g1 row.
     - serious
     - Maximum-likelihood fit of g with the exact NTF shape and a white floor, jointly over the
       eight codes through the trim law. The design value sits between codes 3 and 4.
     - Pending: the trim search, its 100-seed make target and the nearer-code test come with the
       model. The charge bench places the codes (code 3 and code 4 either side of the design value).
   * - 2
     - Settling and gain errors of both integrators lower the effective a1·a2 by about 3 %, which moves
       the zero while the charge bench sees only rho, so the search picks the wrong code.
     - serious
     - The second integrator settles to 0.3 %, and the model carries both integrators' errors.
     - ``make settle2`` records the second integrator's settling at slow_cold. The effective a1·a2
       printed by the trim bench is pending.
   * - 3
     - A single transfer per branch carries the OTA offset, 16 % of the 3.24 mV resonator signal.
     - serious
     - Opposite-sign steps on both branches, rho from the differences.
     - Charge bench (``benches/charge.sp``).
   * - 4
     - With only M reset, the T-network's output plate keeps charge from cycle to cycle and the
       branch turns high-pass, while a single transfer from reset still reads the right rho.
     - serious
     - Plate B sits at vcmi in φ1 and on the summing node in φ2, M is reset in φ1, plate A samples v2
       in φ1.
     - Row charge_spread (first and last of five back-to-back transfers within 0.2 %) and the
       planted fault that drops B's reset switches.
   * - 5
     - Minimum-length switches at mid-rail are off or nearly off at slow_cold and -40 °C.
     - serious
     - PMOS input pairs at vcmi with NMOS summing-node switches. The DAC halves return to vrefp and
       vrefn only (a split capacitor gives the middle level), so no switch in an integration path sits
       at mid-rail. Sampling gates at mid-rail use L = 0.3 µm.
     - ``make switches`` (runs/switches.txt) and row int1_settling at -40 °C and 85 °C.
   * - 6
     - A loop broken at the OTA output with an L/C path drops the network's load and reads a 60°
       margin as about 79°.
     - serious
     - Double injection at the OTA outputs with the whole network in place.
     - Rows ota_phase_margin and ota2_phase_margin, and tests/test_loopgain.py on a two-pole network
       of known margin.
   * - 7
     - An unwindowed 1024-point FFT leaks shaped noise into the band, and the short record leaves
       little room above 48 dB.
     - serious
     - Hann window with the tone's bins and DC left out, stimulus fixed once from the ideal loop,
       ideal_sndr_db printed beside the transistor figure.
     - tests/test_sndr.py and row tone_sndr_typical.
   * - 8
     - The second OTA was checked in its integration loop only, while its hold loop has the higher
       feedback factor.
     - medium
     - Compensated for the hold loop. loop2 prints the worst of its integration, hold and reset
       loops.
     - Row ota2_phase_margin.
   * - 9
     - Comparators deciding at the start of φ1 see the resonator's kick on v2.
     - medium
     - The comparators decide at the falling edge of φ2.
     - Rows dc_mean_error and tone_sndr_typical.
   * - 10
     - Start-up runs were missing from the CPU budget, and the kT/C line had the wrong unit.
     - minor
     - Start-up runs of 3.5 µs.
     - CI's wall time, printed at the end of each run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The trim budget does not close. With the codes 1.3 % either side of the design value, a 1 % low
       effective a1·a2 and the block settling budgets, even a perfect search can keep a code 2.2 % off.
     - serious
     - The effective a1·a2 and the search share what the half step leaves (about 0.6 %), and C_I2 is
       scaled for the known settling and gain loss.
     - Pending with the model and the trim search.
   * - 12
     - A joint fit through the trim law assumes that g1 falls with the code. Spectra fed in reverse
       order, or a tester with two trim bits crossed, make it keep a code far from the zero.
     - serious
     - Each code is also fitted alone. Where those fits reject the trim law, the code is chosen from
       them and the part is flagged.
     - Pending with the trim search and its nearer-code test in both orders.
   * - 13
     - A 1 µs supply ramp couples enough current into the mirror gates to start the bias even with a
       dead start-up branch.
     - serious
     - The start-up bench also starts the bias cell alone from a forced zero-current state at constant
       supply, and ibias_ua is the current furthest from 20 µA of the two starts.
     - Row bias_startup at -40 °C and 85 °C on every corner.
   * - 14
     - Shorting C_I in reset ties 0.6 V outputs to 0.32 V inputs, which turns the PMOS pair off and
       leaves the integrators stuck at a rail.
     - serious
     - Reset ties both summing nodes to vcmi and shorts the two outputs together, so the CMFB holds vcm
       and C_I keeps vcm - vcmi. The summing switches stay open in reset, so no sampled charge reaches
       C_I while the integrators are held.
     - Rows ota2_phase_margin (reset loop), cmfb_startup and dc_mean_error.

Review of the first circuit
---------------------------

The first whole circuit was reviewed from its netlists and waveforms, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - loop1, loop2 and ota_ac biased the OTAs with an ideal 10 µA, while the bias cell gives 6.2 µA
       to 16.3 µA over the corners and temperatures.
     - serious
     - The loop benches and ota_ac take the OTAs' current from the bias cell.
     - Rows ota_dc_gain, ota_phase_margin and ota2_phase_margin at every corner, and row
       ota_phase_margin_fast_ends at −40 °C and 85 °C. make ota_ac records both temperature ends.
   * - 16
     - The phase margin left no room for extraction (62° in the φ2 loop and 55° in the hold loop at
       the fast corner).
     - serious
     - ota recompensated with the bias cell in place (8 µm Miller capacitors, 0.4 µm input pair), and
       ota2 as a second sizing for the second integrator. The drawn OTA keeps xp and xn short.
     - Rows ota_phase_margin, ota_hold_margin and ota_phase_margin_fast_ends, simulated on the
       extracted ota and int1_sc.
   * - 17
     - The effective a1·a2 was about 1 % low, so the search would keep code 3, which fails the g1 row.
     - serious
     - C_I2 scaled so that the effective a1·a2 is 1/2 at typical. The trim bench prints a1, a2 and
       the effective a1·a2 beside ρ at every code.
     - Row a1a2_effective (pending: the corners spread a1 by more than 0.6 %) and the trim bench at
       every corner and seed.
   * - 18
     - Reset left v1 up to 0.31 V from zero under mismatch.
     - serious
     - Each OTA shorts its first-stage outputs in reset, and the output shorts of both integrators
       are wider, so that the output stage's mismatch current leaves little across them.
     - Row reset_residual, v1 and v2 as reset ends over 8 seeds at typical, and row trim_spread at
       every seed.
   * - 19
     - The charge bench cost 19 to 26 CPU-minutes a run, and the whole CI did not fit a smaller
       machine.
     - serious
     - One transient for all eight codes with the DAC branch measured once, and the planted faults
       aimed at runs of a few minutes.
     - The trim bench prints its CPU time. The recorded CI run (runs/ci.txt) gives its wall time,
       fault-stage time and CPU-minutes.
   * - 20
     - The loop benches placed the OTA's halves themselves and could not break a drawn, flat OTA.
     - medium
     - The OTA brings its output-stage and CMFB-sense nodes out as pins (outp, outn, senp, senn),
       which the wrapper joins, and loop1 and loop2 break the loop there.
     - loop1 on the extracted ota (rows ota_phase_margin and ota_hold_margin).
   * - 21
     - int1_sc carried standard-cell gates into the drawn core.
     - medium
     - The DAC select, trim decode and reset gating moved to int1_drive, a schematic of their own.
     - LVS of the drawn int1_sc in signoff/int1.toml, and rows tone_sndr_typical and
       dc_mean_error.
   * - 22
     - Node M of the drawn T-network carries more capacitance than the schematic's estimate.
     - medium
     - M is the top plate of every resonator unit, wired alike on both sides, and C3 was sized again
       from the extracted charge meter, so that the design ρ lies between codes 3 and 4.
     - Row rho_trim_reach in signoff/int1.toml, on the extracted int1_sc alone (its charge meter
       drives the gates itself), and the trim bench on the extracted int1_sc, which puts the
       design ρ between codes 3 and 4 at every corner. With ideal gate logic the meter reads the
       DAC branch 1.3 % larger than with int1_drive's gates and the design ρ just above code 3's
       (doc/design.md, "Layout").
   * - 23
     - Static common-mode margins misread the switched-capacitor CMFB, and loop_post stopped when
       the static common-mode loop was not negative feedback.
     - medium
     - loop_post prints every loop that it can judge and names the one that it cannot, and the
       common-mode loop is judged in the clocked circuit.
     - Row cmfb_kick_recovery (0.1 V kick on both integrators' outputs at slow_cold, −40 °C and
       85 °C), row cmfb_startup and tests/test_loopgain.py.
   * - 24
     - The documents gave the OTA's current with the ideal bias, and the pending list in the CI
       record was older than the run.
     - minor
     - doc/design.md gives the current over the bias cell's range, and runs/ci.txt prints the
       pending list of the run that it records.
     - The CI record of a fresh clone.
   * - 25
     - The documents gave the quantizer ±FS/4 thresholds, but in the loop the comparators' kickback
       on v2 moves the decisions beyond them.
     - minor
     - doc/design.md and doc/blocks.md say so.
     - No run measures the loop's thresholds yet.
