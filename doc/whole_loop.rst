==========================================
GRIFO whole transistor loop record
==========================================

1 Run
=====

The whole transistor loop is the settling run of the loop bench with the ring
and the divider on transistors too, so every block of grifo_ana is on
transistors. It runs outside CI with ``make loop-full``, one ``signoff sim``
of whole/grifo_whole.toml per corner, and the corners run side by side. The
run of a corner keeps its deck, log and record in
build/whole/CORNER/spec/whole/CORNER, and its summary in build/whole/CORNER.log.

The run is set by the make variables below.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Variable
     - Default
     - Use
   * - WHOLE
     - build/whole
     - Folder of the runs, in place of build/whole above
   * - WHOLE_CORNERS
     - tt ss ff
     - Corners, each in its own folder
   * - WHOLE_STOP_NS
     - 7000
     - Stop time of the transient in ns, 300 at least
   * - WHOLE_SEGMENT_NS
     - 500
     - Loop time between writes of the record in ns, 50 at least

Note that ``signoff sim`` empties its output folder first, so a new
``make loop-full`` removes the record of the last run at the same corner.
A record that is to be kept must be copied away before.

2 Record
========

The transient is paused every segment of loop time by ngspice breakpoints
(``stop when time = T``). At each pause the deck writes everything simulated
so far to whole_part.raw, renames it to whole.raw and resumes. The rename
leaves the previous record whole if the run is killed while writing, so a run
stopped at any time loses at most the segment it was in. The last write, at
the stop time, gives the record that the finished run is analysed from, as it
was before the run was segmented. Each pause also forces a time point, where
the time step is cut as at any source breakpoint of the deck.

After every write the deck appends the loop time of the write and ngspice's
CPU seconds so far to whole_cpu.txt (for example ``3e-07 488.15``). The CPU
time is read from /proc by model/ngspice_cpu.py, because ngspice's own
analysis time is wall time and its standard output is held back until it
exits. The log (whole.log) shows each pause as it comes, as a line
``condition met: stop when time = ...``.

ngspice reports the first pause as ``doAnalyses: Too many iterations without
convergence`` and ``tran simulation interrupted``. The message is left over
from the gmin stepping of the operating point, and later pauses read
``doAnalyses: pause requested``. Neither is a failure. After every write the
shell puts a line of its own in the log, for example ``whole record written
at 5e-07 s of loop time, run resumes``, and the last one ends in ``run
finished``. A run that is still going has no further output until its next
write, so the log of a live run ends with such a line.

3 Reading a record
==================

A finished run prints its figures at its end, as the loop bench takes them
from its settling run. The record of a run that is still running, or that was
stopped, is read with ``make loop-full-record`` (or
``build/venv/bin/python model/whole_record.py FOLDER`` for one folder). It
takes the corner, supply and stop time from the folder's whole.sp and applies
the same analysis to whatever whole.raw holds. Its first note gives how far
the run got, for example ``the run stopped at 4.000 us of 7.000 us at tt``.

The partial figures differ from the finished run's as follows:

* Lock, spur and power are taken over the last ten reference cycles that the
  record holds, so they describe the loop at that time.
* The reference step is left out until ten reference cycles follow it.
* cpu_s is the last CPU time in whole_cpu.txt, and cpu_s_per_ns divides it
  by the loop time of that write. Before the first write cpu_s is left out.

A record shorter than 300 ns is refused, because the edge trains need twelve
reference cycles.

4 Trials
========

Three short runs at tt checked the record, from the extracted PFD and fine pump
and the other blocks' schematics. Their lock figures are of a loop that has
not settled and are not results.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Run
     - Record
     - Reading
   * - ``make loop-full WHOLE_CORNERS=tt WHOLE_STOP_NS=300 WHOLE_SEGMENT_NS=100``
     - Written at 100, 200 and 300 ns, before the CPU marks were added
     - Finished, cpu_s 505.3 (1.68 s per ns). The record read back gives
       the finished run's lock_ppm, lock_ps, spur_rejection_db and analog_mw
       exactly.
   * - The same with WHOLE_STOP_NS=500, its ngspice killed at about 340 ns
     - Written at 100, 200 and 300 ns
     - At 200 ns refused (300 ns at least). After the kill read as stopped
       at 0.300 us of 0.500 us, with the same four figures as the finished
       300 ns run, and cpu_s 488.2 at 300 ns (1.63 s per ns).
   * - The 7 us deck at tt run by ngspice with one pause at 500 ns and its
       end moved to 600 ns
     - Written at 500 and 600 ns
     - The first pause logged the leftover message of section 2 and the run
       went on to 600 ns. CPU 788.7 s at 500 ns and 960.0 s at 600 ns.
