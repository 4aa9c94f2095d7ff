==========================================
Frequency error in lock on transistors
==========================================

The rows lock_typical_ppm and lock_ppm hold the mean frequency error of the
divider output over the last ten reference cycles of the transistor loop run
to 100 ppm. The loop bench runs the specification's two-run fallback, because
the whole transistor loop for 7 us costs about 6 hours of CPU a corner. The
settling run on models fitted at the corner locks within the row, but the
short transistor run, started from the fitted loop's final state, still drifts
over its last ten cycles.

1 Cause
=======

The fine pump's UP and offset currents differ (140 and 148 uA at tt, 121 and
104 uA at ss), while the coarse pump's UP and offset currents match. The lock
delay that nulls the coarse pump therefore leaves a net fine current, and the
loop moves toward that point with the coarse path's time constant of about
1.7 us. Over 26 reference cycles this shows as a creep of about 3 ps a cycle,
which is about 150 ppm of frequency error.

2 Attempts
==========

The attempts are listed below. Every figure is from the schematic at the
typical corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 44 25 25

   * - Attempt
     - What was run
     - lock_ppm
     - lock_ps
   * - 1
     - Every block on transistors except the divider (behavioural), started
       with vfine at VDD/2 (private run of the loop script, 0.65 us)
     - 120.5 ppm
     - 18.5 ps
   * - 2
     - The whole transistor deck started from the fitted settling run's final
       filter voltages, with vcoarse from the ring's measured tuning line
       (loop bench through signoff sim, stopped by its 40-minute time-out at
       0.48 us and read from its partial output)
     - 178.6 ppm
     - 29.4 ps
   * - 2, ss
     - As attempt 2 at ss, run to its end through signoff sim
     - 512.5 ppm
     - 76.3 ps
   * - 3
     - As attempt 2, run to its end in the CI run of the first complete loop
       bench (signoff run, 90-minute time-out)
     - 285.1 ppm (573.0 ppm at ss)
     - 57.2 ps (87.5 ps at ss)

3 Next steps
============

The fine pump's UP and offset currents must track over corners (the plan asks
5 %), and the transistor run must start at the equilibrium of both pumps rather
than at the fitted models' end state. A longer transistor run would show the
creep settle, at about 1 minute of CPU a reference cycle.
