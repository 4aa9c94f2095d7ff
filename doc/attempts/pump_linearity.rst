==========================================
Fine-pump linearity from one swept run
==========================================

The rows pump_linearity (gain_dev_3ns_pct, at most 3 % over ±3 ns at code 16
with five mismatch samples at every corner), pump_linearity_wide
(gain_dev_pct, at most 5 % over ±1.3 rad) and pump_curvature
(beta_abs_per_rad, at most 0.01 /rad) come from the cp bench, and pump_match
and pump_match_corners take fine_shift_mv from the same run. Until commit
537c21b the bench read every figure off one grid of 13 phases 1 ns apart, and
the figures depended on where the grid fell: at ss a grid 0.2 ns later read
gain_dev 5.33 % and a mismatch sample swept from 1 ns later read
gain_dev_3ns 3.31 %. This record covers a swept run built to replace the grid
and the attempts to hold its cost. The swept decks and their fit were not
merged into the cp bench, because of the cost of section 5, and the bench
still reads its 13-point grid, now after 12 settling cycles (signoff/pending,
pump_ss_droop). The deck, fit and tests of the swept run are not in the
project, so this record is what remains of them.

1 Swept run
===========

One transient holds the whole measurement. The divider edge stays at its
lowest delay while the pumps settle, then moves up by a fixed step every
reference cycle across the range, then returns down for a few cycles. Each
cycle's charge gives one point, and model/pump_fit.py fits the figures. The
counts of a run are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Count
     - Value
     - Reason
   * - Divider edge step
     - 0.1 ns
     - one phase a cycle, no grid to place
   * - Settling cycles
     - 24
     - the fine pump settles over about 25 cycles at ss
   * - Phases up
     - 103
     - lock ± 1.3 rad, a margin of 0.7 ns for the lock point, four more at
       the start
   * - Phases back down
     - 12
     - the lag of the on-levels, from the last eight
   * - Phases left out after each turn
     - 4
     - transient of the start and of the return
   * - Reference cycles
     - 139
     - 34 in the stepped bench
   * - Step limit
     - 25 ps
     - section 2

dI/dφ at each phase is the slope of a parabola through the points within
0.5 ns, one output period at 1000 MHz and so the modulator's smallest phase
step, and beta comes from the parabola fitted over lock ± 1.3 rad. The up
sweep reads the pump a lag behind the moving edge and the return reads it a
lag ahead, so their difference over the return's phases gives the lag, which
the fit removes from the phases of the fine and coarse currents separately.
The lag was below 0.0001 rad in every run at 25 ps, so the return mostly
shows that it is small. The deck writes its counts to cp_plan.txt, and the
fit refuses a table whose phases do not follow them or whose step is over
0.1 ns.

2 Attempts
==========

The cp bench with 34 cycles at a 25 ps step limit cost 1.5 CPU minutes a run
in CI, and the swept run has about four times the cycles. Larger step limits
were tried to hold the cost. The table below gives the runs of the cp deck at
tt, schematic with the PFD and fine pump extracted, outside signoff and on a
machine shared with other simulations, so their CPU seconds are not given.
Every figure is from the fit of section 1 on the up sweep and the first 12
phases back of each run.

.. list-table::
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Run
     - Newton iterations
     - Scatter (nA)
     - beta (1/rad)
     - gain_dev (%)
     - gain_dev_3ns (%)
     - fine_shift (mV)
     - Result
   * - 25 ps, reltol 1e-3, 99 phases up and down
     - 495,703
     - 3
     - 0.00489
     - 0.65
     - 0.54
     - 93.52
     - reference
   * - 30 ps, reltol 1e-3, 103 phases up, 12 back
     - 247,391
     - 14
     - 0.00451
     - 1.46
     - 1.46
     - 93.69
     - slopes ripple from phase to phase
   * - 35 ps, reltol 1e-3, 103 phases up, 12 back
     - 224,128
     - 6
     - 0.00461
     - 0.83
     - 0.83
     - 93.25
     - slopes ripple from phase to phase
   * - 50 ps, reltol 1e-3, 107 phases up and down
     - 308,843
     - 12
     - 0.00592
     - 2.61
     - 2.61
     - 92.72
     - slopes ripple from phase to phase
   * - 100 ps, reltol 1e-3, 99 phases up and down
     - 206,933
     - 52
     - 0.00030
     - 5.97
     - 5.97
     - 93.00
     - beta off by 0.0046 /rad
   * - 100 ps, reltol 1e-4, 107 phases up and down
     - 403,634
     - 17
     - 0.00360
     - 1.07
     - 1.06
     - 93.28
     - no cheaper than 25 ps

Device bypass at 25 ps saved 2 % of the iterations and raised the scatter
from 6 to 33 nA on a short sweep, so it was not kept. Above 25 ps the time
steps fall differently on neighbouring cycles, so the error varies from phase
to phase and reads as gain deviation, and not in order of the step limit
(30 ps was worse than 35 ps). The step limit stays 25 ps, at about 2,200
iterations a cycle.

The sweep down, which cancelled the lag point by point, was cut to twelve
phases because the lag was below 0.0001 rad. Splitting the up and down
sweeps of the 25 ps run moved fine_shift by 0.07 mV and beta by 0.0001 /rad.

3 Settling
==========

The stepped bench's figures at ss came from a settling tail, not from the
pump. With eight settling cycles its up sweep read up to 0.57 uA away from its
down sweep (tt 0.21 uA), and the average of the two halved the tail but did
not cancel it, so it moved with the sweep's start. The swept run at ss with 12
settling cycles still read gain_dev 1.93 %, all of it at the low end of the
range, and 0.48 % with 40 settling cycles, where the fine current moved
0.07 nA over the last settling cycle against 71 nA with 12.

4 Figures
=========

The figures of the runs are given below. Every run is of the schematic with
the PFD and fine pump extracted, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - beta (1/rad)
     - gain_dev (%)
     - gain_dev_3ns (%)
     - fine_shift (mV)
     - Lock (rad)
   * - tt, stepped bench (scratch run at commit 537c21b)
     - 0.00224
     - 0.56
     - 0.47
     - 93.40
     - 2.406
   * - tt, swept, 12 settling cycles, 107 phases up (signoff sim of
       signoff/grifo.toml, cp bench at tt)
     - 0.00504
     - 0.64
     - 0.61
     - 93.40
     - 2.400
   * - ss, stepped bench (scratch run at commit 537c21b)
     - 0.00896
     - 3.71
     - 1.77
     - 77.96
     - 2.820
   * - ss, swept, 12 settling cycles, 107 phases up (scratch run)
     - 0.00393
     - 1.93
     - 0.46
     - 80.02
     - 2.820
   * - ss, swept, 40 settling cycles, 107 phases up (scratch run)
     - 0.00384
     - 0.48
     - 0.46
     - 80.02
     - 2.820

The bench as committed, with 24 settling cycles, was not run in full: the
simulations on this machine were stopped before it could be. It has not been
run at ff, nor with mismatch samples, and signoff/cp_fine.toml has not been
run with the swept deck of the fine pump alone.

5 Cost
======

The swept run has 139 reference cycles against 34 at the same step limit, so
it costs about four times the stepped run. The signoff sim run at tt above
took 1411 CPU seconds on a loaded machine, where the stepped bench took 417.
At the 1.5 CPU minutes a stepped run took in the CI run of 04b558f, the 23
runs of the cp bench grow from 34 to about 140 CPU minutes, and that CI run's
total from 119.4 to about 225 of the 240-minute budget. This exceeds the
2.5 CPU minutes a run that the design review (section 5, D2) set for the cp
bench, and it is not resolved here.
