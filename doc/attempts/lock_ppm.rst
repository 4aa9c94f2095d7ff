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

1 Causes
========

The first drift on transistors (attempts 1 to 3) came from the fine pump's UP
and offset currents, which did not track, so the lock delay that nulled the
coarse pump left a net fine current. The fine pump now takes its on-levels from
a replica bias, and in integer mode, where the window is off, the offset sink
does not act at all.

The settling run of attempts 4 and 5 wandered by a few hundred picoseconds
with a period near 1 us. The cause was numerical. Between reference edges the
settling run takes steps of up to 0.5 ns, and the reference buffer turns the
sine into an edge within a nanosecond of its zero crossing. Where a long step
fell across that crossing, the buffer's edge landed up to 0.3 ns early in that
one cycle, which the loop then chased. The same run with a behavioural PFD, or
with both pumps behavioural, wandered in the same way, and the all-behavioural
deck did not. Breakpoints 0.3 ns apart around every reference crossing now
cut the step down before the buffer switches (attempt 6).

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
     - 864.7 ppm at tt, 485.4 ppm at ss, 285.7 ppm at ff
     - 409.8 ps at tt, 141.3 ps at ss, 86.3 ps at ff
   * - 6
     - As attempt 5, with breakpoints around every reference crossing in the
       settling run (signoff sim)
     - 0.098 ppm at tt, 4.62 ppm at ss, 27.2 ppm at ff
     - 0.042 ps at tt, 4.26 ps at ss, 12.0 ps at ff

3 Status
========

Attempt 6 meets both rows at tt, ss and ff. In the same runs the ten cycles
on transistors count N in every cycle and correct both offset signs at every
corner.
