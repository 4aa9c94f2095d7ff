# GRIFO

GRIFO is a fractional-N clock generator IP for a system on chip in SKY130 at
1.8 V. It multiplies a 50 MHz reference to any output from 500 to 1000 MHz, and
ships with an APB register interface and C bring-up code.

Its loop uses dual-loop tuning. The fine pump is one pMOS and one nMOS switch a
leg with a switched offset sink, and its node is held at VDD/2 by a res_high_po
divider (R4/R5). Only the UP pulse answers phase error, so the detector stays
linear in fractional mode. Beside it a slow cascode coarse pump integrates on a
60 pF MIM node and tracks band, supply and temperature, so the bandwidth is set
by the fine path alone and holds over bands and corners.

## 1 Block diagram

```
 ref_in --> refbuf --ref------> pfd --up,dn,window--> cp_fine ---vpump--> lpf --vfine---+
              |                  ^   \--late,early    cp_coarse --vcoarse--------------+
           ref_clk               | fdiv                                               v
              v               mmd <---------------------- clk -------------------- vco --> outbuf --> clk_out
 PCLK, APB -> grifo_ctrl <-- clk_div        div_n[4:0] from the MASH
              (SystemVerilog) --> pll_en, ana_en, pfd_en, pump_en, band, trim, window_en, cal_up, cal_dn, preset
                                  bias --> ibias_cp, ibias_vco
```

## 2 Results

All figures below come from the schematic (xschem netlists with junction
areas and estimated wire loads, no layout yet). Each names its bench in
`signoff run signoff/grifo.toml`, from one run of .ci/run in a clean clone.
The table below gives them against the specification's limits.

| Row | Figure (bench) | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| range_low | fmin_mhz (vco) | 258.8 | 158.6 | 427.9 | at most 500 MHz |
| range_high | fmax_mhz (vco) | 1746.9 | 1231.7 | 2618.7 | at least 1000 MHz |
| band_overlap | overlap_min_pct (vco) | 22.0 | 17.6 | 26.0 | at least 10 % |
| pfd_reset | reset_ps (pfd) | 322.5 | 457.5 | 255.0 | 150 to 700 ps |
| pfd_window | window_ns (pfd) | 7.44 | 10.42 | 5.34 | 5 to 11 ns |
| lock_window_late, _early | late/early_threshold_ns (pfd) | 8.43 / 8.44 | 8.01 / 7.25 | 6.26 / 6.31 | at least 5 ns |
| pump_curvature | beta_abs_per_rad (cp) | 0.00035 | 0.0016 | 0.00028 | at most 0.01 /rad |
| pump_linearity | gain_dev_pct (cp) | 0.21 | 0.64 | 0.43 | at most 5 % |
| pump_match | fine_shift_mv (cp) | 33.1 (worst of 10 mismatch samples) | 115.6 (not judged) | 68.2 (not judged) | at most 100 mV, tt with 10 mismatch samples |
| divider_errors | errors (div) | 0 | 0 | 0 | 0 at 1200 MHz |
| refbuf_duty | duty_pct (refbuf) | 49.7 | 49.8 | 49.3 | 40 to 60 % |
| bias_current | ibias_ua (bias) | 10.49 | 10.62 | 10.84 | 5 to 20 uA |
| bias_start | start_ns (bias) | 38.1 | 46.6 | 31.0 | at most 1000 ns |
| outbuf_duty | duty_pct (outbuf) | 47.0 | 47.3 | 46.1 | 40 to 60 % |
| lock_ppm | lock_ppm (loop) | 285.1 | 573.0 | 1445.5 | at most 100 ppm |
| lock_ps | lock_ps (loop) | 57.2 | 87.5 | 241.1 | at most 100 ps |
| power_analog | analog_mw (loop) | 4.22 | 3.44 (not judged) | 5.50 (not judged) | at most 14 mW at tt |
| reference_spur (stretch) | spur_rejection_db (loop) | 35.4 | 35.1 | 29.3 | at least 40 dB |
| lock_fractional_ppm | lock_ppm (frac) | 1671 | | | at most 100 ppm |

The divider figures come from the div bench's own decks at each corner before
the CI run (through signoff sim at ss, and the same composed decks run directly
at tt and ff), because the CI run ended after this table was written.

The loop bench runs the specification's two-run fallback, because the whole
transistor loop needs about 6 hours of CPU for 7 us. A settling run on models
fitted to the blocks at the corner takes the 0.5 rad reference step, and a
transistor run of 26 reference cycles, started from the fitted loop's final
state, gives the lock figures over its last ten cycles. The transistor run took
2275 s of CPU at tt and 1773 s at ss, and the settling run 412 s at tt.
The short transistor run still drifts with the coarse handoff, so lock_ppm is
missed (doc/attempts/lock_ppm.rst). Every row that is not met, and every part
of the specification not built yet, is listed in signoff/pending.

The plots below show the settling run on fitted models at tt, with the 0.5 rad
reference step at 3 us, and the transistor run at tt (vcoarse, vfine and the
ring's frequency). Both were written by model/run_corner.py in the CI run.

![Settling run on fitted models at tt](doc/loop_settle_tt.png)

![Lock transient on transistors at tt](doc/loop_lock_tt.png)

## 3 Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the closed
loop on transistors at the typical corner and prints its figures. The second
builds everything and runs the tests, and is the command that CI calls.

```
make loop
make test
```

The project needs these tools on the machine: ngspice 45 with XSPICE and the
Icarus co-simulation library, xschem, Icarus Verilog, tclsh, Python 3.11 and the
SKY130 kit under PDK_ROOT (sky130A). The Python packages are pinned in
requirements.txt and installed into build/venv by make.

It also needs `signoff`, the sign-off command that judges the benches against
the specification's limits (`signoff run signoff/grifo.toml`). Only its last
line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the list of open items, signoff/pending, which CI prints.

## 4 Layout of the repository

The table below says where each part lives.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols |
| spice/ | levels above the leaf cells (mmd, grifo_ana) and the modulator's co-simulation wrapper |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice testbenches of the blocks |
| model/ | loop script, measurements and fits (NumPy, SciPy) |
| scripts/ | Tcl scripts run by make (netlisting) |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
| doc/ | design review, design failures, attempt records |
