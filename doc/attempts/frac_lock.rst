==========================================
Fractional lock with the redrawn fine pump
==========================================

The row lock_fractional_ppm holds the mean frequency error of the oscillator
over the last 200 reference cycles of the frac bench to 100 ppm at tt. The
frac bench is a settling run at N = 14 + 0.3 (715 MHz) with the offset window
on, the MASH in the loop, the ring and divider as fitted models and every
other block on transistors, with the PFD and the fine pump extracted from
their layouts. The row was met with the earlier fine pump. With the pump
redrawn with mid-rail gate drivers the run at tt read 1482.6 ppm at reltol
1e-4 (frac bench in the CI run of commit 73b98c1), and the loop never
settled. The fine node swung 0.49 to 1.35 V and the oscillator 655 to
770 MHz in a limit cycle of about 3.5 MHz that grew over the 8 us.

1 Pump nulls in window mode
===========================

In window mode the fine pump's UP legs answer the phase error and its offset
legs sink for the window after each reference edge. The coarse pump does the
same with its own UP and offset branches, and the loop settles where the
coarse pump's charge is zero, so the fine pump's charge at that spacing moves
the fine node off VDD/2. The edges below are read off the failing run at tt
(extracted PFD and fine pump), each from the reference buffer's output.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Edge
     - Start (ns)
     - Length (ns)
   * - UP at the PFD output
     - 0.82
     - spacing + 0.44
   * - Window at the pump's input stage
     - 0.89
     - 7.33
   * - UP switch gates (trim code 14)
     - 1.44
     - spacing + 0.67
   * - Offset switch gates
     - 1.22
     - 7.65

With the static currents of the averaged static deck (section 4, 139.2 uA UP
and 138.8 uA offset at code 16) the fine null falls at a spacing of about
7.0 ns. The coarse null lies at +7.50 ns (near-lock deck of the model bench
in the same CI run), so the two nulls part by about 0.5 ns on the static
currents. At the coarse null that deck measured +92 to +188 fC a cycle from
the fine pump, drifting over its 14 cycles, against +22 fC (49 ps) in
integer mode. A net fine charge of 92 to 188 fC a cycle holds the fine node
41 to 85 mV above VDD/2 through Rb (9 kohm), well inside VDD/2 ± 0.35 V. The parting therefore shifts the
fine node but cannot drive it out of its linear range.

2 Cause
=======

The offset on-level vgn comes from a servo that holds the replica node mid
at vpump, so that the offset legs carry the UP legs' current at the fine
node's level. The servo's Miller capacitor (1.5 pF) hangs on mid, and to move
mid with vpump the servo must first pull vgn away from its settled level.
The offset legs (seven times the replica at code 14) follow vgn during every
window, so a rise of vpump cuts the offset charge until the servo settles.
That is positive feedback on the fine node, against the node's own
capacitance of about 2.5 pF.

A deck of the extracted fine pump alone, with 7.9 ns UP pulses, 7.32 ns
windows at 50 MHz, trim code 14 and vpump stepped from 0.9 to 1.0 V by a
source, measured it (servo deck, reltol 1e-4). The second column puts an
ideal 286 kohm and 4 pF (1.1 us) between vpump and the servo's input in the
same netlist. For such a step the fine node's divider draws 222 fC a cycle
more, and the pump returned the changes of charge a cycle below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - After a 0.1 V step of vpump
     - Servo on vpump
     - Servo on the RC mean of vpump
   * - First cycle
     - +71 fC
     - -28 fC
   * - 40 ns
     - +165 fC (largest), vgn -23 mV
     - -14 fC, vgn +5 mV
   * - 0.1 us
     - +95 fC
     - -8 fC
   * - 0.5 us
     - +23 fC
     - -1 fC
   * - Sum over the first 0.75 us
     - +1725 fC
     - -151 fC

The excess over the settled change is about 840 fC, so the servo acts on
vpump as about -8 pF spread over a few hundred nanoseconds, which is near the
loop's own time scale. In the failing settling run the servo swings with the
limit cycle: vgn 0.73 to 1.04 V and mid 0.71 to 1.44 V, lagging vpump by
about a quarter period. A dip of 24 mV on vgn already adds 158 fC a cycle,
more than 1 ns of UP width.

The modulator's phase swing is not the cause. In the failing run the spacing
spans 2.25 to 12.96 ns, and with the servo reference held fixed (attempt 1)
it still spans 4.95 to 10.00 ns. The UP switches outlast the offset switches
beyond a spacing of 6.8 ns, and the late threshold lies at 8.80 ns, so both
are crossed in both runs, yet only the first oscillates. The late and early
flags only reach the control logic. The loop gain and delay of window mode
are the same in both runs too.

3 Attempts
==========

The attempts are listed below. Every figure is from the frac bench at tt with
the PDK's models, the PFD and the fine pump extracted from their layouts (a
netlist edit of the extracted pump where stated), and the fine node's range
is taken over the last 200 reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 14 24

   * - Attempt
     - What was run
     - reltol
     - lock_ppm
     - Fine node, spur
   * - 0
     - Redrawn fine pump as committed (frac bench in the CI run of commit
       73b98c1)
     - 1e-4
     - 1482.6 ppm
     - 0.49 to 1.35 V, 24.7 dB
   * - 1
     - As attempt 0 with the servo's reference input tied to a 0.9 V source
       inside the extracted pump, a test of the cause only (single run
       frac_diag_fixedref)
     - 1e-3
     - 26.6 ppm
     - 0.86 to 1.01 V, 37.9 dB
   * - 2
     - Servo reference taken from vpump through Rf (res_xhigh_po, about
       370 kohm) and Cf (3 pF MIM), 1.1 us, drawn and extracted (single run
       frac_fix1_tol3)
     - 1e-3
     - 14.1 ppm
     - 0.87 to 1.01 V, 37.8 dB
   * - 3
     - As attempt 2 at the bench's own tolerance (single run frac_fix1)
     - 1e-4
     - 15.6 ppm
     - 0.87 to 1.01 V, 37.8 dB
   * - 4
     - As attempt 3 with Rf drawn as a res_high_po snake of seven legs
       (about 355 kohm, 349.98 um extracted), the design as committed (single
       run frac_fix2)
     - 1e-4
     - 15.3 ppm
     - 0.87 to 1.01 V, 37.9 dB

The pump of attempt 2 passed DRC, LVS and extraction, but its cp bench in
``signoff run signoff/cp_fine.toml`` stopped at ss with a time step too
small at 582 ns, on a reference edge (run frac_cpfine_full, and again in a
run of that corner alone). The same deck with 1 fF more on the filter node,
or with Rf as an ideal 440 kohm resistor, ran to its end and read
pump_curvature 0.0091 /rad at ss (scratch runs). Because res_xhigh_po models
its body as a resistor that depends on node voltages, Rf of attempt 4 is
drawn from res_high_po, a plain resistor model, as the cell's other
resistors are. Its cp bench still stopped at ss on the same edge (run
frac_cpfine_ss2), and so did a copy of that deck with ``xmu=0.45`` (scratch
run). The cell grows from 55131 to 68362 um2 and from 200.4 to about 247 um
in width, its height unchanged. On the committed cell DRC, LVS and
extraction pass, and the cp bench reads pump_curvature 0.0032 /rad at tt
and 0.0064 /rad at ff (run frac_cpfine_full2), against 0.0081 /rad at worst
in the CI run of commit 73b98c1.

4 Static pump currents
======================

The static deck of the loop and model benches held vpump and vcoarse with
sources and read the currents at the last point of a 2 ns run. Plain trap
rang on those sources from one time point to the next, by ±4.4 uA on the
idle fine pump at tt, so the offset current read 134.8 uA in one run and
139.0 uA in another of the same pump. The rails were not the cause, since
vgn and mid stayed at their operating point over 3 us of the same deck
(scratch run). The deck now
runs 20 ns with ``xmu=0.45`` and averages each current over its last 10 ns.
At tt it reads 139.2 uA UP and 138.8 uA offset at code 16, and 20.9 uA for
both coarse branches (run frac_fix1_tol3), where the last-point reading gave
19.7 and 24.3 uA UP in two runs.

5 Open
======

The cp bench of the drawn fine pump stops at ss on the reference edge at
582 ns with the servo filter in place, while small changes to the filter
node let it finish. The cause is not found, so pump_curvature has no figure
at ss on the committed cell. The cp bench of the whole pump set (PFD, both
pumps and filter) runs to its end at ss on the committed cell and reads
beta 0.0112 /rad (single run frac_cp_ss, nominal corner only), against
0.0100 /rad in the CI run of commit 73b98c1, both above the 0.01 /rad of
pump_curvature.
