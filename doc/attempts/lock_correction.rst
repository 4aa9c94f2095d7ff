==========================================
Fine-node answer to reference offsets
==========================================

The row lock_correction counts the offsets of the ten-cycle transistor run
(loop bench) that the fine node does not answer with their own sign and at
least 1 mV. The run starts the whole transistor deck from the settling run's
end state and moves the reference by 0.1 rad in the plan 0, 0, 1, 1, 1, -1,
-1, -1, 0, 0. With every block from its schematic the row was met with no
error at tt, ss and ff.

1 Attempts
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
     - the same as attempt 2 is expected

2 Findings
==========

At tt the transistor run started with a reference-to-divider delay of
1.86 ns against the settling run's lock delay of 0.075 ns, and the delay fell
over the first five cycles (1.86, 1.80, 1.33, 0.90, -0.12 ns), so the fine
node was still answering the pull-in when the offsets changed. At ss the
return from -0.1 rad to zero at the ninth edge moved the fine node by 0.1 mV.
The cause of the start offset at tt is not traced. The settling run itself
locks at every corner (lock_ps 3.1, 3.0 and 5.6 ps).
