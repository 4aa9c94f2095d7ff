==========================================
Fine node shift with mismatch
==========================================

The row pump_match holds fine_shift_mv to 100 mV in every one of ten mismatch
samples at tt, and pump_match_corners holds it without mismatch at every
corner. fine_shift_mv is the net fine-pump current at the coarse pump's null
point, with the offset window on, times Rb of the corner (cp bench). Without
mismatch the shift reads 60 to 69 mV at tt, ss and ff, and 53 to 96 mV at the
crossings, so pump_match_corners is met. With mismatch the samples run by
hand reached 121 to 124 mV, and one of the row's ten samples in the CI run
reads 101.0 mV.

1 Cause
=======

The offset switches turn on later than the UP switches at the window's start,
and the offset on-level dips as they do, so the offset pulse carries less
charge than the UP pulse of equal width. The replica servo matches the static
currents to within 0.3 % (pump bench), so the shift comes from the switching
edges, and mismatch of the switch devices adds about ±55 mV to it.

2 Attempts
==========

The attempts are listed below. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Attempt
     - What was run
     - fine_shift_mv
   * - 1
     - First fine pump, UP and offset on-levels from one resistor divider
       (cp bench in the CI run of the first loop)
     - 33.1 mV worst of ten samples at tt, but 115.6 mV at ss without
       mismatch, because the UP and offset currents did not track
   * - 2
     - Replica fine pump, offset on-level servoed on a replica stack, DN rail
       following it (cp bench through signoff sim, samples run one at a time)
     - 60.3 mV at tt without mismatch, 18 to 124 mV over three samples at tt,
       14 to 123 mV over two at ss, 20 to 121 mV over two at ff
   * - 2, CI
     - The same cell, the ten samples of the row in the CI run (signoff run)
     - 5.3 to 101.0 mV, sample 5 over the limit
   * - 3
     - As attempt 2 with a larger capacitor on the offset on-level, to hold it
       through the window's start (pump bench)
     - the shift fell, but the servo settled in 963 to 1015 ns against
       1 us and UP against offset moved to 4.3 %, so it was not kept

   * - 4
     - Fine pump drawn (layout/cp_fine.tcl), short gate nets and a 16 pF UP
       on-level reservoir (cp bench of signoff/grifo.toml with the drawn PFD,
       through signoff sim, without mismatch)
     - 99.0, 89.5 and 100.02 mV at tt, ss and ff, against 60 to 63 mV on the
       schematic
   * - 5
     - As attempt 4 with the input stage widened for the drawn gate nets
       (same bench)
     - 99.9, 92.9 and 101.1 mV at tt, ss and ff
   * - 6
     - As attempt 5 with the offset NAND gates doubled and the leg 4 gate
       four times wider, so the offset turns on with UP (same bench)
     - 93.4, 78.3 and 96.7 mV at tt, ss and ff, so pump_match_corners is met
       and the ten mismatch samples of pump_match are expected above 100 mV

3 Next steps
============

The offset drivers must bring the offset switches on as fast as the UP
switches, with the on-level held by its buffer rather than by a larger
capacitor.

4 Redrawn gate drive and offset servo
=====================================

The fine pump was redrawn with mid-rail gate drivers (design review, section
6, E1), its offset servo now follows the mean of vpump through a 1.1 us RC,
and R4 and R5 are 15.3 kohm (Rb 7.65 kohm). The cp bench reads the fine node
shift without mismatch at 33.4, 32.1 and 33.0 mV at tt, ss and ff, and over
the ten mismatch samples at tt from 0.9 to 64.0 mV, so pump_match and
pump_match_corners are met (cp bench in the CI run of e7eda22, with 12
settling cycles). In the CI run of 73b98c1, on the redrawn pump before the
servo and filter changes, the samples at tt read up to 129.7 mV.
