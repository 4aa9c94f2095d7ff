==========================================
Frequency error in lock on transistors
==========================================

The rows lock_typical_ppm and lock_ppm hold the mean frequency error of the
divider output over the last ten reference cycles to 100 ppm, and lock_ps holds
the spread of the reference-to-divider delay over the same cycles to 100 ps.
The loop bench runs the specification's two runs, because the whole transistor
loop for 7 us costs hours of CPU a corner. The settling run keeps refbuf, bias,
PFD, both pumps and the filter on transistors, and only the ring and the
divider are models fitted at the corner (an event-driven phase integrator on
the ring's measured tuning line, and a counter with the transistor divider's
delay). Ten reference cycles of the whole transistor deck then start from the
settling run's end state. Both figures come from the settling run, in integer
mode with the offset window off.

1 Cause
=======

In integer mode with the window off, both pumps see only the tri-state pulses
of the PFD, about 300 ps wide at tt and 500 ps at ss. The coarse pump does not
answer those pulses in proportion to their width. In the settling run at tt it
moves vcoarse by about -220 uV a cycle (-13 fC) for every phase error from
-280 ps to 0 ps, where the divider leads, so it has no gain on that side. Where
the reference leads, its charge rises by about 1.6 uV/ps (0.1 fC/ps), five
times the 20 uA that the plan gives it, and it nulls at +60 ps. At ss the
pattern is the same, with a null near +125 ps and 1.5 uV/ps around it. The
coarse path therefore is a relay on one side and four to five times too strong
on the other, and the loop settles into a slow wander of a few hundred
picoseconds with a period near 1 us instead of a fixed lock point. This is the
case of the design review's finding C1 (the coarse pump must be fully on within
150 ps of an UP or DN edge). The fine pump answers both signs in proportion
(0.08 mV/ps at vpump at tt), and the ten transistor cycles correct offsets of
either sign and count N at every corner run.

The earlier drift on transistors (attempts 1 to 3) came from the fine pump's
UP and offset currents, which now track through the replica bias. It no longer
bears on integer mode, where the window is off.

2 Attempts
==========

The attempts are listed below. Every figure is from the schematic. Attempts 1
to 3 used the earlier loop bench (every block a model in the settling run, and
the lock figures from 26 transistor cycles).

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
   * - 4
     - Settling run with only the ring and divider as models, integer mode with
       the window off, MASH in the loop, 0.5 rad step at 3 us, run to 7 us,
       with the first PFD and fine pump (private run of the loop script at tt)
     - 1074 ppm
     - 436 ps
   * - 5
     - As attempt 4 through signoff sim, with the lean PFD, the replica fine
       pump and its bias current ibias_rep
     - 864.7 ppm at tt, 485.4 ppm at ss
     - 409.8 ps at tt, 141.3 ps at ss

3 Next steps
============

The coarse pump must answer both signs of a short tri-state pulse in
proportion to its width, with its charge per picosecond near its design
current. The loop bench prints the settling run's lock figures at every corner,
so the rows can be read again as soon as the coarse pump is rebuilt.
