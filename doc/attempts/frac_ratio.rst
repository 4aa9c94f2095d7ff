==========================================
Fractional lock across the ratio range
==========================================

In fractional mode the PFD opens an offset window at each reference edge, and
both pumps sink their offset current for its length. The coarse pump
integrates its net charge, so in lock the mean spacing from the reference
edge to the divider edge settles at the coarse pump's null. The modulator
moves each divider edge about that mean, and the fine node holds the fine
pump's mean charge through Rb (R4 parallel R5). The frac bench checks lock at
N = 14 + 0.3 only. This record places the modulator's swing against the
window and the fine pump's range for every ratio from 10 to 20, and gives
frac bench runs at other ratios.

A frac bench run of an earlier design at a ratio between 17 and 18, before
the fine pump's offset servo took the RC mean of vpump, ended 813 ppm low
over its last 200 reference cycles. From 3 us vcoarse slid from 0.79 to
0.66 V while vfine climbed from 1.0 to 1.31 V with about 0.2 V of ripple,
and the spacing spanned 2.7 to 9.1 ns. That run is not kept in the project.

1 Modulator swing against the window
====================================

The swing was computed by model/frac_ratio.py, whose modulator is a
cycle-exact copy of grifo_mash without dither (checked against the RTL in
Icarus at NFRAC = 314573). The divider phase is the running sum of the
modulator's output less its mean, in output periods of 1/(N x 50 MHz). Eight
fractions were drawn with seed 1 for each integer part from 10 to 19, and the
first 64 cycles after reset were dropped. The spacing is placed about the
coarse null at 7.50 ns, and the window's close at 6.8 ns is the spacing
beyond which the fine pump's UP switches outlast its offset switches. Both
come from the record Fractional lock with the redrawn fine pump (sections 1
and 2), on the extracted PFD and fine pump at tt.

The swing for each integer part, worst over its fractions, is given below
(model).

.. list-table::
   :header-rows: 1
   :widths: 8 14 18 18 18 24

   * - N
     - Band at tt
     - Phase (periods)
     - Spacing (ns)
     - Cycles before the close
     - vpump - VDD/2 (V)
   * - 10
     - 9 or 10
     - -1.94 to +1.93
     - 3.79 to 11.21
     - 31 to 32 %
     - -0.181 to +0.235
   * - 11
     - 8 or 9
     - -1.94 to +1.90
     - 4.06 to 10.85
     - 30 to 31 %
     - -0.166 to +0.215
   * - 12
     - 8
     - -1.91 to +1.95
     - 4.42 to 10.67
     - 28 to 31 %
     - -0.146 to +0.204
   * - 13
     - 7 or 8
     - -1.89 to +1.93
     - 4.70 to 10.44
     - 27 to 28 %
     - -0.130 to +0.191
   * - 14
     - 7
     - -1.93 to +1.94
     - 4.75 to 10.24
     - 25 to 27 %
     - -0.127 to +0.180
   * - 15
     - 6 or 7
     - -1.93 to +1.94
     - 5.03 to 9.96
     - 23 to 25 %
     - -0.112 to +0.165
   * - 16
     - 6
     - -1.99 to +1.93
     - 5.03 to 9.90
     - 22 to 23 %
     - -0.112 to +0.161
   * - 17
     - 5 or 6
     - -1.95 to +1.91
     - 5.24 to 9.70
     - 20 to 22 %
     - -0.100 to +0.150
   * - 18
     - 4 or 5
     - -1.93 to +1.95
     - 5.43 to 9.63
     - 19 to 21 %
     - -0.089 to +0.146
   * - 19
     - 4
     - -1.90 to +1.94
     - 5.54 to 9.49
     - 18 to 20 %
     - -0.083 to +0.138

The modulator's output runs from -3 to +4, but its phase stays within two
output periods either side of the mean at every ratio, so the spacing spans
just under four periods: 7.4 ns at N = 10 and 3.7 ns at N = 19.9. At 14.3
the model gives 4.98 to 10.16 ns, against 4.95 to 10.00 ns in the run
frac_diag_fixedref of the record above.

The divider edge never reaches the reference edge, so the UP pulse outlasts
the DN pulse on every cycle and the detector stays single-sided at every
ratio, with at least 3.8 ns to spare at N = 10. Both lock flags stay clear
too. The pfd bench places late 8.87 ns after the window's end and early
8.98 ns before it at tt (rows lock_window_late and lock_window_early, CI run
of e7eda22), that is at spacings of about 16.2 and -1.7 ns.

The divider edge leaves the window on most cycles at every ratio, not only
at some. The coarse null lies 0.7 ns past the window's close, so 68 to 82 %
of the cycles end after the offset switches have opened. The datasheet's
statement that the swing stays inside the window therefore does not hold,
though linearity does not depend on it. In the ideal pump the charge of a
cycle is Icp times the spacing less the offset charge, on either side of the
close.

The bands were chosen as the frac bench chooses them, on the tuning curves
of run ratio_11p706072 (section 3) at steps of 0.01 in N. Band 10 serves
N = 10 and band 4 N = 20, with vcoarse between 0.73 and 1.07 V. At the
presets of the runs in section 3 the coarse pump's UP and offset currents
match within 0.5 %, which moves the coarse null by less than 0.04 ns.

2 Nulls and the fine node
=========================

The coarse pump carries about 20.9 uA into 60 pF, so a mean spacing off its
null moves vcoarse at 17.4 mV/us per ns. In lock that rate is zero, which
pins the mean spacing to the coarse null at every ratio. The fine node then
sits at VDD/2 plus Rb x 50 MHz x Icp times the parting of the two nulls, or
53.6 mV per ns at 140 uA (code 16) and Rb = 7.65 kohm. The static currents
put the fine null at about 7.0 ns, so the parting of 0.5 ns holds the fine
node about 27 mV above VDD/2 at every ratio. The swing adds no mean charge
as long as both pumps stay linear across it.

The swing does add ripple. Each cycle's charge less the mean lands on the
fine node's own capacitance (about 2.5 pF) and drains through Rb in about
19 ns, one reference period. Its peak follows Icp times the phase excursion
in seconds, which falls as 1/N, while the trim code holds Icp between
about 120 and 140 uA (section 3). The last column of the table in section 1
gives the peaks at 140 uA, with the 27 mV of the parting included. They reach +0.235 V at
N = 10 and +0.138 V at N = 19, inside the fine pump's range of
VDD/2 +- 0.35 V. The parting could grow by 2.2 ns at N = 10 and by 4.0 ns
at N = 19 before the peaks reach that range.

What holds vfine in range is therefore the match of each pump's offset to
its own UP current at the node's level, not the window. A fine null that
moves with vfine closes a second loop through Rb. Its gain is 53.6 mV/ns
times the null's shift per volt of vfine, and at a shift of 18.7 ns/V the
gain reaches one, the fine node runs away, and the coarse integrator follows
it down. The servo on the RC mean of vpump sets the offset legs to the UP
legs' current at the node's mean level, which keeps that shift small as
long as the servo regulates (section 4).

The earlier run fits that picture and not a ratio limit. Its spacing was
centred near 5.9 ns and spanned 6.4 ns, against 5.31 to 9.64 ns (4.3 ns)
for the modulator alone at 17.15. A mean spacing 1.6 ns before the coarse
null slides vcoarse down at about 28 mV/us, and the run slid at 26 mV/us.
At that spacing a fine pump with its null at 7.0 ns would have pulled vfine
below VDD/2, yet vfine rose to 1.31 V. Its fine pump's null had moved below
5.9 ns as vfine rose, as the offset servo that followed vpump did in the
record Fractional lock with the redrawn fine pump (section 2).

3 Runs at other ratios
======================

The frac bench was run at tt through ``signoff sim signoff/grifo.toml frac
--corner tt -j 1`` at commit d5c36d8, with the ratio set by
GRIFO_FRAC_RATIO. That variable is refused when CI is set, and the target
follows from the ratio, so the band, vcoarse preset and trim code are chosen
as the bench chooses them at 14.3. Everything else is the bench as it stands:
8 us from the presets, reltol 1e-4, the ring and divider as fitted models,
the PFD and fine pump extracted from their layouts and the other blocks from
their schematics. The ratios were drawn with seed 1, one in each third of
10 to 20, by ``numpy.random.default_rng(1).uniform`` over each third. The
operating points chosen by the bench are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 10 14 14 18

   * - Run
     - Ratio (target)
     - Band
     - vcoarse preset
     - kf
     - Trim code (Icp)
   * - ratio_11p706072
     - 11 + 740370/2^20 (585.304 MHz)
     - 9
     - 0.949 V
     - 123.9 MHz/V
     - 15 (130 uA)
   * - ratio_17p147199
     - 17 + 154349/2^20 (857.360 MHz)
     - 5
     - 0.783 V
     - 199.0 MHz/V
     - 14 (122 uA)
   * - ratio_16p501546
     - 16 + 525909/2^20 (825.077 MHz)
     - 6
     - 0.916 V
     - 169.9 MHz/V
     - 16 (139 uA)

At both finished ratios the coarse pump read 20.9 uA UP against 21.0 and
20.9 uA offset, and the fine pump 139.1 uA UP against 138.8 and 138.7 uA
offset at code 16. The figures below were read from each run's settle.raw
by model/frac_ratio.py over the last 200 reference cycles, unless stated.
lock_ppm and spur_rejection_db are the bench's own.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ratio_11p706072
     - ratio_17p147199
   * - lock_ppm, last 200 cycles
     - 2.98 ppm
     - 20.08 ppm
   * - Oscillator error, last 10 cycles
     - +292.8 ppm
     - -286.4 ppm
   * - spur_rejection_db (window spur)
     - 36.88 dB
     - 33.88 dB
   * - vfine, lowest to highest
     - 0.825 to 1.087 V
     - 0.847 to 1.013 V
   * - vfine, mean
     - 0.932 V
     - 0.926 V
   * - vpump, lowest to highest
     - 0.803 to 1.112 V
     - 0.827 to 1.036 V
   * - vcoarse at 1 us, 3 us and 8 us
     - 0.9243, 0.9343, 0.9362 V
     - 0.7673, 0.7705, 0.7710 V
   * - vcoarse drift over the last 1 us
     - +0.03 mV
     - +0.05 mV
   * - Reference-to-divider delay
     - 4.72 to 10.70 ns, mean 7.59 ns
     - 5.28 to 9.36 ns, mean 7.55 ns
   * - Settling run CPU
     - 3214 s
     - 3066 s

Both runs lock, and lock_fractional_ppm (100 ppm) is met at both. The
stretch row reference_spur_window (40 dB) is missed at both, as at 14.3
(34.87 dB in the CI run of e7eda22). vcoarse settles by about 3 us and
then moves by less than 2 mV to 8 us, so the coarse pump's mean charge is
zero. The mean
delay lies within 0.1 ns of the coarse null, and the delay spans 5.98 and
4.08 ns against 6.62 and 4.33 ns from the model of section 1. The mean of
vfine sits 32 and 26 mV above VDD/2, which is a parting of 0.64 and 0.56 ns
at the runs' Icp, against 0.5 ns from the static currents. vpump's peaks
reach +0.212 and +0.136 V, against +0.200 and +0.128 V from the model at the
same Icp, and its troughs reach 67 and 88 % of the model's. The 10-cycle
errors are the modulator's own phase moving the oscillator over a span that
short.

4 Offset match against the fine node's level
============================================

The static pump deck of run ratio_11p706072 (extracted fine pump, tt) was
rerun with the held fine node at other levels, with the servo's RC input
settled at the same level (scratch decks in run folder
ratio_servo_levels). The table below gives the offset current against the
UP current at code 16, and the servo's replica node mid, which the servo
should hold at the mean of vpump.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - vpump
     - UP
     - Offset
     - Offset / UP
     - mid
   * - 0.45 V
     - 143.0 uA
     - 142.9 uA
     - 1.000
     - 0.451 V
   * - 0.60 V
     - 141.8 uA
     - 141.8 uA
     - 1.000
     - 0.603 V
   * - 0.90 V
     - 139.1 uA
     - 138.8 uA
     - 0.998
     - 0.915 V
   * - 1.00 V
     - 138.1 uA
     - 136.7 uA
     - 0.990
     - 1.046 V
   * - 1.05 V
     - 137.5 uA
     - 135.2 uA
     - 0.983
     - 1.144 V
   * - 1.10 V
     - 136.9 uA
     - 132.3 uA
     - 0.967
     - 1.295 V
   * - 1.15 V
     - 136.2 uA
     - 97.6 uA
     - 0.716
     - 1.608 V
   * - 1.20 V
     - 135.5 uA
     - 1.0 uA
     - 0.007
     - 1.799 V

Below 0.9 V the servo holds the match within 0.3 %. Above about 1.0 V mid
leaves vpump, the offset on-level vgn falls (0.899 V at 0.9 V, 0.548 V at
1.2 V) and the offset current collapses between 1.10 and 1.15 V. The offset
sinks for about 7.65 ns a cycle, so from 1.10 to 1.15 V the fine null moves
down by about 38 ns per volt of the node's mean. That is twice the 18.7 ns/V
at which the second loop of section 2 reaches unity gain. A mean fine level
above about 1.1 V therefore has no equilibrium, and the fine node runs to
the top of its range while the coarse integrator follows it down. The
servo's failure sets the top of the fine node's usable range near 1.1 V at
tt, not the 1.25 V of the pump's linear range. The switch legs are not the
limit, because vgn is taken from the servo in this deck as in the loop.

The runs of section 3 sit 0.17 V below that level, which covers a further
parting of about 3.2 ns at 140 uA. The ripple does not count against it,
because the servo takes the mean of vpump through its 1.1 us RC.

5 Proposed change
=================

No ratio from 10 to 20 needs a change of the window, the pumps' currents or
the loop filter. The modulator's swing stays single-sided and inside both
lock flags at every ratio, the coarse integrator pins the mean spacing, and
the fine node's ripple stays inside the pump's range with 0.12 V to spare at
N = 10.

The offset servo of the fine pump should hold mid at the mean of vpump up
to at least VDD/2 + 0.35 V (1.25 V) at every corner, where it now holds to
about 1.0 V at tt. Out of regulation the servo lets the offset current fall
as the fine node rises, which is the positive feedback of section 2. It
would drive any run whose fine node's mean passes about 1.1 V, at any
ratio. The earlier run at 17.x showed that signature, though its servo
differed and its range was not measured. The cause inside the servo (its amplifier's
output range or the replica's headroom) was not traced. The change can be
checked with the static pump deck at vpump from 0.55 to 1.25 V, for an
offset-to-UP ratio within 1 % at every level and corner. A row of that kind
would catch the fault before a loop run does.

The datasheet's statement that the modulator's swing stays inside the
window should read that the swing stays after the reference edge, within
two ring periods of the coarse null.

6 Not run
=========

The settling run at 16 + 525909/2^20 (run folder ratio_16p501546) was
stopped before it finished, so it gives its operating point only. No run was
made at 14.3 on this commit, and none at ss or ff. The servo's levels were read at tt only, on the extracted
pump. The model of sections 1 and 2 takes the static pump currents and one
lumped capacitance on the fine node, so it gives no figure for the
pumps' near-lock charge, which the near-lock deck of the model bench reads
in both modes.
