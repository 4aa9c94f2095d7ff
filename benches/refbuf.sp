* refbuf testbench
* ============================================================================
* refbuf.sp   reference buffer duty at both input amplitudes
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
Vdd      vdd       0    {vdd}
Vsmall   vdd_small 0    {vdd}
Vlarge   vdd_large 0    {vdd}

* en rises at 100 ns and drops again at 0.95 us to check the disabled state
Ven      en_n      0    pwl(0 {vdd} 100n {vdd} 100.05n 0 0.95u 0 0.95005u {vdd})
Xen      en_n 0 0 vdd vdd en      sky130_fd_sc_hd__inv_1
Cen      en        0    20f

* ----------------------------------------------------------------------------
* Reference sources, 50 MHz through 50 ohm
* ----------------------------------------------------------------------------
Vsmall_in  src_small  0   sin(0 0.2 50meg)
Rsmall_in  src_small  in_small  50
Vlarge_in  src_large  0   sin(0 0.9 50meg)
Rlarge_in  src_large  in_large  50
Cin_small  in_small   0   20f
Cin_large  in_large   0   20f

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
Xsmall   in_small en ref_small clk_small vdd_small 0    refbuf
Xlarge   in_large en ref_large clk_large vdd_large 0    refbuf

* PFD flip-flop clock pin, and a 50 fF clock tree, each with 20 fF of wire
Xpfd_small  ref_small 0 0 0 vdd vdd q_small   sky130_fd_sc_hd__dfxtp_1
Xpfd_large  ref_large 0 0 0 vdd vdd q_large   sky130_fd_sc_hd__dfxtp_1
Cref_small  ref_small  0   20f
Cref_large  ref_large  0   20f
Cclk_small  clk_small  0   70f
Cclk_large  clk_large  0   70f

.option method=trap xmu=0.45

.control
set num_threads=1

* work done, made before the analysis so that it outlives it
let transients = 0
let tran_ns    = 0

tran 10p 1.2u 0 40p
let transients = transients + 1
let tran_ns    = floor(vecmax(time)*1e9 + 0.5)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Figures come from vector arithmetic on a uniform 10 ps grid, because meas
* prints its own name = value lines. The window holds exactly ten periods.
* The self-bias settles with a time constant near 70 ns at ss and 125 C,
* so the duty in it is within 0.05 % of its final value.
linearize v(vdd) v(ref_small) v(ref_large) v(clk_small) v(clk_large) i(Vsmall) i(Vlarge)
let half = mean(v(vdd)) / 2
let window = (time ge 0.7u) * (time lt 0.9u)
let off = (time ge 1.1u) * (time le 1.2u)
let n = length(window)

let high_small = v(ref_small) gt half
let high_large = v(ref_large) gt half
let duty_small = 100 * mean(high_small * window) / mean(window)
let duty_large = 100 * mean(high_large * window) / mean(window)
let duty_clk_small = 100 * mean((v(clk_small) gt half) * window) / mean(window)
let duty_clk_large = 100 * mean((v(clk_large) gt half) * window) / mean(window)

let inside = window[1,n-1]
let rises_small = (n - 1) * mean(((high_small[1,n-1] - high_small[0,n-2]) gt 0.5) * inside)
let rises_large = (n - 1) * mean(((high_large[1,n-1] - high_large[0,n-2]) gt 0.5) * inside)

let power_small = -1e3 * mean(i(Vsmall) * window) / mean(window) * 2 * half
let power_large = -1e3 * mean(i(Vlarge) * window) / mean(window) * 2 * half
let off_ua = -1e6 * mean((i(Vsmall) + i(Vlarge)) * off) / mean(off) / 2
let off_out = vecmax((v(ref_small) + v(ref_large) + v(clk_small) + v(clk_large)) * off)

echo "note: ref duty $&duty_small % at 0.2 V, $&duty_large % at 0.9 V"
echo "note: ref_clk duty $&duty_clk_small % at 0.2 V, $&duty_clk_large % at 0.9 V"
echo "note: $&rises_small and $&rises_large rising edges in the window"
echo "note: power $&power_small mW at 0.2 V, $&power_large mW at 0.9 V"
echo "note: with en low, $&off_ua uA per block and outputs below $&off_out V"

* worst of the two amplitudes
if abs(duty_small - 50) > abs(duty_large - 50)
  let duty_pct = duty_small
else
  let duty_pct = duty_large
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* A missing vector makes the condition false, so only a full pass exits 0.
if rises_small > 9.5 and rises_small < 10.5 and rises_large > 9.5 and rises_large < 10.5 and off_out < 0.1 * half and off_ua < 1
  print duty_pct
  * CPU time and work of this run, read by the CI report
  echo "note: count $&transients transient of $&tran_ns ns, $&rises_small and $&rises_large reference periods measured at 0.2 and 0.9 V"
  shell sh $ROOT/scripts/cpu_note.sh
  quit 0
end
echo "error: ref does not toggle once a period, or en low leaves outputs or current on"
quit 1
.endc
.end
