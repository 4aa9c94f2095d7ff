GRIFO divider bench: every modulus 4 to 31 and modulator steps at 1200 MHz
* ============================================================================
* div.sp   divider bench, counted cycles against the modulus in force
* ============================================================================

.include $ROOT/spice/mmd.spice

.param fclk   = 1.2e9
.param tclk   = {1/fclk}
.param tedge  = 50p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply vdd  0 {vdd}
vdut    vdut 0 {vdd}

* ----------------------------------------------------------------------------
* Input clock through the oscillator's output stage
* ----------------------------------------------------------------------------
vclk   clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclk/2-tedge} {tclk})
xclk   clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
cw_clk clk 0 20f

ven    en_src 0 pwl(0 0 5n 0 5.1n {vdd})
xen    en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
cw_en  en 0 20f

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------
xdut clk div_n4 div_n3 div_n2 div_n1 div_n0 en fdiv vdut 0 mmd
xpfd fdiv 0 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfxtp_1
cw_fdiv fdiv 0 20f

* ----------------------------------------------------------------------------
* Modulus source
* ----------------------------------------------------------------------------
* A counter of fdiv rising edges indexes the modulus table. Its outputs change
* 3 ns after each edge, the latest that the modulator logic may settle.
afdiv [fdiv] [fdiv_dig] sense
.model sense adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model count_ff d_dff(clk_delay=3n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model low d_pulldown
alow none low

ainv0 q0 d0 gate_inv
aff0 d0 fdiv_dig none none q0 q0_b count_ff
axor1 [q1 q0] d1 gate_xor
aff1 d1 fdiv_dig none none q1 q1_b count_ff
acarry2 [q1 q0] c2 gate_and
axor2 [q2 c2] d2 gate_xor
aff2 d2 fdiv_dig none none q2 q2_b count_ff
acarry3 [q2 c2] c3 gate_and
axor3 [q3 c3] d3 gate_xor
aff3 d3 fdiv_dig none none q3 q3_b count_ff
acarry4 [q3 c3] c4 gate_and
axor4 [q4 c4] d4 gate_xor
aff4 d4 fdiv_dig none none q4 q4_b count_ff
acarry5 [q4 c4] c5 gate_and
axor5 [q5 c5] d5 gate_xor
aff5 d5 fdiv_dig none none q5 q5_b count_ff
acarry6 [q5 c5] c6 gate_and
axor6 [q6 c6] d6 gate_xor
aff6 d6 fdiv_dig none none q6 q6_b count_ff
acarry7 [q6 c6] c7 gate_and
axor7 [q7 c7] d7 gate_xor
aff7 d7 fdiv_dig none none q7 q7_b count_ff

aindex [q0 q1 q2 q3 q4 q5 q6 q7] [i0 i1 i2 i3 i4 i5 i6 i7] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
bindex index 0 v = v(i0) + 2*v(i1) + 4*v(i2) + 8*v(i3) + 16*v(i4) + 32*v(i5) + 64*v(i6) + 128*v(i7)

* modulus after edge k, one table row per bit
bpattern4 pattern4 0 v = {vdd} * pwl(v(index),
+ 0,0, 14.45,0, 14.55,1, 44.45,1, 44.55,0, 45.45,0, 45.55,1, 46.45,1, 46.55,0, 47.45,0,
+ 47.55,1, 48.45,1, 48.55,0, 49.45,0, 49.55,1, 50.45,1, 50.55,0, 51.45,0, 51.55,1, 52.45,1,
+ 52.55,0, 63,0)
bpattern3 pattern3 0 v = {vdd} * pwl(v(index),
+ 0,0, 6.45,0, 6.55,1, 14.45,1, 14.55,0, 22.45,0, 22.55,1, 30.45,1, 30.55,0, 35.45,0,
+ 35.55,1, 36.45,1, 36.55,0, 44.45,0, 44.55,1, 45.45,1, 45.55,0, 46.45,0, 46.55,1, 47.45,1,
+ 47.55,0, 48.45,0, 48.55,1, 49.45,1, 49.55,0, 50.45,0, 50.55,1, 51.45,1, 51.55,0, 52.45,0,
+ 52.55,1, 63,1)
bpattern2 pattern2 0 v = {vdd} * pwl(v(index),
+ 0,1, 6.45,1, 6.55,0, 10.45,0, 10.55,1, 14.45,1, 14.55,0, 18.45,0, 18.55,1, 22.45,1,
+ 22.55,0, 26.45,0, 26.55,1, 30.45,1, 30.55,0, 31.45,0, 31.55,1, 32.45,1, 32.55,0, 33.45,0,
+ 33.55,1, 34.45,1, 34.55,0, 37.45,0, 37.55,1, 38.45,1, 38.55,0, 39.45,0, 39.55,1, 45.45,1,
+ 45.55,0, 46.45,0, 46.55,1, 47.45,1, 47.55,0, 52.45,0, 52.55,1, 63,1)
bpattern1 pattern1 0 v = {vdd} * pwl(v(index),
+ 0,0, 4.45,0, 4.55,1, 6.45,1, 6.55,0, 8.45,0, 8.55,1, 10.45,1, 10.55,0, 12.45,0,
+ 12.55,1, 14.45,1, 14.55,0, 16.45,0, 16.55,1, 18.45,1, 18.55,0, 20.45,0, 20.55,1, 22.45,1,
+ 22.55,0, 24.45,0, 24.55,1, 26.45,1, 26.55,0, 28.45,0, 28.55,1, 34.45,1, 34.55,0, 37.45,0,
+ 37.55,1, 39.45,1, 39.55,0, 48.45,0, 48.55,1, 51.45,1, 51.55,0, 53.45,0, 53.55,1, 63,1)
bpattern0 pattern0 0 v = {vdd} * pwl(v(index),
+ 0,0, 3.45,0, 3.55,1, 4.45,1, 4.55,0, 5.45,0, 5.55,1, 6.45,1, 6.55,0, 7.45,0,
+ 7.55,1, 8.45,1, 8.55,0, 9.45,0, 9.55,1, 10.45,1, 10.55,0, 11.45,0, 11.55,1, 12.45,1,
+ 12.55,0, 13.45,0, 13.55,1, 14.45,1, 14.55,0, 15.45,0, 15.55,1, 16.45,1, 16.55,0, 17.45,0,
+ 17.55,1, 18.45,1, 18.55,0, 19.45,0, 19.55,1, 20.45,1, 20.55,0, 21.45,0, 21.55,1, 22.45,1,
+ 22.55,0, 23.45,0, 23.55,1, 24.45,1, 24.55,0, 25.45,0, 25.55,1, 26.45,1, 26.55,0, 27.45,0,
+ 27.55,1, 28.45,1, 28.55,0, 29.45,0, 29.55,1, 30.45,1, 30.55,0, 31.45,0, 31.55,1, 32.45,1,
+ 32.55,0, 33.45,0, 33.55,1, 35.45,1, 35.55,0, 36.45,0, 36.55,1, 40.45,1, 40.55,0, 42.45,0,
+ 42.55,1, 43.45,1, 43.55,0, 45.45,0, 45.55,1, 46.45,1, 46.55,0, 47.45,0, 47.55,1, 49.45,1,
+ 49.55,0, 50.45,0, 50.55,1, 54.45,1, 54.55,0, 56.45,0, 56.55,1, 57.45,1, 57.55,0, 63,0)
xbuf4 pattern4 0 0 vdd vdd div_n4 sky130_fd_sc_hd__buf_2
xbuf3 pattern3 0 0 vdd vdd div_n3 sky130_fd_sc_hd__buf_2
xbuf2 pattern2 0 0 vdd vdd div_n2 sky130_fd_sc_hd__buf_2
xbuf1 pattern1 0 0 vdd vdd div_n1 sky130_fd_sc_hd__buf_2
xbuf0 pattern0 0 0 vdd vdd div_n0 sky130_fd_sc_hd__buf_2
cw_n4 div_n4 0 20f
cw_n3 div_n3 0 20f
cw_n2 div_n2 0 20f
cw_n1 div_n1 0 20f
cw_n0 div_n0 0 20f

.option method=trap xtrtol=7

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
tran 40p 897n 0 40p
let half = 0.5 * vecmax(v(vdd))
set level = $&half

* ----------------------------------------------------------------------------
* fdiv rising edges
* ----------------------------------------------------------------------------
linearize v(fdiv) v(index) i(vdut)
let level = $level
let period = 1 / 1.2e9
let wave = v(fdiv)
let position = v(index)
let time_axis = time
let step = time_axis[1] - time_axis[0]
let points = length(time_axis)
let edges = vector(200) * 0
let count = 0
let k = 1
while k < points
  if wave[k-1] < level
    if wave[k] >= level
      if count < 200
        let edges[count] = time_axis[k-1] + (level - wave[k-1]) * step / (wave[k] - wave[k-1])
      end
      let count = count + 1
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Cycles against the modulus in force
* ----------------------------------------------------------------------------
* The modulus presented after edge j (read from the table index 3.3 ns
* later) governs the interval from edge j+3 to edge j+4: one edge to sample
* it, one to load it on mod0, and one cycle in which the cells decide. The
* first edge follows the enable and is not used.
compose moduli values 4 4 4 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 18 23 18 23 17 24 17 23 19 21 20 20 21 20 12 17 12 17 11 18 11 17 13 15 14 14 15 14 14 14 14
let entries = length(moduli)
let errors = 0
let checked = 0
let j = 1
while j + 4 < count
  let sample = floor((edges[j] + 3.3e-9 - time_axis[0]) / step + 0.5)
  let entry = floor(position[sample] + 0.5)
  if entry < entries - 1
    let cycles = (edges[j+4] - edges[j+3]) / period
    let whole = floor(cycles + 0.5)
    if abs(cycles - whole) > 0.25
      let errors = errors + 1
    else
      if whole ne moduli[entry]
        let errors = errors + 1
      end
    end
    let checked = checked + 1
  end
  let j = j + 1
end

* a short run or a stalled divider checks fewer cycles
let expected = entries - 7
if checked < expected
  let errors = errors + expected - checked
end

let current = -mean(i(vdut)) * 1e6
echo "note: $&count fdiv edges, $&checked cycles checked, mmd $&current uA at 1200 MHz"
echo "errors = $&errors"
.endc

.end
