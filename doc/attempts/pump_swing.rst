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

A third attempt at L = 1.0 um was not run. The replica fine pump replaced
that cell, with every switch gate driven to an on-level from a replica bias.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - Change
     - Result
   * - 3
     - Replica fine pump (pump bench, UP current at code 16 with vpump at
       VDD/2 ± 0.35 V against VDD/2, figure gain_swing_pct)
     - 3.01 % tt, 2.77 % ss, 3.20 % ff, 3.01 to 3.63 % at the crossings
   * - 3, cp
     - The same cell in the cp bench with the sweep repeated at vpump
       VDD/2 ± 0.35 V (``--at swing=1``, outside CI because it triples the run)
     - 3.14 % tt

The figure now meets the plan's 5 % at every corner and crossing in the pump
bench, which CI runs at every corner.
