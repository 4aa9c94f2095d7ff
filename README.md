# GRIFO

GRIFO is a fractional-N clock generator IP for a system on chip in SKY130 at
1.8 V. It multiplies a 50 MHz reference to any output from 500 to 1000 MHz, and
ships with an APB register interface and C bring-up code.

Its loop uses dual-loop tuning. The fine pump is one pMOS and one nMOS switch a
leg with a switched offset sink, each switch gate driven to an on-level from a
replica bias, and its node is held at VDD/2 by a res_high_po divider (R4/R5).
Only the UP pulse answers phase error, so the detector stays linear in
fractional mode. Beside it a slow cascode coarse pump integrates on a 60 pF MIM
node and tracks band, supply and temperature, so the bandwidth is set by the
fine path alone and holds over bands and corners.

## 1 Block diagram

```
 ref_in --> refbuf --ref------> pfd --up,dn,window--> cp_fine ---vpump--> lpf --vfine---+
              |                  ^   \--late,early    cp_coarse --vcoarse--------------+
           ref_clk               | fdiv                                               v
              v               mmd <---------------------- clk -------------------- vco --> outbuf --> clk_out
 PCLK, APB -> grifo_ctrl <-- clk_div        div_n[4:0] from the MASH
              (SystemVerilog) --> pll_en, ana_en, pfd_en, pump_en, band, trim, window_en, cal_up, cal_dn, preset
                                  bias --> ibias_cp (coarse pump), ibias_vco (ring), ibias_rep (fine pump replica, V/R)
```

## 2 Results

Every figure below comes from the schematic: xschem netlists of the leaf cells
with junction areas and estimated wire loads, and no block drawn yet. Each
names its bench in `signoff run signoff/grifo.toml`, from one run of .ci/run
in a clean clone of commit d7bc6eb. A sample row gives the worst of its
mismatch samples. Rows of the model, the logic and the flow are not built yet
and stand in signoff/pending, as does every row that is missed.

The loop bench runs the specification's two runs, because the whole
transistor loop costs hours of CPU a corner. The settling run keeps refbuf,
bias, PFD, both pumps and the filter on transistors, while the ring and the
divider are event-driven models fitted at the corner to the transistor ring's
tuning line and the transistor divider's delay. It runs in integer mode with
the offset window off, N = 20 at 1000 MHz and the MASH in the loop, takes a
0.5 rad reference step at 3 us and runs to 7 us. Lock, phase spread and spur
come from its last ten reference cycles. Ten reference cycles of the whole
transistor deck (939 MOSFETs, of which the divider has 359 and the PFD
146) then start in lock from its end state, with reference offsets of 0.1 rad
of each sign, and give the count, the sign of the correction and the power.
The frac bench is a settling run at N = 14 + 0.3 with the window on.

The table below gives every row of the specification and of the project at
every corner. An empty cell is a corner at which the row is not judged.

| Row | Figure | Run | tt | ss | ff | Limit |
|---|---|---|---|---|---|---|
| range_low | fmin_mhz | vco bench | 226.5 | 136.8 | 371.3 | at most 500 MHz |
| range_high | fmax_mhz | vco bench | 1864 | 1315 | 2791 | at least 1000 MHz |
| band_overlap | overlap_min_pct | vco bench | 28.81 | 27.74 | 32.39 | at least 10 % |
| bandwidth_min | bw_min_mhz | model | not built |  |  | at least 1.5 MHz |
| bandwidth_max | bw_max_mhz | model | not built |  |  | at most 2.5 MHz |
| phase_margin | pm_min_deg | model | not built |  |  | at least 55 deg |
| cold_start | cold_start_us | model | not built |  |  | at most 40 us |
| jitter_integer | jitter_int_ps | model | not built |  |  | at most 12 ps rms |
| jitter_fractional | jitter_frac_ps | model | not built |  |  | at most 50 ps rms (stretch) |
| bringup_bands | bringup_missed | model | not built |  |  | at most 0 bands |
| lock_typical_ppm | lock_ppm | loop, settling run | 1.593 |  |  | at most 100 ppm |
| lock_typical_ps | lock_ps | loop, settling run | 1.439 |  |  | at most 100 ps |
| lock_ppm | lock_ppm | loop, settling run | 1.593 | 3.878 | 1.639 | at most 100 ppm |
| lock_ps | lock_ps | loop, settling run | 1.439 | 1.999 | 14.48 | at most 100 ps |
| lock_fractional_ppm | lock_ppm | frac, settling run | 164.6 |  |  | at most 100 ppm |
| model_peak | peak_err_pct | model against the loop's settling run | not built |  |  | at most 20 % |
| model_settling | settle_err_pct | model against the loop's settling run | not built |  |  | at most 20 % |
| lock_count | count_errors | loop, ten transistor cycles | 0 | 0 | 0 | at most 0 cycles |
| lock_correction | correction_errors | loop, ten transistor cycles | 0 | 0 | 0 | at most 0 offsets |
| reference_spur | spur_rejection_db | loop, settling run | 45.33 | 62.42 | 45.99 | at least 35 dB |
| reference_spur_window | spur_rejection_db | frac, settling run | 31.32 |  |  | at least 40 dB (stretch) |
| power_analog | analog_mw | loop, ten transistor cycles | 4.383 |  |  | at most 14 mW |
| power_logic | power_mw | flow | not built |  |  | at most 14 mW |
| pfd_reset | reset_ps | pfd bench | 322.5 | 442.5 | 262.5 | at least 150, at most 700 ps |
| pump_curvature | beta_abs_per_rad | cp bench | 0.005782 | 0.00211 | 0.008343 | at most 0.01 1/rad |
| pump_linearity | gain_dev_3ns_pct | cp bench | 0.588 (worst of 5) | 0.6284 (worst of 5) | 1.564 (worst of 5) | at most 3 % |
| pump_linearity_wide | gain_dev_pct | cp bench | 0.6935 | 0.7404 | 1.066 | at most 5 % |
| pump_match | fine_shift_mv | cp bench | 101 (worst of 10) |  |  | at most 100 mV |
| pump_match_corners | fine_shift_mv | cp bench | 60.27 | 55.25 | 63.34 | at most 100 mV |
| divider_errors | errors | div bench | 0 | 0 | 0 | at most 0 cycles |
| divider_headroom | div_headroom_pct | model | not built |  |  | at least 10 % |
| refbuf_duty | duty_pct | refbuf bench | 49.7 | 49.8 | 49.25 | at least 40, at most 60 % |
| bias_current | ibias_ua | bias bench | 10.49 | 10.62 | 10.84 | at least 5, at most 20 uA |
| bias_start | start_ns | bias bench | 126.1 | 142.4 | 111.5 | at most 1000 ns |
| outbuf_duty | duty_pct | outbuf bench | 47 | 47.3 | 46.1 | at least 40, at most 60 % |
| logic_bench | failures | logic bench | not built |  |  | at most 0 cases |
| logic_reset | unknown_outputs | logic bench | not built |  |  | at most 0 outputs |
| flow_setup | setup_slack_ns | flow | not built |  |  | at least 0 ns |
| flow_hold | hold_slack_ns | flow | not built |  |  | at least 0 ns |
| flow_route | violations | flow | not built |  |  | at most 0 violations |
| pfd_window | window_ns | pfd bench | 6.929 | 8.1 | 5.872 | at least 5, at most 11 ns |
| pfd_enable | en_low_pulses | pfd bench | 0 | 0 | 0 | at most 0 pulses |
| lock_window_late | late_threshold_ns | pfd bench | 8.051 | 8.881 | 6.919 | at least 5 ns |
| lock_window_early | early_threshold_ns | pfd bench | 8.456 | 9.904 | 7.115 | at least 5 ns |
| icp_rb | icp_rb_mv | pump bench | 1253 | 1198 | 1311 | at least 882, at most 1638 mV |
| icp_rb_cold | icp_rb_mv | pump bench |  | 1169 |  | at least 882, at most 1638 mV |
| icp_rb_hot | icp_rb_mv | pump bench |  |  | 1193 | at least 882, at most 1638 mV |
| up_offset | up_offset_pct | pump bench | 0.2404 | 0.04869 | 0.2785 | at least -5, at most 5 % |
| up_offset_cold | up_offset_pct | pump bench |  | 0.4999 |  | at least -5, at most 5 % |
| up_offset_hot | up_offset_pct | pump bench |  |  | 0.1292 | at least -5, at most 5 % |
| switching_dev | switching_dev_pct | pump bench | 0.6748 | 0.4192 | 0.8045 | at most 2 % |
| pump_swing | gain_swing_pct | pump bench | 3.015 | 2.774 | 3.2 | at most 5 % |
| coarse_charge | coarse_charge_fc | coarse bench | 1.642 | 1.295 | 2.31 | at most 5 fC |
| coarse_on | coarse_on_ps | coarse bench | 84.1 | 108.5 | 55.2 | at most 150 ps |
| band_overlap_cold | overlap_min_pct | vco bench |  | 16.64 |  | at least 10 % |
| divider_fast | errors_fast | div bench | 1 | 0 | 10 | at most 0 cycles |

Three rows are missed and stand in signoff/pending with their attempt records
in doc/attempts/: pump_match (one mismatch sample of ten at 101.0 mV), the
project's divider_fast (1 wrong cycle at tt and 10 at ff at the ring's fastest
band plus 10 %) and lock_fractional_ppm (164.6 ppm, a low-frequency phase
wander in window mode). The stretch row reference_spur_window is missed too.

The loop bench took 698, 663 and 866 CPU s at tt, ss and ff in the CI run
above (settling run 256, 246 and 350 s, ten transistor cycles 227, 212 and
279 s), and the frac bench 580 s at tt. The whole transistor loop for 7 us is
not run.

The plots below show the settling run at tt (loop bench, schematic, from the
CI run above) and the ring's tuning curves at tt (vco bench, schematic, drawn
by model/plot_tuning.py).

![Settling run at tt](doc/loop_settle_tt.png)

![Tuning curves at tt](doc/vco_tuning_tt.png)

### CPU time

CI must pass on two cores within 120 minutes, so it is held to 240 CPU minutes.
.ci/run prints the CPU minutes of each bench and stage. The CI run above took
the following.

| Bench or stage | Runs | CPU minutes |
|---|---|---|
| bias | 3 | 0.0 |
| coarse | 3 | 1.4 |
| cp | 23 | 54.2 |
| div | 3 | 9.4 |
| frac | 1 | 9.7 |
| loop | 3 | 37.1 |
| outbuf | 3 | 0.1 |
| pfd | 3 | 3.4 |
| pump | 5 | 2.0 |
| refbuf | 3 | 1.1 |
| vco | 4 | 5.8 |
| build (stage) | | 0.5 |
| test (stage) | | 1.2 |
| signoff-grifo (stage) | | 127.4 |
| total | | 129.1 |

## 3 Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the closed
loop at the typical corner (block fits, settling run and ten transistor
cycles) and prints its figures. The second builds everything and runs the
tests, and is the command that CI calls.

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

`make bench-NAME` runs one bench at the typical corner, and `make crossings`
runs every block bench at the crossings of the ranges (outside CI, recorded in
doc/crossings.rst).

## 4 Layout of the repository

The table below says where each part lives.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols |
| spice/ | levels above the leaf cells (mmd, grifo_ana) and the modulator's co-simulation wrapper |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice testbenches of the blocks |
| model/ | loop script, edge measurements, pump fit and plots (NumPy, SciPy) |
| scripts/ | Tcl and shell scripts run by make and CI (netlisting, CPU report) |
| signoff/ | sign-off configuration, locked limits and open items |
| crossings/ | configuration of the blocks at the crossings, outside CI |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
| doc/ | design review, design failures, crossings, attempt records, plots |
