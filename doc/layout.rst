==========================================
GRIFO drawn cells
==========================================

1 Design
========

Two cells are drawn: the PFD and the fine pump. Each is placed and wired by one
Magic Tcl script (layout/pfd.tcl and layout/cp_fine.tcl, run by ``make
layout``) with the kit's device generators and kit standard cells, and every
port is labelled on metal in the top cell. The GDS goes to build/layout and is
never committed. signoff/pfd.toml and signoff/cp_fine.toml sign the cells off
with Magic's full rules and the kit's KLayout deck, LVS against the schematic
without its estimated wire loads, and a capacitance-only extraction. The main
configuration, signoff/grifo.toml, simulates the two extracted netlists in
every bench, the loop and model benches included, and the other blocks from
their schematics.

The PFD is drawn in function blocks in signal order, with the reset loop and
the timer nets on the top tracks. The fine pump holds one column for each unit
of a leg, with its UP, DN and offset devices one above the other so that they
follow the same gradient, in a centroid order with dummies at both ends. Every
switch gate driver lies in the row above the array, and the switching nets are
joined by metal4 columns among their own devices.

2 Area and wiring
=================

The figures below come from ``signoff run signoff/pfd.toml`` and ``signoff
run signoff/cp_fine.toml`` on the extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Devices
   * - pfd
     - 5148
     - 324.5
     - 146 MOSFETs, kit cells and two snaked res_high_po resistors
   * - cp_fine
     - 60928
     - 3555
     - legs, replica bias, servo amplifiers and 26 MIM units

3 Rows before and after extraction
==================================

The table below gives the rows that bear on the drawn cells. The schematic
figures are from the CI run of commit ebd70c3, with the estimated wire loads of
5 fF a net inside a cell. The extracted figures are from the CI run of commit
04b558f (signoff/grifo.toml), except pfd_reset of the drawn PFD alone and
pump_curvature of the drawn fine pump alone, which are from ``signoff run
signoff/pfd.toml`` and ``signoff run signoff/cp_fine.toml`` in the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 14 31 31

   * - Row
     - Limit
     - Schematic tt / ss / ff
     - Extracted tt / ss / ff
   * - pfd_reset (pfd.toml)
     - 150 to 700 ps
     - 322.5 / 442.5 / 262.5
     - 480 / 682.5 / 405
   * - pfd_window
     - 5 to 11 ns
     - 6.93 / 8.10 / 5.87
     - 7.30 / 8.62 / 6.12
   * - lock_window_late
     - at least 5 ns
     - 8.05 / 8.88 / 6.92
     - 8.87 / 9.80 / 7.67
   * - lock_window_early
     - at least 5 ns
     - 8.46 / 9.90 / 7.12
     - 8.98 / 10.63 / 7.43
   * - pump_curvature
     - at most 0.01 /rad
     - 0.0058 / 0.0021 / 0.0083
     - 0.0023 / 0.0089 / 0.0068
   * - pump_curvature (cp_fine.toml, pump alone)
     - at most 0.01 /rad
     - not run
     - 0.0029 / 0.0064 / 0.0079
   * - pump_linearity_wide
     - at most 5 %
     - 0.69 / 0.74 / 1.07
     - 0.55 / 3.63 / 0.94
   * - pump_linearity (worst of 5 samples)
     - at most 3 %
     - 0.59 / 0.63 / 1.56
     - 0.48 / 2.18 / 0.83
   * - pump_match_corners
     - at most 100 mV
     - 60.3 / 55.3 / 63.3
     - 93.4 / 78.3 / 96.7
   * - lock_ps
     - at most 100 ps
     - 1.44 / 2.00 / 14.5
     - 2.54 / 1.31 / 1.50
   * - reference_spur
     - at least 35 dB
     - 45.3 / 62.4 / 46.0
     - 40.0 / 54.8 / 42.2
   * - lock_correction
     - at most 0
     - 0 / 0 / 0
     - 1 / 1 / 1

The PFD's reset pulse grows by
150 to 240 ps with its wiring, so the drawn PFD leaves 17.5 ps of margin at ss
in its own configuration. The fine pump's shift of the fine node grows by about
35 mV with the drawn offset wiring. signoff/pending lists the rows that are
missed and doc/failures.rst (sections 10 to 12) the failures met on the way.

4 Planted fault
===============

tests/faults/pfd_window_d_open.patch clears the contact flag of the D pin in
the pin table of layout/pfd.tcl, so the window flip-flop's D is left floating.
The [[fault]] entry of signoff/pfd.toml expects LVS of the drawn PFD to fail.

5 Pictures
==========

The pictures are rendered from the built GDS by layout/render.py (``make
doc/pfd_layout.png doc/cp_fine_layout.png``).

.. image:: pfd_layout.png

.. image:: cp_fine_layout.png
