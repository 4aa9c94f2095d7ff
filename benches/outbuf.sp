* outbuf testbench
* ============================================================================
* outbuf.sp   output driver duty and power at 1000 MHz
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdd       0    {vdd}
Vdut     vdd_dut   0    {vdd}

* ----------------------------------------------------------------------------
* Clock and enable drivers
* ----------------------------------------------------------------------------
Vclk     clk_n     0    pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Xclk     clk_n 0 0 vdd vdd in     sky130_fd_sc_hd__inv_4
Cin      in        0    20f

* en drops at 32 ns to check that out is held low
Ven      en_n      0    pwl(0 0 32n 0 32.05n {vdd})
Xen      en_n 0 0 vdd vdd en      sky130_fd_sc_hd__inv_1
Cen      en        0    20f

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
Xdut     in en out vdd_dut 0    outbuf
Cload    out       0    0.2p
Cwire    out       0    20f

.option method=trap xmu=0.45

.control
set num_threads=1

* work done, made before the analysis so that it outlives it
let transients = 0
let tran_ns    = 0

tran 1p 40n 0 2p
let transients = transients + 1
let tran_ns    = floor(vecmax(time)*1e9 + 0.5)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Figures come from vector arithmetic on a uniform 1 ps grid, because meas
* prints its own name = value lines. The window holds exactly ten periods.
linearize v(out) v(vdd) v(vdd_dut) i(Vdut)
let half = mean(v(vdd)) / 2
let window = (time ge 20n) * (time lt 30n)
let high = v(out) gt half
let duty_pct = 100 * mean(high * window) / mean(window)
let power_mw = -1e3 * mean(i(Vdut) * v(vdd_dut) * window) / mean(window)

let n = length(high)
let inside = window[1,n-1]
let rises = (n - 1) * mean(((high[1,n-1] - high[0,n-2]) gt 0.5) * inside)

let held = (time ge 36n) * (time le 40n)
let out_off = vecmax(v(out) * held)
let swing_low = vecmin(v(out) + 10 * (1 - window))
let swing_high = vecmax(v(out) * window)

echo "note: $&rises rising edges in the window, swing $&swing_low to $&swing_high V, $&out_off V with en low"

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* A missing vector makes the condition false, so only a full pass exits 0.
if rises > 9.5 and rises < 10.5 and swing_low < 0.1 * half and swing_high > 1.9 * half and out_off < 0.1 * half
  print duty_pct
  print power_mw
  * CPU time and work of this run, read by the CI report
  echo "note: count $&transients transient of $&tran_ns ns, $&rises output periods measured"
  shell sh $ROOT/scripts/cpu_note.sh
  quit 0
end
echo "error: out does not toggle once a period, or is not held low with en low"
quit 1
.endc
.end
