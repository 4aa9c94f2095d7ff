GRIFO divider bench: moduli 4 to 31 at 1200 MHz, moduli 10 to 20 at the fastest band
* ============================================================================
* div.sp   divider bench, each output cycle against its modulus
* ============================================================================

.include $ROOT/spice/mmd.spice

* ----------------------------------------------------------------------------
* Input clock schedule
* ----------------------------------------------------------------------------
* The fastest band plus 10 % comes from the ring bench (tt 1864, ss 1315,
* ff 2791 MHz). The kit's oxide corner parameter tells the process apart,
* so the crossings take the figure of their process.
.param fslow  = 1.2e9
.param ffast  = {sw_tox_lv_corner > 4.2e-9 ? 1.446e9 : (sw_tox_lv_corner < 4.1e-9 ? 3.070e9 : 2.050e9)}
.param fgrid  = {1.25*ffast}
.param tedge  = 20p

* Cycles of each stretch. The control block moves the changes of frequency
* to the middle of the runs of 10 once a first short run has shown when
* the table starts, since the divider starts from whatever state the
* operating point leaves it in.
.param nslow  = 611
.param nfast  = 195
.param ngrid  = 190
.param tslow  = 1n
.param tfast  = {tslow + nslow/fslow}
.param tgrid  = {tfast + nfast/ffast}

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
vsupply vdd  0 {vdd}
vdut    vdut 0 {vdd}

ven    en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xen    en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
cw_en  en 0 20f

* ----------------------------------------------------------------------------
* Input clock through the oscillator's output stage
* ----------------------------------------------------------------------------
* One pulse train a stretch, stacked in series, each ending before the next
* begins.
vslow  src1 0    pulse(0 {vdd} {tslow}  {tedge} {tedge} {0.5/fslow-tedge}  {1/fslow}  {nslow})
vfast  src2 src1 pulse(0 {vdd} {tfast}  {tedge} {tedge} {0.5/ffast-tedge}  {1/ffast}  {nfast})
vgrid  src  src2 pulse(0 {vdd} {tgrid}  {tedge} {tedge} {0.5/fgrid-tedge}  {1/fgrid}  {ngrid})
xclk   src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cw_clk clk 0 20f

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------
xdut clk div_n4 div_n3 div_n2 div_n1 div_n0 en fdiv vdut 0 mmd
xpfd fdiv 0 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfxtp_1
cw_fdiv fdiv 0 20f

* ----------------------------------------------------------------------------
* Modulus source
* ----------------------------------------------------------------------------
* Two counters of fdiv rising edges, one settling 3 ns after the edge (the
* latest that the modulator logic may settle) and one 0.5 ns after it. The
* table's entries from index 36 on are taken from the early counter, so that
* the fast stretches judge the counting and not the 3 ns.
afdiv [fdiv] [fdiv_dig] sense
.model sense      adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model late_ff    d_dff(clk_delay=3n   set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model early_ff   d_dff(clk_delay=0.5n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model gate_xor   d_xor(rise_delay=1p fall_delay=1p)
.model gate_and   d_and(rise_delay=1p fall_delay=1p)
.model gate_inv   d_inverter(rise_delay=1p fall_delay=1p)
.model level      dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* next count, shared by both counters
ainv0   q0 d0 gate_inv
axor1   [q1 q0] d1 gate_xor
acarry2 [q1 q0] c2 gate_and
axor2   [q2 c2] d2 gate_xor
acarry3 [q2 c2] c3 gate_and
axor3   [q3 c3] d3 gate_xor
acarry4 [q3 c3] c4 gate_and
axor4   [q4 c4] d4 gate_xor
acarry5 [q4 c4] c5 gate_and
axor5   [q5 c5] d5 gate_xor
acarry6 [q5 c5] c6 gate_and
axor6   [q6 c6] d6 gate_xor

alate0  d0 fdiv_dig null null q0 q0_b late_ff
alate1  d1 fdiv_dig null null q1 q1_b late_ff
alate2  d2 fdiv_dig null null q2 q2_b late_ff
alate3  d3 fdiv_dig null null q3 q3_b late_ff
alate4  d4 fdiv_dig null null q4 q4_b late_ff
alate5  d5 fdiv_dig null null q5 q5_b late_ff
alate6  d6 fdiv_dig null null q6 q6_b late_ff
aearly0 d0 fdiv_dig null null e0 e0_b early_ff
aearly1 d1 fdiv_dig null null e1 e1_b early_ff
aearly2 d2 fdiv_dig null null e2 e2_b early_ff
aearly3 d3 fdiv_dig null null e3 e3_b early_ff
aearly4 d4 fdiv_dig null null e4 e4_b early_ff
aearly5 d5 fdiv_dig null null e5 e5_b early_ff
aearly6 d6 fdiv_dig null null e6 e6_b early_ff

alevel [q0 q1 q2 q3 q4 q5 q6 e0 e1 e2 e3 e4 e5 e6]
+      [l0 l1 l2 l3 l4 l5 l6 k0 k1 k2 k3 k4 k5 k6] level
blate  late  0 v = v(l0) + 2*v(l1) + 4*v(l2) + 8*v(l3) + 16*v(l4) + 32*v(l5) + 64*v(l6)
bearly early 0 v = v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3) + 16*v(k4) + 32*v(k5) + 64*v(k6)
bindex index 0 v = v(early) > 35.5 ? v(early) : v(late)

* Modulus after edge k. Entries 0 to 3 start the divider, 4 to 35 step at
* 1200 MHz through 4 to 31 and across 8 and 16 both ways, 39 to 49 run 10
* to 20 at the fastest band and 53 to 63 at the grid point. Runs of 10 lie
* across each change of frequency.
bmodulus modulus 0 v = pwl(v(index),
+   0,8, 3.5,8, 3.51,4, 4.5,4, 4.51,5, 5.5,5, 5.51,6, 6.5,6,
+   6.51,7, 7.5,7, 7.51,8, 8.5,8, 8.51,9, 9.5,9, 9.51,7, 10.5,7,
+   10.51,9, 11.5,9, 11.51,10, 12.5,10, 12.51,11, 13.5,11, 13.51,12, 14.5,12,
+   14.51,13, 15.5,13, 15.51,14, 16.5,14, 16.51,15, 17.5,15, 17.51,9, 18.5,9,
+   18.51,16, 19.5,16, 19.51,17, 20.5,17, 20.51,18, 21.5,18, 21.51,19, 22.5,19,
+   22.51,20, 23.5,20, 23.51,21, 24.5,21, 24.51,22, 25.5,22, 25.51,23, 26.5,23,
+   26.51,24, 27.5,24, 27.51,25, 28.5,25, 28.51,26, 29.5,26, 29.51,27, 30.5,27,
+   30.51,28, 31.5,28, 31.51,29, 32.5,29, 32.51,30, 33.5,30, 33.51,31, 34.5,31,
+   34.51,8, 35.5,8, 35.51,10, 39.5,10, 39.51,11, 40.5,11, 40.51,12, 41.5,12,
+   41.51,13, 42.5,13, 42.51,14, 43.5,14, 43.51,15, 44.5,15, 44.51,16, 45.5,16,
+   45.51,17, 46.5,17, 46.51,18, 47.5,18, 47.51,19, 48.5,19, 48.51,20, 49.5,20,
+   49.51,10, 53.5,10, 53.51,11, 54.5,11, 54.51,12, 55.5,12, 55.51,13, 56.5,13,
+   56.51,14, 57.5,14, 57.51,15, 58.5,15, 58.51,16, 59.5,16, 59.51,17, 60.5,17,
+   60.51,18, 61.5,18, 61.51,19, 62.5,19, 62.51,20, 63.5,20, 63.51,10, 127,10)

* one source for each bit, through a kit buffer
b4 bit4 0 v = {vdd} * (floor(v(modulus)/16 + 0.01) - 2*floor(v(modulus)/32 + 0.01))
b3 bit3 0 v = {vdd} * (floor(v(modulus)/8  + 0.01) - 2*floor(v(modulus)/16 + 0.01))
b2 bit2 0 v = {vdd} * (floor(v(modulus)/4  + 0.01) - 2*floor(v(modulus)/8  + 0.01))
b1 bit1 0 v = {vdd} * (floor(v(modulus)/2  + 0.01) - 2*floor(v(modulus)/4  + 0.01))
b0 bit0 0 v = {vdd} * (floor(v(modulus)    + 0.01) - 2*floor(v(modulus)/2  + 0.01))
xbuf4 bit4 0 0 vdd vdd div_n4 sky130_fd_sc_hd__buf_1
xbuf3 bit3 0 0 vdd vdd div_n3 sky130_fd_sc_hd__buf_1
xbuf2 bit2 0 0 vdd vdd div_n2 sky130_fd_sc_hd__buf_1
xbuf1 bit1 0 0 vdd vdd div_n1 sky130_fd_sc_hd__buf_1
xbuf0 bit0 0 0 vdd vdd div_n0 sky130_fd_sc_hd__buf_1
cw_n4 div_n4 0 20f
cw_n3 div_n3 0 20f
cw_n2 div_n2 0 20f
cw_n1 div_n1 0 20f
cw_n0 div_n0 0 20f

* modulus read back from the divider's pins, for the judgement
bpins pins 0 v = 16*(v(div_n4) > {vdd/2}) + 8*(v(div_n3) > {vdd/2}) + 4*(v(div_n2) > {vdd/2})
+              + 2*(v(div_n1) > {vdd/2}) + (v(div_n0) > {vdd/2})

* schedule for the control block
vp_t0 p_t0 0 {tslow}
vp_te p_te 0 {tedge}
vp_f0 p_f0 0 {fslow}
vp_f1 p_f1 0 {ffast}
vp_f2 p_f2 0 {fgrid}
vp_nf p_nf 0 {nfast}
vp_ng p_ng 0 {ngrid}

* The judgement is in whole input cycles, so a loose tolerance serves. At
* 3e-3 a stretch of the run took about 1.7 times as long.
.option method=trap klu bypass=1 reltol=1e-2 trtol=10

.control
set num_threads=1

* work done, made before the first analysis so that it outlives both
let transients   = 0
let first_ns     = 0
let input_cycles = 0
let stretches    = 0

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Edge 6 starts table entry 4, and 523 cycles of steps follow. The change
* to the fastest band goes 15 cycles into the run of 10 after them.
tran 20p 60n 0 50p
let transients = transients + 1
let first_ns = floor(vecmax(time)*1e9 + 0.5)
let supply = vecmax(v(vdd))
let half = 0.5 * supply
set level = $&half
let tedge = v(p_te)[0]
let freqs = vector(3)
let freqs[0] = v(p_f0)[0]
let freqs[1] = v(p_f1)[0]
let freqs[2] = v(p_f2)[0]
let start = -1
meas tran start when v(fdiv)=$level rise=6 > /dev/null
if start le 0
  echo "note: the divider gave no sixth fdiv edge in 60 ns"
  quit 1
end
let starts = vector(4)
let firsts = vector(3)
let starts[0] = v(p_t0)[0]
let firsts[0] = 0
let firsts[1] = floor((start - starts[0]) * freqs[0] + 538.5)
let fast = v(p_nf)[0]
let grid = v(p_ng)[0]
let firsts[2] = firsts[1] + fast
let starts[1] = starts[0] + firsts[1] / freqs[0]
let starts[2] = starts[1] + fast / freqs[1]
let starts[3] = starts[2] + grid / freqs[2]
let input_cycles = firsts[2] + grid
let stretches = length(freqs)

let cycles = firsts[1]
let begin = starts[0]
let period = 1 / freqs[0]
let width = 0.5 * period - tedge
alter @vslow[pulse] = [ 0 $&supply $&begin $&tedge $&tedge $&width $&period $&cycles ]
let begin = starts[1]
let period = 1 / freqs[1]
let width = 0.5 * period - tedge
alter @vfast[pulse] = [ 0 $&supply $&begin $&tedge $&tedge $&width $&period $&fast ]
let begin = starts[2]
let period = 1 / freqs[2]
let width = 0.5 * period - tedge
alter @vgrid[pulse] = [ 0 $&supply $&begin $&tedge $&tedge $&width $&period $&grid ]

* vectors belong to the run that made them, so the schedule is carried over
let value = starts[1]
set start1 = $&value
let value = starts[2]
set start2 = $&value
let value = starts[3]
set start3 = $&value
let value = firsts[1]
set first1 = $&value
let value = firsts[2]
set first2 = $&value
let value = freqs[0]
set freq0 = $&value
let value = freqs[1]
set freq1 = $&value
let value = freqs[2]
set freq2 = $&value
let value = starts[0]
set start0 = $&value

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
tran 20p $start3 0 50p
let transients = transients + 1

let half = $level
let starts = vector(4)
let freqs  = vector(3)
let firsts = vector(3)
let starts[0] = $start0
let starts[1] = $start1
let starts[2] = $start2
let starts[3] = $start3
let freqs[0] = $freq0
let freqs[1] = $freq1
let freqs[2] = $freq2
let firsts[0] = 0
let firsts[1] = $first1
let firsts[2] = $first2

* ----------------------------------------------------------------------------
* fdiv rising edges, their stretch and the input cycle count at each
* ----------------------------------------------------------------------------
* The count is taken from the source's schedule. The delay from a clock edge
* to fdiv is the same at both ends of an interval inside one stretch, so it
* drops out. An interval across a change of frequency is not judged.
let high = v(fdiv) gt half
let points = length(high)
let last = points - 1
let before = points - 2
let later = high[1,$&last]
let earlier = high[0,$&before]
let rises = (later - earlier) gt 0.5
let count = floor(mean(rises) * length(rises) + 0.5)
if count gt 80
  let count = 80
end

let edges   = vector(80) * 0
let stretch = vector(80) * 0
let phase   = vector(80) * 0
let loaded  = vector(80) * 0
let k = 0
while k lt count
  let number = k + 1
  let crossing = -1
  meas tran crossing when v(fdiv)=$level rise=$&number > /dev/null
  if crossing le 0
    echo "note: fdiv edge $&number was not found"
    quit 1
  end
  let edges[k] = crossing
  let p = 0
  while p lt 2
    if crossing ge starts[p+1]
      let p = p + 1
    else
      break
    end
  end
  let stretch[k] = p
  let phase[k] = firsts[p] + (crossing - starts[p]) * freqs[p]
  let modulus = -1
  let taken = crossing + 0.3n
  meas tran modulus find v(pins) at=$&taken > /dev/null
  let loaded[k] = modulus
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Cycles against the modulus in force
* ----------------------------------------------------------------------------
* The register takes div_n about 0.3 ns after each fdiv edge, where the pins
* are read here, and what it takes at edge n-1
* sets the interval from edge n to edge n+1, so div_n presented after edge j
* sets the interval from edge j+2 to edge j+3. Table entry i is presented
* after edge i, and entries 0 to 3 only start the divider.
let wrong = 0
let wrong_fast = 0
let judged = vector(70) * 0
let right = vector(70) * 0
let e = 6
while e lt count
  let entry = e - 2
  if entry lt 70
    if stretch[e-1] eq stretch[e]
      let cycles = phase[e] - phase[e-1]
      let whole = floor(cycles + 0.5)
      let expect = floor(loaded[e-2] + 0.5)
      let judged[entry] = stretch[e] + 1
      if abs(cycles - whole) lt 0.25
        if whole eq expect
          let right[entry] = 1
        end
      end
      if right[entry] lt 1
        echo "note: entry $&entry counted $&cycles input cycles against $&expect"
        if entry lt 37
          let wrong = wrong + 1
        end
        if entry gt 36
          if entry lt 53
            let wrong_fast = wrong_fast + 1
          end
        end
      end
    end
  end
  let e = e + 1
end

* every step at 1200 MHz and every modulus at the fastest band, in its stretch
let missing = 0
let missing_fast = 0
let i = 4
while i lt 50
  let want = 0
  if i lt 36
    let want = 1
  end
  if i gt 38
    let want = 2
  end
  if want gt 0
    if judged[i] ne want
      if want eq 1
        let missing = missing + 1
      end
      if want eq 2
        let missing_fast = missing_fast + 1
      end
      let where = judged[i] - 1
      echo "note: entry $&i was judged in stretch $&where"
    end
  end
  let i = i + 1
end
let errors = wrong + missing
let errors_fast = wrong_fast + missing_fast

* ----------------------------------------------------------------------------
* Highest frequency that counts 10 to 20 right
* ----------------------------------------------------------------------------
let passed = 0
let fmax = 0
if errors + errors_fast eq 0
  let passed = 1
  let fmax = freqs[1]
end
let i = 53
while i lt 64
  if judged[i] ne 3
    let passed = 0
  end
  if right[i] lt 1
    let passed = 0
  end
  let i = i + 1
end
if passed gt 0
  let fmax = freqs[2]
end

let fmax_mhz = fmax / 1e6
let fast_mhz = freqs[1] / 1e6
let current = -mean(i(vdut)) * 1e6
let missing_all = missing + missing_fast
echo "note: $&count fdiv edges, $&missing_all entries not judged in their stretch"
echo "note: fastest band plus 10 % is $&fast_mhz MHz, grid point 1.25 times that"
echo "note: fmax_mhz is the higher of the two that counts 10 to 20 right, and a lower bound"
echo "note: mmd draws $&current uA on average over the run"
echo "errors = $&errors"
echo "errors_fast = $&errors_fast"
echo "fmax_mhz = $&fmax_mhz"
* CPU time and work of this run, read by the CI report
echo "note: count $&transients transients, $&first_ns ns to place the schedule and $&input_cycles input cycles in $&stretches stretches, $&count fdiv edges measured"
shell sh $ROOT/scripts/cpu_note.sh
.endc

.end
