==========================================
Loop bandwidth and phase margin
==========================================

The rows bandwidth_min, bandwidth_max and phase_margin hold the fine loop's
unity-gain frequency to 1.5 to 2.5 MHz and its phase margin to 55 deg at
least, after trim, in every band. The model bench computes them with the loop
model fitted at each corner. Near lock the tri-state PFD drives both pumps
only within its reset pulse (or with the offset window in fractional mode),
so their charge per cycle grows with the spacing at a rate other than their
static currents. The near-lock decks of the model bench measure that rate for
every band at its own trim code and coarse level, in integer mode (window off)
and window mode (window on). The rows take the worst over every band and both
modes of those measured slopes. The figures on the static currents are
printed beside them for comparison only.

Every figure below comes from the model bench on the schematic blocks with
the fine pump and the PFD extracted (capacitance only), unless it is marked
as a study on the loop model alone.

1 Starting point
================

The CI run of 73b98c1 printed the rows from the static currents, with the
measured figures beside them. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Static currents
     - Integer mode, measured
     - Fine and coarse gain against static
   * - tt
     - 1.93 to 2.01 MHz, 61.4 deg
     - 2.25 to 2.42 MHz, 56.9 deg
     - 1.16 to 1.24, 1.19
   * - ss
     - 1.88 to 1.94 MHz, 56.9 deg
     - 2.19 to 2.60 MHz, 48.4 deg
     - 1.18 (code 16) to 1.43 (code 15), 1.11
   * - ff
     - 1.90 to 2.02 MHz, 64.8 deg
     - 2.15 to 2.30 MHz, 62.4 deg
     - 1.14 to 1.15, 1.14

Window mode gave no figure at any corner, because the fine probe's up and
down readings of one spacing differed by 21 to 100 fC, so it had not
settled. On the measured slopes, ss misses bandwidth_max and phase_margin.

2 Cause
=======

The trim sets the fine pump's code from a count with the trim legs forced
on, which sees the static current. Near lock the loop sees the incremental
charge, 1.14 to 1.6 times larger. The fine path is Rb with the ladder's
whole capacitance (C2 + C3 + C4) as one pole near 5.3 MHz at ss, behind the
loop delay of half a reference period plus the pump and divider delays
(12.3 ns at ss). At 2.6 MHz these take 28 and 11.5 deg. The coarse path
crosses below 100 kHz and costs under 2 deg.

3 Attempts
==========

The attempts are listed below in order.

.. list-table::
   :header-rows: 1
   :widths: 8 36 56

   * - Attempt
     - Change
     - Result
   * - 1
     - TRIM_TARGET alone, lowered from 32 (study on the loop model with the
       plant files of the CI run of 73b98c1 and the measured gains of each
       band)
     - The margin at ss reaches 55.1 deg only at 24, where ff falls to 1.65
       to 1.76 MHz. The integer jitter on the static currents rises by about
       1.7 ps at ss, over its 12 ps limit, because the ring's noise sets it.
       Not taken.
   * - 2
     - Filter alone at TRIM_TARGET 32 (same study): C2 halved, or C3 and C4
       halved
     - C2 halved gives 52.1 deg at ss, C3 and C4 halved 55.2 deg at 2.27 to
       2.73 MHz. C3 and C4 halved raise the ladder's transfer at 50 MHz by
       3.5 dB at ss (reference ripple).
   * - 3
     - C3 from 1 to 0.5 pF and C4 from 0.5 to 0.25 pF, TRIM_TARGET 27
       (commits e97b4de and 3bfa54b; runs gain_tt1, gain_ss1, gain_ff1)
     - Integer mode: tt 2.01 to 2.17 MHz, 64.9 deg; ss 2.34 to 2.66 MHz,
       55.9 deg; ff 1.85 to 2.04 MHz, 68.4 deg. bandwidth_max still misses
       at ss.
   * - 4
     - Attempt 3 with R4 = R5 lowered from 18 to 15.3 kΩ, Rb 9 to 7.65 kΩ
       (commit f4cdb39; runs gain_tt2, gain_ss2, gain_ff2)
     - Integer mode: tt 1.97 to 2.09 MHz, 66.9 deg; ss 2.04 to 2.30 MHz,
       61.8 deg; ff 1.91 to 2.01 MHz, 69.5 deg. Every corner meets the three
       limits in integer mode.

Attempt 3 showed that at ss the fine pump's near-lock slope does not follow
its trim code. The slope read 128 to 150 µA at every code from 12 to 16 (gain
against static 1.53 at code 12, 1.60 at 13, 1.43 at 14 and 15, 1.20 at 16),
so a lower TRIM_TARGET moved the codes and not the bandwidth. At tt and ff
the slope follows the code much more closely (gain 1.15 to 1.25 at tt and
1.14 to 1.15 at ff over codes 10 to 16). A lower Rb lowers the loop gain at ss directly, while at tt
and ff the trim raises the code to hold Icp·Rb at its target. With Rb at
7.65 kΩ the count of trim code 4 at the nominal current is 27.4, so the
reset value 27 now trims to about code 16 at the nominal gain.

4 Other rows
============

The other rows of the model bench after attempt 4 are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - cold_start
     - 26.5 us
     - 27.5 us
     - 26.7 us
     - 40 us
   * - jitter_integer
     - 9.94 ps
     - 10.9 ps
     - 10.3 ps
     - 12 ps
   * - jitter_fractional (stretch)
     - 93.3 ps
     - 76.8 ps
     - 110 ps
     - 50 ps
   * - bringup_bands
     - 0
     - 0
     - 0
     - 0

jitter_integer is now taken on the integer-mode near-lock slopes measured at
its own operating point (1000 MHz, with the band and code that the logic
chose there), like the bandwidth. On the static currents it would read
10.8, 12.1 and 11.3 ps at tt, ss and ff. jitter_fractional stayed on the static
currents until window mode gave its slopes (section 5). It was already missed and rose
from 80.4, 64.2 and 99.6 ps (CI run of 73b98c1), because the halved C3 and C4
pass more of the modulator's quantization noise above the loop bandwidth (a
rise of about 28 % in that source alone, study on the loop model at tt and
ss).

5 Window mode
=============

Window mode gave no figure at first, because the fine probe's up and down
readings of one spacing differed by more than the static current moves in
one offset step (43 to 69 fC at tt and 58 to 86 fC at ss in runs gain_tt2
and gain_ss2, 6.8 fC against 2.8 fC at ss in the CI run of e7eda22), and at
tt the coarse null lay at the edge of the swept spacings. Scratch runs of the
ss deck of that CI run, cut to one fine probe, found the cause. With the
window on, the offset legs draw their gate charge from the on-levels vgn and
vgd every cycle, and both settle over about 20 cycles (vgn from 878 to
901 mV). Held at one spacing after 14 lock cycles, the fine charge crept
from 43.3 to 51.1 fC over eight cycles while the coarse charge stayed within
0.04 fC. Holding the offset servo's mean node at the fine node's level made
it worse, because vgn then had to follow a 56 mV step.

The deck was changed in three ways (commit 13db6d4). Window mode locks for 24
cycles instead of 14, sweeps 75 ps either side of the held spacing in seven
steps instead of five, and reads its first offset only after one unread
cycle there, since the first reading after the jump from lock read 3.6 fC
off its return at tt. The window deck then costs 38 cycles against 23. The
figures are given in the table below (model bench runs win2_tt, win2_ss and
win2_ff, extracted fine pump and PFD). Every difference of up and down readings lies below the
charge that the probe's static current moves in one 25 ps step (3.46 fC at
code 16 at tt).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Window mode, measured
     - Fine and coarse gain against static
     - Largest difference of up and down readings
   * - tt
     - 1.66 to 1.80 MHz, 69.2 deg
     - 1.015 to 1.025, 1.026
     - 2.72 fC (code 16)
   * - ss
     - 1.61 to 1.72 MHz, 67.0 deg
     - 0.963 to 1.023, 0.950
     - 0.73 fC (code 17)
   * - ff
     - 1.64 to 1.74 MHz, 70.7 deg
     - 0.984 to 0.990, 1.017
     - 0.95 fC (code 14)

Over both modes the rows then read 1.66 to 2.09 MHz and 67.0 deg at tt, 1.61
to 2.35 MHz and 61.4 deg at ss, and 1.64 to 2.00 MHz and 69.7 deg at ff, so
bandwidth_min, bandwidth_max and phase_margin are met at every corner. The
window mode's near-lock gains stay close to the static currents, because its
pulses are several nanoseconds long and the switches' edges are a small part
of them. jitter_fractional is now taken on the window-mode slopes too, and
reads 95.9, 78.7 and 108.5 ps at tt, ss and ff (runs win2_tt, win2_ss and
win2_ff).

6 Loop bench
============

The loop bench was run at tt and ss on the design of attempt 4 (runs
gain_loop_tt and gain_loop_ss of f4cdb39, settling run with the ring and
divider as models and the rest on transistors, fine pump and PFD extracted).
Its figures against the CI run of 73b98c1, which gave none at tt, are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, CI
     - tt, attempt 4
     - ss, CI
     - ss, attempt 4
   * - Reference spur, integer mode
     - no figure
     - 44.2 dB
     - 44.5 dB
     - 41.3 dB
   * - settle_err_pct (model_settling, at most 20 %)
     - no figure
     - 3.9 %
     - 0.0 %
     - 23.6 %
   * - peak_err_pct (model_peak, at most 20 %)
     - no figure
     - 0.8 %
     - 0.04 %
     - 2.0 %
   * - lock_ppm, lock_ps
     - no figure
     - 3.3, 0.7
     - 1.9, 1.2
     - 4.0, 1.0

The loop bench sets its own trim code to hold Icp·kf at the nominal product,
without Rb or TRIM_TARGET, so at ss it runs at code 21 where the logic
chooses 17 at the same 1000 MHz. Its own model puts that point at 3.68 MHz
and 49.1 deg on the near-lock slopes, outside the loop that the logic sets
up. The ss figures above are therefore taken at a loop gain about 1.25 times
the trimmed one, and model_settling misses there. The bench's trim should
follow the logic's (open item loop_trim) before the ss figures are judged.
