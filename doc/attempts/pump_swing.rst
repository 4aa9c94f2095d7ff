==========================================
Fine-pump gain over the node swing
==========================================

The plan asks that every fine-pump switch stays saturated while vpump moves by
±0.35 V around VDD/2. The cp bench measured this as gain_dev_swing_pct, the
change of pump gain with vpump held at VDD/2 ± 0.35 V. It is a figure of the
project's own, not a row of the specification, and it misses its 5 % target
because of the output conductance of the UP switch. The attempts are listed
below, all on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Change
     - Result
   * - 1
     - UP switch pfet_01v8_lvt at L = 0.5 um (device sweep of the switch alone)
     - 14 to 21 % current change over vpump of 0.55 to 1.25 V
   * - 2
     - UP switch at L = 0.7 um (the cell as built)
     - 6.9 % tt, 6.2 % ff, 8.2 % ss (cp bench with a stand-in PFD at ss)
   * - 2, CI
     - The same cell in the first CI run of the cp bench, with the PFD cell
     - 6.89 % tt, 8.95 % ss, 6.20 % ff

A third attempt at L = 1.0 um was not run. It would about double the UP gate
charge and worsen how UP tracks the offset sink over corners.

The two short runs that gave this figure cost 44 % of the cp bench, which runs
thirteen times in CI (three corners and ten mismatch samples). They were taken
out of the cp bench to keep CI within its time, so the figure is not measured
now. It is listed in signoff/pending until it returns as a make target.
