pfd testbench: reset pulse, offset window, enable and lock flag thresholds
* =============================================================================
* pfd.sp   phase-frequency detector testbench
* =============================================================================

.param tcyc  = 20n
.param tref  = 12n
.param tdiv  = 12n
.param ten   = 2n
.param wen   = 1
.param twoff = 1u

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

vsup    vdd     0  {vdd}
vgnd    vss     0  0

vrefsrc ref_src 0  pulse(0 {vdd} {tref} 100p 100p {tcyc/2-100p} {tcyc})
vdivsrc div_src 0  pulse(0 {vdd} {tdiv} 100p 100p {tcyc/2-100p} {tcyc})
vensrc  en_src  0  pwl(0 0 {ten} 0 {ten+100p} {vdd})
vwensrc wen_src 0  pwl(0 {wen*vdd} {twoff} {wen*vdd} {twoff+100p} 0)

* kit drivers
xrefa   ref_src  vss vss vdd vdd ref_b     sky130_fd_sc_hd__inv_1
xrefb   ref_b    vss vss vdd vdd ref       sky130_fd_sc_hd__inv_2
xdiva   div_src  vss vss vdd vdd div_b     sky130_fd_sc_hd__inv_1
xdivb   div_b    vss vss vdd vdd div       sky130_fd_sc_hd__inv_2
xena    en_src   vss vss vdd vdd en_b      sky130_fd_sc_hd__inv_1
xenb    en_b     vss vss vdd vdd en        sky130_fd_sc_hd__inv_1
xwena   wen_src  vss vss vdd vdd wen_b     sky130_fd_sc_hd__inv_1
xwenb   wen_b    vss vss vdd vdd window_en sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Device under test and loads
* -----------------------------------------------------------------------------

xdut ref div en window_en up dn window late early vdd vss pfd

* pump switch gates and wire
cup     up      vss  35f
cdn     dn      vss  35f
cwindow window  vss  35f

* logic flip-flop inputs and wire
xlatein  late  late_clk  vss vss vdd vdd late_q  sky130_fd_sc_hd__dfxtp_1
xearlyin early late_clk  vss vss vdd vdd early_q sky130_fd_sc_hd__dfxtp_1
vlateclk late_clk 0 0
clate   late    vss  20f
cearly  early   vss  20f
cref    ref     vss  20f
cdiv    div     vss  20f
cen     en      vss  20f
cwen    window_en vss 20f

.control

* loop state lives in the const plot, so it outlives each transient
let failures  = 0
let pulses    = 0
let vhalf     = 0.9
let skew      = 0
let reset_s   = 0
let window_s  = 0
let lock      = 0
let near      = 0
let far       = 0
let middle    = 0
let flagged   = 0
let other     = 0
let stop      = 0
let delay     = 0
let offset    = 0
let read      = 0
let step      = 0
let late_win  = 0
let early_win = 0
let late_int  = 0
let early_int = 0
let flag_runs  = 0
let thresholds = 0
let transients = 0

* -----------------------------------------------------------------------------
* Enable low with the window on, then reset pulse at zero phase error
* -----------------------------------------------------------------------------

* ref and div rise together every 20 ns. en and window_en switch at 45 ns,
* so the pulses before then are counted and the cycle at 72 ns gives the
* overlap of up and dn with the window off.
alterparam ten   = 45n
alterparam twoff = 45n
reset
tran 10p 95n 0 20p
let transients = transients + 1
let vhalf = mean(v(vdd)) / 2

let held = time lt 45n
foreach node up dn window
  let high   = (v($node) gt vhalf) * held
  let count  = length(high)
  let pulses = pulses + high[0] + mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
end

* The overlap is integrated rather than timed from edges, so a pulse that
* never reaches vdd/2 reads as zero instead of voiding the run.
let overlap    = (v(up) gt vhalf) * (v(dn) gt vhalf)
let up_high    = v(up) gt vhalf
let dn_high    = v(dn) gt vhalf
let overlap_s  = -1
let up_s       = -1
let dn_s       = -1
let ref_rise   = -1
let div_rise   = -1
let window_top = -1
let flags_top  = -1
meas tran overlap_s  integ overlap   from=70n to=90n > /dev/null
meas tran up_s       integ up_high   from=70n to=90n > /dev/null
meas tran dn_s       integ dn_high   from=70n to=90n > /dev/null
meas tran ref_rise   when v(ref)=$&vhalf rise=1 from=70n > /dev/null
meas tran div_rise   when v(div)=$&vhalf rise=1 from=70n > /dev/null
meas tran window_top max v(window) from=50n to=95n > /dev/null
let flag_sum   = v(late) + v(early)
meas tran flags_top  max flag_sum from=60n to=95n > /dev/null
if overlap_s < 0 or up_s < 0 or dn_s < 0 or ref_rise < 0 or div_rise < 0 or window_top < -0.5 or flags_top < -0.5
  echo "error: a measure of the reset run failed"
  let failures = failures + 1
end
let reset_s = overlap_s
let skew    = div_rise - ref_rise
if abs(skew) > 0.2n
  echo "error: ref and div reach the pins $&skew s apart"
  let failures = failures + 1
end
if window_top > vhalf
  echo "error: window opens with window_en low"
  let failures = failures + 1
end
if flags_top > vhalf
  echo "error: a lock flag rises at zero phase error with the window off"
  let failures = failures + 1
end
echo "note: up $&up_s s and dn $&dn_s s high at zero phase error, pin skew $&skew s"

* -----------------------------------------------------------------------------
* Window width, and no flag with div 6 ns after ref
* -----------------------------------------------------------------------------

* 6 ns lies inside both lock thresholds at every corner: late needs the
* window's end plus 5 ns, early needs div ahead of ref.
alterparam ten   = 2n
alterparam twoff = 1u
alterparam tdiv  = 18n
reset
tran 10p 72n 0 20p
let transients = transients + 1
let win_rise  = -1
let win_fall  = -1
let flags_top = -1
meas tran win_rise  when v(window)=$&vhalf rise=1 > /dev/null
meas tran win_fall  when v(window)=$&vhalf fall=1 > /dev/null
let flag_sum  = v(late) + v(early)
meas tran flags_top max flag_sum from=35n to=72n > /dev/null
if win_rise < 0 or win_fall < 0 or flags_top < -0.5
  echo "error: a measure of the window run failed"
  let failures = failures + 1
end
if flags_top > vhalf
  echo "error: a lock flag rises with div 6 ns after ref and the window on"
  let failures = failures + 1
end
let window_s = win_fall - win_rise

alterparam tcyc = 60n

* -----------------------------------------------------------------------------
* Lock flag thresholds
* -----------------------------------------------------------------------------

* Each run has one ref edge and one div edge, from cleared latches. The div
* edge sits middle past the lock point (side 1, late) or ahead of it (side -1,
* early). The lock point is the window's end with the window on and the ref
* edge without it. Run 0 must flag at the far end, run 1 must flag neither
* side at the near end, and the rest bisect to 0.1 ns. The figure is the
* largest error left unflagged, so it errs low.
foreach windowed 1 0
  alterparam wen = $windowed
  let lock = window_s * $windowed
  foreach side 1 -1
    let near = 1n * $windowed + 0.3n * (1 - $windowed)
    let far  = (19.5n - lock) * ($side gt 0) + (lock + 6n) * ($side lt 0)
    let far  = far * $windowed + 5n * (1 - $windowed)
    let step = 0
    dowhile step < 30
      let middle = far * (step eq 0) + near * (step eq 1) + (far + near) / 2 * (step gt 1)
      let delay  = 12n + lock + $side * middle - skew
      let offset = lock + $side * middle
      let stop   = 12n + offset * (offset gt 0) + 2.5n
      alterparam tdiv = $&delay
      reset
      tran 20p $&stop 0 50p
      let transients = transients + 1
      let flag_runs  = flag_runs + 1
      let late_end  = -1
      let early_end = -1
      let read = stop - 0.1n
      meas tran late_end  find v(late)  at=$&read > /dev/null
      meas tran early_end find v(early) at=$&read > /dev/null
      if late_end < -0.5 or early_end < -0.5
        echo "error: flags not read at delay $&middle s, side $side, window_en $windowed"
        let failures = failures + 1
        let step = 99
      end
      let flagged = (late_end gt vhalf) * ($side gt 0) + (early_end gt vhalf) * ($side lt 0)
      let other   = (late_end gt vhalf) * ($side lt 0) + (early_end gt vhalf) * ($side gt 0)
      if step eq 0
        if flagged eq 0
          echo "error: side $side not flagged at $&middle s, window_en $windowed"
          let failures = failures + 1
          let step = 99
        end
      end
      if step eq 1
        if flagged + other > 0
          echo "note: side $side flagged at the near end $&middle s, window_en $windowed"
          let far  = near
          let near = 0
          let step = 99
        end
      end
      if step gt 1
        if step < 99
          let far  = middle * flagged + far * (1 - flagged)
          let near = near * flagged + middle * (1 - flagged)
        end
      end
      if other > 0
        echo "error: side $side raised the other flag at $&middle s, window_en $windowed"
        let failures = failures + 1
      end
      let step = step + 1
      if step > 1
        if far - near < 0.1n
          let step = step + 99
        end
      end
    end
    echo "note: window_en $windowed side $side flags between $&near and $&far s"
    let thresholds = thresholds + 1
    let late_win  = late_win + near * ($side gt 0) * $windowed
    let early_win = early_win + near * ($side lt 0) * $windowed
    let late_int  = late_int + near * ($side gt 0) * (1 - $windowed)
    let early_int = early_int + near * ($side lt 0) * (1 - $windowed)
  end
end
setplot const

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if failures > 0
  echo "error: $&failures pfd bench checks failed"
  quit 1
end
let reset_ps               = reset_s * 1e12
let window_ns              = window_s * 1e9
let en_low_pulses          = pulses
let late_threshold_ns      = late_win * 1e9
let early_threshold_ns     = early_win * 1e9
let late_threshold_int_ns  = late_int * 1e9
let early_threshold_int_ns = early_int * 1e9
print reset_ps window_ns en_low_pulses late_threshold_ns early_threshold_ns
print late_threshold_int_ns early_threshold_int_ns
* CPU time and work of this run, read by the CI report
let single_runs = transients - flag_runs
echo "note: count $&transients transients, $&single_runs for the reset pulse and window, $&flag_runs to bisect $&thresholds flag thresholds"
shell sh $ROOT/scripts/cpu_note.sh
.endc

.end
