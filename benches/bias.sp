* bias testbench
* ============================================================================
* bias.sp   bias start-up and output current
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
Vdd      vdd     0      {vdd}
Vdut     vdd_dut 0      {vdd}
Venb     en_n    0      pwl(0 {vdd} 200n {vdd} 200.05n 0)
Xdrive   en_n 0 0 vdd vdd en    sky130_fd_sc_hd__inv_1
Cen      en      0      20f

* ----------------------------------------------------------------------------
* Block and receivers
* ----------------------------------------------------------------------------
Xdut     en ibias_cp ibias_vco ibias_rep vdd_dut 0    bias

* Zero-volt sources only read the currents, so the loads see the pins directly.
Vsense_cp   ibias_cp   load_cp    0
Vsense_vco  ibias_vco  load_vco   0
Vsense_rep  ibias_rep  load_rep   0
Ccp      ibias_cp    0    20f
Cvco     ibias_vco   0    20f
Crep     ibias_rep   0    20f
Xload_cp   load_cp  load_cp  0 0  sky130_fd_pr__nfet_01v8  W=4 L=0.5 nf=1 m=1
Xload_vco  load_vco load_vco 0 0  sky130_fd_pr__nfet_01v8  W=4 L=0.5 nf=1 m=1

* the fine pump takes the replica reference into a diode of this size
Xload_rep  load_rep load_rep 0 0  sky130_fd_pr__nfet_01v8  W=2 L=2 nf=1 m=2

* Damp trapezoidal ringing, which otherwise shows as a slow 5 % drift in the
* sense-source currents.
.option method=trap xmu=0.45

.control
set num_threads=1

* work done, made before the analysis so that it outlives it
let transients = 0
let tran_ns    = 0

tran 0.1n 3u 0 1n
let transients = transients + 1
let tran_ns    = floor(vecmax(time)*1e9 + 0.5)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Every figure comes from vector arithmetic on a uniform grid, because meas
* prints its own name = value lines.
linearize v(vdd) v(en) i(Vsense_cp) i(Vsense_vco) i(Vsense_rep) i(Vdut)

let above = v(en) gt mean(v(vdd)) / 2
let t_en = vecmin(time + (1 - above))
let off_window = (time ge 100n) * (time le 190n)
let end_window = (time ge 2.8u) * (time le 3u)
let i_off = mean(i(Vsense_cp) * off_window) / mean(off_window)
let i_cp = mean(i(Vsense_cp) * end_window) / mean(end_window)
let i_vco = mean(i(Vsense_vco) * end_window) / mean(end_window)
let i_rep = mean(i(Vsense_rep) * end_window) / mean(end_window)
let i_rep_off = mean(i(Vsense_rep) * off_window) / mean(off_window)

* last time either current lies outside 2 % of its final value
let error_rel = abs(i(Vsense_cp) - i_cp) / i_cp
let error_rep = abs(i(Vsense_rep) - i_rep) / i_rep
let t_settle = vecmax(((error_rel gt 0.02) + (error_rep gt 0.02) gt 0) * time)

let ibias_ua = i_cp * 1e6
let start_ns = (t_settle - t_en) * 1e9
let vco_ua = i_vco * 1e6
let off_na = i_off * 1e9
let irep_ua = i_rep * 1e6
let rep_off_na = i_rep_off * 1e9
let supply_ua = -1e6 * mean(i(Vdut) * end_window) / mean(end_window)
let supply_off_na = -1e9 * mean(i(Vdut) * off_window) / mean(off_window)
echo "note: ibias_vco $&vco_ua uA, output currents with en low $&off_na and $&rep_off_na nA"
echo "note: supply $&supply_ua uA with en high, $&supply_off_na nA with en low"

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* A missing vector makes every condition false, so only a full pass exits 0.
if t_en > 190n and t_en < 300n and i_cp > 1n and i_rep > 1n and t_settle > t_en and t_settle < 2.7u and abs(off_na) < 100 and abs(rep_off_na) < 100
  print ibias_ua
  print start_ns
  print irep_ua
  * CPU time and work of this run, read by the CI report
  echo "note: count $&transients transient of $&tran_ns ns"
  shell sh $ROOT/scripts/cpu_note.sh
  quit 0
end
echo "error: en edge, currents, settling or off currents out of range"
quit 1
.endc
.end
