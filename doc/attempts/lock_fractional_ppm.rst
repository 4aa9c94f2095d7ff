==========================================
Frequency error in fractional lock
==========================================

The row lock_fractional_ppm holds the mean frequency error of the oscillator
over the last 200 reference cycles of the frac bench to 100 ppm at tt. The
frac bench is a settling run at N = 14 + 0.3 (715 MHz) with the offset window
on and the MASH in the loop. Only the ring and the divider are models fitted
at the corner, every other block is on transistors, and the run lasts 8 us
from the preset band, trim code and vcoarse.

1 Cause
=======

The loop has settled by 5 us (vcoarse stays within 3 mV from 5 to 8 us), so
the error is not a slow approach to lock. Over spans of 25 reference cycles the
mean frequency moves by up to 1800 ppm, and the lock delay drifts between
about 5 and 9.5 ns over a few microseconds, while the modulator alone moves
each divider edge by at most two oscillator periods (2.8 ns). The mean over 200
cycles therefore carries a low-frequency phase wander well above the 17 ppm rms
that the modulator's quantization noise gives through a linear loop. Noise
folded down by the pumps (UP against offset charge of either pump in window
mode) is the likely source. It has not been separated in a run of its own.

2 Attempts
==========

The attempts are listed below. Every figure is from the schematic at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - Attempt
     - What was run
     - lock_ppm
     - spur_rejection_db
   * - 1
     - Earlier loop bench: every block a model in the settling run, lock
       taken over the last 20 of 26 transistor cycles
     - 1671 ppm
     - not run
   * - 2
     - Settling run with only the ring and divider as models, 8 us, mean over
       the last 200 reference cycles (signoff sim)
     - 244.4 ppm
     - 31.4 dB
   * - 3
     - As attempt 2, with breakpoints around every reference crossing, which
       keep the reference buffer's edge in place under long steps
     - 143.2 ppm
     - 33.8 dB

   * - 3, CI
     - As attempt 3, with the lean divider's delay in the ring and divider
       models (frac bench in the CI run, signoff run)
     - 164.6 ppm
     - 31.3 dB

Over the last 100 and 300 reference cycles of attempt 3 the same run gives
98.9 and 38.4 ppm, so the figure depends on where the span falls. The
stretch row reference_spur_window (40 dB) is also missed.

With the drawn cells
====================

With the extracted PFD and fine pump, and the pump's input stage widened so
that reset-length pulses reach its switches, the frac bench gave lock_ppm of
0.29 ppm and spur_rejection_db of 30.0 dB at tt (single run through signoff
sim). The row lock_fractional_ppm is met. The wander of the earlier attempts
is taken to have come from the slow input stage, which lost part of every
short UP pulse, but no run isolated that cause.
