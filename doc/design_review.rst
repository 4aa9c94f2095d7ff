==========================================
GRIFO design review of the plan
==========================================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each fault below was shown with a concrete failing
case, and the plan was fixed before circuits were drawn. A second reading of the
plan against the specification added the cases of section 3. Where a covering
test or run is not built yet, the table says so and signoff/pending lists it.

2 Findings of the first review
==============================

The table below gives each finding with its failing case, its severity, the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The APB slave and sequencer ran on ref_clk, which needs refbuf, which
       pll_en enables from the same logic, so nothing ever clocks. With the
       reference absent every bus access hangs, and NINT crossing bit by bit
       can give div_n of 31 or 0 for a cycle.
     - high
     - APB on PCLK and PRESETn, CTRL.ENABLE drives pll_en, whole-word toggle
       handshakes, resets released only once each clock runs, REF_OK in STATUS.
     - Logic bench with ref_clk only while pll_en is high, a case with no
       reference, a NINT write in lock, and the Icarus reset test. Not built
       yet (the logic beyond the modulator).
   * - O2
     - Band search and trim counted the ring while the PFD still drove the fine
       legs, so at 950 MHz both counts read about 256 and the trim failed.
     - high
     - The PFD has an enable that holds up, dn and window low during BAND and
       TRIM.
     - pfd bench figure en_low_pulses at every corner. Logic bench check of
       pfd_en and the model rows bandwidth_min and bandwidth_max are not built
       yet.
   * - O3
     - A band left 4.6 % off was carried by the fine path, and the coarse path
       removed it with an 8 us time constant plus a 17 kHz lag pole, so the cold
       start took 45 to 55 us.
     - high
     - Three-pole ladder without the R1-C1 lag, Rb of 9 kohm, coarse pump of
       20 uA into 60 pF, a time constant of 1.7 us.
     - Model row cold_start at every corner. Not built yet (the model).
   * - O4
     - The band plan missed 500 MHz at ff (360 MHz times 1.4).
     - high
     - Bands span 330 to 1600 MHz at typical, and the divider counts the
       fastest band with 10 % headroom.
     - vco bench rows range_low, range_high and band_overlap at every corner,
       div bench row divider_errors. The row divider_headroom needs the model
       and is not built yet.
   * - O5
     - vpump moves about 0.26 V in fractional lock, and rail-driven switches in
       triode lose 9 to 13 % of gain symmetrically, so β stays near zero while
       the detector is not linear.
     - high
     - Switch gates driven to a fixed on-level from a bypassed res_high_po
       divider, so each leg stays saturated over VDD/2 ± 0.35 V.
     - cp bench rows pump_linearity and pump_curvature at every corner.
   * - L4
     - The trim measured the preset point at ss (13 % high), before the node
       settled, with 14 % resolution.
     - medium
     - Trim at the lock point with vcoarse held and the PFD disabled, four
       legs forced, about 32 counts.
     - Model rows bandwidth_min and bandwidth_max with the logic's trim, and
       logic bench trim cases. Not built yet.
   * - L5
     - A count-based lock detector could not see errors under 3 % or losses
       under 6 %.
     - medium
     - Lock from phase through the PFD's late and early flags, and vc_low and
       vc_high detectors on vcoarse for DRIFT.
     - pfd bench figures late_threshold_ns and early_threshold_ns. Logic bench
       cases for slipping and drift are not built yet.
   * - B3
     - 5 % mismatch of UP and offset current leaves about 50 fC a cycle, near
       -38 dBc, and nothing reported it.
     - medium
     - Stretch row reference_spur from the loop run with the window on, and
       pump_match tightened to 100 mV.
     - loop bench figure spur_rejection_db, cp bench row pump_match with ten
       mismatch samples.
   * - B4
     - The settling threshold sat on the loop's own undershoot, so a 1 % gain
       change moved the settling time 2.3 times.
     - medium
     - Threshold of 0.01 rad and no lag branch.
     - Rows model_peak and model_settling. The loop run prints the step's peak
       and settling time, and the comparison with the model is not built yet.
   * - B5
     - Quantization noise makes a ten-cycle mean frequency wander by about
       340 ppm, and fractional jitter is near 50 ps at 1000 MHz.
     - medium
     - The frac run averages over 200 reference cycles, and the fractional
       stretch row is expected to stay unmet until a noise-cancelling DAC.
     - frac bench row lock_fractional_ppm at typical. Stretch row
       jitter_fractional needs the model and is not built yet.
   * - B6
     - At -88 dBc/Hz the ring alone gives 9.3 ps and the whole loop run was
       close to its CPU allowance.
     - low
     - Ring budget of -92 dBc/Hz at 1 MHz, and the loop run records its CPU
       time.
     - loop bench figure cpu_s. Row jitter_integer needs the model and is not
       built yet.

3 Cases of the second reading
=============================

The cases below were found by reading the plan against the specification. The
table gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The binding integer-mode spur of -35 dBc gates nothing, because the only
       spur row is a stretch row from a run with the window forced on. With the
       window off the coarse pump sees only the reset pulse, which may be
       shorter than its turn-on time.
     - high
     - A loop run with the window off and a binding row of its own.
     - Still open and listed in signoff/pending.
   * - R2
     - Pump linearity is held to 5 % over ±1.3 rad on a schematic without
       mismatch, while the specification asks 3 % over ±3 ns with mismatch on
       the extracted layout.
     - high
     - A configuration of kind analog for the drawn PFD and fine pump with a
       3 % row over ±3 ns and mismatch samples.
     - The cp bench prints gain_dev_3ns_pct on the schematic. The layout and
       its configuration are not built yet.
   * - R3
     - With the reference stopped, the lock detector on ref_clk freezes with
       LOCK high, and clearing ENABLE leaves the sequencer in a stale state.
     - high
     - REF_OK falling clears LOCK and sets LOST in the PCLK domain, and ENABLE
       low resets the ref_clk and clk_div domains with every analog enable low.
     - Not built yet (the logic). Listed in signoff/pending.
   * - R4
     - The lock window can shrink below the modulator's ±4 ns excursion at the
       fast corner, so normal modulation raises late and early.
     - medium
     - Lock thresholds of at least 5 ns either side of the lock point at every
       corner.
     - pfd bench figures late_threshold_ns and early_threshold_ns at every
       corner.
   * - R5
     - No run checks that div_n reaches the divider within 3 ns of the fdiv
       edge, and period-based timing of the logic can pass while the divider
       counts a wrong modulus.
     - medium
     - The divider samples div_n later than 3 ns after its edge, and the flow
       constrains div_n to settle within 3 ns of fdiv.
     - div bench drives div_n 3 ns after each fdiv edge. The flow constraint
       is not built yet.
