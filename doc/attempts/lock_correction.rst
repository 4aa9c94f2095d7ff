==========================================
Fine-node answer to reference offsets
==========================================

The row lock_correction counts the offsets of the ten-cycle transistor run
(loop bench) that the fine node does not answer with their own sign and at
least 1 mV. The run starts the whole transistor deck from the settling run's
end state and moves the reference by 0.1 rad in the plan 0, 0, 1, 1, 1, -1,
-1, -1, 0, 0. With every block from its schematic the row was met with no
error at tt, ss and ff. With the PFD and fine pump extracted from their
layouts it is missed by one offset at every corner, and the cause is in the
drawn fine pump (section 3).

1 Start of the ten-cycle run
============================

The ring and divider start from their enables, and the divider's first
counts after its enable are not whole, so the PFD is enabled only 6 ns ahead
of the first aligned reference edge, 26.6 ns into the run at tt. The pumps
are idle until then. In lock they hold the fine ladder above its resting
level (vfine 0.9157 V ahead of each reference edge at tt, against 0.8999 V at
rest), and over the idle start the ladder decays towards rest. Started at
its mean over the last reference cycle, vfine met the first aligned edge
8.9 mV below its lock level, the ring ran about 1.8 MHz slow, and the delay
and the fine-node step of the two cycles without offset drifted (table
below).

The run is now started as follows:

- A first start run of the deck, with the PFD held off, gives the first
  whole divider count and the ladder's idle decay, which is one exponential
  (27.4 ns towards 0.8999 V at tt, 8 uV rms off the fit).
- The fine ladder (vpump, the middle node and vfine) starts at the level
  that decays onto its pre-edge lock level at the first aligned edge.
- A second start run from that state gives the first whole count again, and
  the reference buffer's delay on the transistor run's own time step.
- The ten-cycle run is the same deck from the same state with the PFD
  enabled and the reference placed from that count and delay.

The start at tt is compared below with the settling run's lock, which has a
reference-to-divider delay of 0.090 ns and a fine-node step of 7.0 mV at
every edge. The figures are from the loop bench at tt with the PFD and fine
pump extracted (attempts 4 to 6).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Start
     - vfine at the first edge against lock
     - Delays of cycles 1 and 2
     - Fine-node steps of cycles 1 and 2
   * - Ladder at its mean, reference from the settling run's buffer delay
     - -8.9 mV
     - 0.115, 0.143 ns
     - 10.3, 9.7 mV
   * - Ladder precharged
     - +0.6 mV
     - 0.112, 0.112 ns
     - 8.4, 8.1 mV
   * - Ladder precharged, reference from the start run's buffer delay
     - +0.6 mV
     - 0.099, 0.102 ns
     - 8.0, 7.8 mV

The settling run, with its longer time step, gives a buffer delay of
0.7478 ns against 0.7344 ns in the start run, and the start run's own figure
is now used. About 10 ps of delay and 1 mV of fine step remain at tt. They do
not grow from cycle to cycle, and they are small beside the offsets of
318 ps.

At ss and ff the idle start lasts 15.7 and 19.8 ns, and the precharged
ladder meets the first aligned edge 0.4 mV below and 0.7 mV above its lock
level. At ff the first two delays read 0.084 and 0.088 ns against 0.080 ns in
lock, and the fine steps 5.4 and 4.8 mV against 5.2 mV. At ss the first
delay reads 0.095 ns against 0.097 ns, but the second reads 0.125 ns, and the
first fine steps read 2.4 and 2.7 mV against 1.1 mV in lock. The cause of
that drift at ss was not traced.

Note that the delays printed by the bench before this change paired each
reference edge with the nearest divider edge and left out the first
reference edge, which precedes its divider edge, so that list began at the
second cycle. Each reference edge is now paired with the divider edge of its
own cycle.

2 Attempts
==========

The attempts are listed below. Figures are from single runs of the loop bench
through signoff sim, one corner each, with the PFD and fine pump extracted
from their layouts and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Attempt
     - What was run
     - correction_errors
   * - 1
     - The fine pump as first drawn
     - 0 at tt, but the detector deck showed a fine dead band of 299 ps, so
       the answer came from pulses past the dead band
   * - 2
     - The input stage of the fine pump widened (NOR stage doubled, buffers
       8/4), which removed the dead band
     - 2 at tt, 1 at ss and 1 at ff
   * - 3
     - As attempt 2 with the offset NAND gates widened, which acts in window
       mode only (CI run)
     - 1 at tt, ss and ff
   * - 4
     - The design of attempt 3 and the bench unchanged, tt
     - 1 at tt (ninth edge, -1.2 mV)
   * - 5
     - Fine ladder precharged for the idle start (section 1), tt
     - 1 at tt (ninth edge, -1.1 mV)
   * - 6
     - As attempt 5, reference placed from the start run's buffer delay, tt
     - 1 at tt (ninth edge, -1.1 mV)
   * - 7
     - As attempt 6, ss
     - 1 at ss (ninth edge, +0.1 mV)
   * - 8
     - As attempt 6, ff
     - 1 at ff (ninth edge, -1.1 mV)
   * - 9
     - Fine pump with the new gate drivers (mid-rail trip, full overdrive,
       break-before-make), its schematic with wire-load estimates in place of
       the drawn cell, tt, reltol 1e-3
     - 0 at tt (fine gain near lock 1.057 times static)

The delays from each reference edge to the divider edge of its own cycle
and the fine-node steps of these runs follow. A step is the mean of vfine
over the 10 ns after the edge less its level 0.5 ns ahead of it, and an
offset's answer is its step less the step of the cycle before.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Delays (ns), cycles 1 to 10
     - Fine-node steps (mV), cycles 1 to 10
   * - 4
     - 0.115 0.143 0.474 0.414 0.325 -0.429 -0.462 -0.467 -0.123 -0.106
     - 10.3 9.7 18.5 14.9 11.7 0.9 2.7 3.7 2.5 2.9
   * - 5
     - 0.112 0.112 0.436 0.376 0.294 -0.451 -0.478 -0.477 -0.132 -0.113
     - 8.4 8.1 17.3 13.9 11.1 0.9 2.6 3.6 2.5 3.0
   * - 6
     - 0.099 0.102 0.427 0.370 0.289 -0.456 -0.482 -0.481 -0.134 -0.116
     - 8.0 7.8 17.1 13.8 11.0 0.8 2.7 3.7 2.6 3.0
   * - 7
     - 0.095 0.125 0.459 0.414 0.335 -0.418 -0.486 -0.535 -0.244 -0.279
     - 2.4 2.7 8.9 6.7 4.6 -2.2 -1.0 -0.4 -0.3 0.0
   * - 8
     - 0.084 0.088 0.430 0.389 0.329 -0.403 -0.412 -0.407 -0.061 -0.051
     - 5.4 4.8 13.6 11.9 10.4 1.7 3.1 3.8 2.7 3.3

The offsets at the third and sixth edges are answered at every run, the
sixth because the UP pulse that carried the earlier offset shrinks. The
return from -0.1 rad to zero at the ninth edge is answered with the wrong
sign at tt and ff and with 0.1 mV at ss, because the fine pump does not
answer a divider edge that leads (section 3).

3 Cause
=======

The drawn fine pump's DN switches hardly conduct for pulses of the length
that the loop makes. The charge per cycle into a held vpump at tt (trim code
16, vpump 0.9189 V, vcoarse 0.8905 V) is given below against the divider
edge's planned spacing from the reference edge, for the four pairings of
drawn and schematic cells. It comes from the loop bench's detector deck, run
outside the bench with spacings from +300 to -500 ps, three cycles at each
and the last two kept. The drawn PFD skews the divider pin by -54 ps against
the schematic PFD's -5 ps, and its reset pulse is 470 to 510 ps wide against
about 300 ps.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Spacing (ps)
     - Both drawn (fC)
     - Both schematic (fC)
     - Drawn PFD, schematic pump (fC)
     - Schematic PFD, drawn pump (fC)
   * - +300
     - +74.2
     - +69.2
     - +79.6
     - +53.9
   * - +100
     - +45.5
     - +39.2
     - +51.5
     - 0.0
   * - 0
     - +27.3
     - +14.6
     - +37.3
     - 0.0
   * - -100
     - +21.0
     - +9.1
     - +24.8
     - 0.0
   * - -200
     - +25.2
     - +7.0
     - +12.5
     - 0.0
   * - -300
     - +28.9
     - -4.5
     - -0.2
     - 0.0
   * - -400
     - +29.2
     - -16.5
     - -13.0
     - -0.1
   * - -500
     - +26.6
     - -28.8
     - -25.2
     - -0.8

With the drawn pump the fine charge does not fall as the divider edge leads
by more, and from -100 to -400 ps it rises, so a return from a leading
divider edge towards lock is answered with the wrong sign. The drawn PFD
with the schematic pump falls by 125 fC/ns on that side. In the drawn pump
the DN pulse reaches dnx about 0.25 ns later than in the schematic, and the
gate of the leg-4 DN switch, charged from the DN on-level (vgd, 0.88 V)
through its pass device, peaks at 0.16 V for a 506 ps DN pulse and at
0.72 V at the end of a 1.05 ns pulse, where the schematic reaches 0.81 V
within 0.5 ns. The UP gates, pulled down to their on-level through an nMOS,
follow within the pulse. With the schematic PFD's shorter pulses the drawn
pump answers neither side below +300 ps. The same deck with both cells drawn
at ss (trim code 21) gives +1.4, +0.5, +0.9 and +0.6 fC at 0, -100, -300 and
-500 ps, and at ff (trim code 11) +22.3, +21.7, +25.7 and +25.6 fC, so the
DN side is dead at every corner. The schematic pair also loses
charge monotony between -50 and -150 ps (+5.6 to +10.3 fC), which is smaller
than the 0.1 rad offsets of the plan.

4 Redesigned gate drive
=======================

The fine pump's switch gates are now driven from their rails by passes with
full overdrive and released and restored in break-before-make order (design
review, section 6, E1). Attempt 9 ran the loop bench at tt with that pump's
schematic in place of the drawn cell (a local configuration without the
cp_fine layout key, not committed) and met the row, with the detector deck's
fine gain near lock at 1.057 times static against 1.45 on the first drawn
pump. The CI run of the redrawn pump gives the figures at every corner.

Attempt 10 ran the loop bench on the redrawn pump, drawn and extracted. The
CI run of 73b98c1 met the row at ss and ff (no offset answered with the wrong
sign) and stopped at tt in its ten-cycle run, because the precharged start
run took a divider edge from before the ring's first edge as its first whole
count. With that edge left out, and with the transistor run keeping the
precharged run's starting state (section 5), the loop bench met the row at
tt with the settling run at reltol 1e-3 (build/signoff/loop_tt3) and at
reltol 1e-4 (settling run of build/signoff/loop_tt4, transistor runs repeated
from it). The delays of the ten cycles at reltol 1e-4 were 0.039, 0.072,
0.426, 0.388, 0.319, -0.422, -0.407, -0.340, 0.076 and 0.114 ns, and the fine
node stepped by 1.9, 3.2, 14.1, 11.4, 9.0, -14.1, -10.3, -7.4, 6.3 and
5.9 mV. With the settling run to 5 us the loop bench met the row at tt, ss
and ff (build/signoff/loop5_tt, loop5_ss and loop5_ff), with no count error
at any corner.

5 Divider start-up in the transistor run
========================================

The divider leaves its enable in a state that the operating point decides,
and that state changed with the reference buffer's starting nodes, which
depend on the reference phase. At tt the precharged start run counted its
first whole period from 24.68 ns, while the transistor run, started at its
aligned phase, gave divider edges at 8.66 and 20.68 ns, so only 10 of the 11
divider edges fell inside the run. The transistor run now starts from the
precharged run's own state and sources, and its reference takes the aligned
phase in a jump on a crest of the sine before the detector starts, one
divider period after the first whole count. Up to the jump the two runs are
the same circuit.
