==========================================
Divider counting speed
==========================================

The divider (mmd) must count moduli 10 to 20 at the fastest band plus 10 %
at each corner. The div bench takes that frequency from the process of the
corner (1925 MHz at tt, 1353 MHz at ss and 2882 MHz at ff, from a fastest
band of 1750, 1230 and 2620 MHz), and it runs the same moduli once more at
1.25 times that frequency to give fmax_mhz, the higher of the two that
counts right. All figures below are from the schematic.

The crossings take the figure of their process, because the bench does not
know the ring's fastest band there. At ff_hot_low (ff, 125 °C, 1.71 V) the
divider miscounts at 2882 MHz, a frequency the ring is not expected to reach
at 125 °C and 1.71 V. A static run at that crossing counted modulus 10 right
at 2.5 GHz and wrong (16 cycles) at 2882 MHz: the first static cell then
needs about 535 ps from its clock to its output against an input period of
347 ps. The ring's fastest band at each crossing, from the vco bench, settles
whether this is a fault.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result
   * - 1
     - Clock gated by a kit and2_4 ahead of the TSPC cell, as in the first
       divider. Static cells on two buffered clock phases, three stages from
       clock to output
     - The gate's output rose to 1.05 V only at tt and 2.6 GHz. The static
       cell took 700 ps from clock to output at tt; modulus 15 counted 22 at
       tt and 2.2 GHz, and 30 at ff and 2882 MHz
   * - 2
     - Static cells on clk and one inverted phase, output one inverter after
       the slave node; and2_4 gate kept
     - Modulus 20 counted 21 at tt and 1925 MHz, modulus 15 counted 30 at ff
       and 2882 MHz
   * - 3
     - Kit nand2_2 gate and one inverter in the TSPC cell. TSPC state
       flip-flop with three pMOS in series
     - Right at tt and ss. Modulus 15 counted 16 and modulus 20 counted 22 at
       ff and 2882 MHz: the gate's slow rise shortened the clock-low phase,
       in which a_x did not charge
   * - 4 (built)
     - No gate, two-inverter input buffer in the TSPC cell, TSPC state
       flip-flop stored in true polarity with two pMOS in series on the
       common transition
     - Counts right at the fastest band plus 10 % at tt, ss and ff; fails
       at 1.25 times that at tt and ff, and at ff_hot_low at 2882 MHz
   * - 5
     - Static cell transfer gates 0.84 um, master inverter 1.26/0.65 um,
       outputs 2.0/1.0 and 1.68/0.84 um (scratch run at ff_hot_low)
     - Modulus 10 right at 2.5 GHz as before, and no fdiv edge at all at
       2882 MHz in 40 ns; not kept

At tt and 1.25 times the fastest band (2406 MHz) the divider started from
its operating point with the register still holding its power-up content,
and ran with fdiv pulses too short to pass the register's load buffer, so
the register never loaded (static modulus 10 counted 4). Below the fastest
band plus 10 % it starts and loads at every corner that was run.

The built divider gave the following div bench figures. At ff_hot_low all
errors are at 2882 MHz. At ss_cold the one error is the step from 9 to 16
at 1200 MHz: cell 3 reads its bit two input periods after the clock edge
that ends mod_out, and the new word reaches it too late, because fdiv
follows that edge by the delay of the TSPC cell, nor2_2 and clkbuf_4 and
the register loads after fdiv. A shorter path from the clock edge to fdiv
would widen this margin; the register's setup to div_n (3 ns after fdiv)
leaves no room to load earlier. The same steps at 1000 MHz, the highest
rate at which the modulator runs in the loop, counted right at ss_cold (a
copy of the bench with fslow set to 1000 MHz, run once outside CI).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Fastest band plus 10 %
     - errors
     - fmax_mhz (lower bound)
   * - tt
     - 1925 MHz
     - 0
     - 1925
   * - ss
     - 1353 MHz
     - 0
     - 1691
   * - ff
     - 2882 MHz
     - 0
     - 2882
   * - ss_cold
     - 1353 MHz (ss)
     - 1
     - none
   * - ff_hot_low
     - 2882 MHz (ff)
     - 12
     - none
   * - ss_low_passives
     - 1353 MHz (ss)
     - 0
     - 1691
   * - ff_high_passives
     - 2882 MHz (ff)
     - 0
     - 2882

After the ring was rebuilt its fastest band reads 1864, 1315 and 2791 MHz at
tt, ss and ff (vco bench), so the div bench now runs the static moduli at
2050, 1446 and 3070 MHz and judges them apart from the 1200 MHz run, as
errors_fast under the row divider_fast. The built divider (attempt 4) gave 1
wrong cycle at tt and 2050 MHz and 10 at ff and 3070 MHz, and none at ss and
1446 MHz (signoff sim, one run at each corner). The row stays open.

The specification's row divider_headroom rests on the same limit. The model
bench measures the fastest band on its own ring ramps (1852, 1303 and about
2750 MHz at tt, ss and ff) and runs the transistor divider with static moduli
10 to 20 at 1.00, 1.10 and 1.25 times that frequency. In the CI run of commit
25ec394 it counted right up to 1.10 times at tt (10 %), 1.25 times at ss
(25 %) and only 1.00 times at ff, where it miscounts at 1.10 times (0 %, a
lower bound). No further attempt was made on the divider itself, so the four
attempts above stand for both rows, and divider_headroom stays open at ff.
