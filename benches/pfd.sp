pfd testbench: reset pulse, offset window, enable and lock flags
* =============================================================================
* pfd.sp   phase-frequency detector testbench
* =============================================================================

.param vdd   = 1.8
.param tper  = 20n
.param tref  = 12n
.param tdiv  = 12n
.param ten   = 50n
.param wen   = 1

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

vsup    vdd       0  {vdd}
vgnd    vss       0  0

vrefsrc ref_src   0  pulse(0 {vdd} {tref} 100p 100p {tper/2-100p} {tper})
vdivsrc div_src   0  pulse(0 {vdd} {tdiv} 100p 100p {tper/2-100p} {tper})
ven     en        0  pwl(0 0 {ten} 0 {ten+100p} {vdd})
vwen    window_en 0  {wen*vdd}

* edge shaping
xrefa ref_src vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_1
xrefb ref_b   vss vss vdd vdd ref   sky130_fd_sc_hd__inv_2
xdiva div_src vss vss vdd vdd div_b sky130_fd_sc_hd__inv_1
xdivb div_b   vss vss vdd vdd div   sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Device under test and loads
* -----------------------------------------------------------------------------

xdut ref div en window_en up dn window late early vdd vss pfd

* pump switch gate plus wire
cup     up      vss  35f
cdn     dn      vss  35f
cwindow window  vss  35f

* logic input plus wire
clate   late    vss  25f
cearly  early   vss  25f
cref    ref     vss  20f
cdiv    div     vss  20f

.control

* the loop state lives in the const plot, so it outlives each transient
let vhalf      = 0.9
let reset_s    = 0
let window_s   = 0
let offset_s   = 0
let failures   = 0
let late_s     = 0
let early_s    = 0
let late_bare  = 0
let early_bare = 0
let asserted   = 0
let tdiv_next  = 0
let pulses     = 0
let centre     = 0
let near       = 0
let far        = 0
let stage      = 0
let phase      = 0

* -----------------------------------------------------------------------------
* Enable held low for two cycles, then window on at zero phase error
* -----------------------------------------------------------------------------

tran 10p 85n 0 20p
let vhalf = mean(v(vdd)) / 2

let early_part = time lt 50n
foreach node up dn window
  let high   = (v($node) gt vhalf) * early_part
  let count  = length(high)
  let pulses = pulses + high[0] + mean(high[1,count-1] gt high[0,count-2]) * (count - 1)
end

meas tran win_rise when v(window)=$&vhalf rise=1 from=50n > /dev/null
meas tran win_fall when v(window)=$&vhalf fall=1 from=50n > /dev/null
let window_s = win_fall - win_rise
if window_s < 1n
  echo "error: no window pulse once enabled"
  let failures = failures + 1
end

* -----------------------------------------------------------------------------
* Window off, zero phase error: reset pulse
* -----------------------------------------------------------------------------

* The overlap is integrated rather than timed from edges, so a pulse that
* never reaches vdd/2 reads as zero instead of voiding the run.
alterparam wen = 0
alterparam ten = 5n
reset
tran 10p 85n 0 20p

let overlap = (v(up) gt vhalf) * (v(dn) gt vhalf)
meas tran overlap_s integ overlap from=50n to=70n > /dev/null
meas tran up_width integ v(up) from=50n to=70n > /dev/null
meas tran ref_rise when v(ref)=$&vhalf rise=1 from=50n > /dev/null
meas tran div_rise when v(div)=$&vhalf rise=1 from=50n > /dev/null
meas tran window_top max v(window) from=10n to=85n > /dev/null

let reset_s  = overlap_s
let offset_s = div_rise - ref_rise
if abs(offset_s) > 0.5n
  echo "error: ref and div pins do not rise together"
  let failures = failures + 1
end
if up_width > 2n * vhalf
  echo "error: up pulse too long for zero phase error"
  let failures = failures + 1
end
if window_top > vhalf
  echo "error: window opens with window_en low"
  let failures = failures + 1
end
echo "note: pin skew div-ref $&offset_s s, window peak with window_en low $&window_top V"

* -----------------------------------------------------------------------------
* Lock flags, stepping the divider edge away from the lock point
* -----------------------------------------------------------------------------

* Each run holds one divider delay for three reference cycles. The flag read
* at 54 ns was registered on the ref edge at 52 ns and the one at 34 ns on the
* edge before. Either counts, because near the next ref edge the detector
* swallows every other ref edge and flags alternate cycles. Side 1 moves the
* divider edge late, side -1 early. The first step checks that the far end
* asserts, the second that the near end does not, and the rest bisect to
* 0.1 ns. The threshold is printed as a size, and a flag that is already on at
* the near end reports the near end.
foreach windowed 1 0
  alterparam wen = $windowed
  let centre = window_s * $windowed
  foreach side 1 -1
    let near  = 4n * $windowed + 0.3n * (1 - $windowed)
    let far   = 3.5n + $windowed * (($side gt 0) * (15.5n - window_s) + ($side lt 0) * 8.5n)
    let stage = 0
    dowhile stage < 14
      let phase = far * (stage eq 0) + near * (stage eq 1) + (far + near) / 2 * (stage gt 1)
      let tdiv_next = 12n + centre + $side * phase - offset_s
      alterparam tdiv = $&tdiv_next
      reset
      tran 50p 55n 0 100p
      meas tran late_now find v(late) at=54n > /dev/null
      meas tran late_before find v(late) at=34n > /dev/null
      meas tran early_now find v(early) at=54n > /dev/null
      meas tran early_before find v(early) at=34n > /dev/null
      let late_seen  = (late_now gt vhalf) + (late_before gt vhalf) gt 0
      let early_seen = (early_now gt vhalf) + (early_before gt vhalf) gt 0
      let asserted   = late_seen * ($side gt 0) + early_seen * ($side lt 0)
      if stage eq 0
        if asserted eq 0
          echo "error: flag of side $side off at $&phase s, window_en $windowed"
          let failures = failures + 1
          let stage = 99
        end
      end
      if stage eq 1
        if asserted > 0
          echo "note: flag of side $side already on at $&phase s, window_en $windowed"
          let far   = near
          let stage = 99
        end
      end
      if stage > 1
        if stage < 99
          let far  = phase * asserted + far * (1 - asserted)
          let near = near * asserted + phase * (1 - asserted)
        end
      end
      let stage = stage + 1
      if far - near < 0.11n
        let stage = stage + 99
      end
    end
    echo "note: window_en $windowed side $side asserts between $&near and $&far s"
    let late_s     = late_s + far * ($side gt 0) * $windowed
    let early_s    = early_s + far * ($side lt 0) * $windowed
    let late_bare  = late_bare + far * ($side gt 0) * (1 - $windowed)
    let early_bare = early_bare + far * ($side lt 0) * (1 - $windowed)
  end
end
setplot const
echo "note: thresholds without the window $&late_bare s late, $&early_bare s early"

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if failures > 0
  echo "error: $&failures pfd bench checks failed"
  quit 1
end
let reset_ps           = reset_s * 1e12
let window_ns          = window_s * 1e9
let en_low_pulses      = pulses
let late_threshold_ns  = late_s * 1e9
let early_threshold_ns = early_s * 1e9
let late_ok            = late_s ge 5n
let early_ok           = early_s ge 5n
print reset_ps window_ns en_low_pulses late_threshold_ns early_threshold_ns late_ok early_ok
.endc

.end
