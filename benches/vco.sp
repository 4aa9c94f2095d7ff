* vco testbench
* ============================================================================
* vco.sp   ring tuning curves, band overlap, gains and power
* ============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vdd_level = {vdd}
.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdd       0    {vdd}
Vring    vdd_dut   0    {vdd}

* ----------------------------------------------------------------------------
* Tuning inputs, bias and enable
* ----------------------------------------------------------------------------
Vcoarse  vc_src    0    0.4
Rcoarse  vc_src    vcoarse   1k
Ccoarse  vcoarse   0    20f
Vfine    vf_src    0    {vdd/2}
Rfine    vf_src    vfine     1k
Cfine    vfine     0    20f

* bias cell, its other outputs into the coarse pump's and the fine pump's
* input diodes
Xbias    vdd ibias_cp ibias ibias_rep vdd 0 bias
Xload_cp  ibias_cp  ibias_cp  0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_rep ibias_rep ibias_rep 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Cibias_cp  ibias_cp  0  20f
Cibias_rep ibias_rep 0  20f
Cibias     ibias     0  20f

Ven      en_n      0    0
Xen      en_n 0 0 vdd vdd en       sky130_fd_sc_hd__inv_2
Cen      en        0    20f

* band bits are static in each run, so they come through 1 kOhm
Vband3   band3_src 0    0
Vband2   band2_src 0    0
Vband1   band1_src 0    0
Vband0   band0_src 0    0
Rband3   band3_src band3     1k
Rband2   band2_src band2     1k
Rband1   band1_src band1     1k
Rband0   band0_src band0     1k
Cband3   band3     0    20f
Cband2   band2     0    20f
Cband1   band1     0    20f
Cband0   band0     0    20f

* ----------------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------------
Xdut     vcoarse vfine band3 band2 band1 band0 en ibias clk vdd_dut 0 vco

* divider input gate, output buffer into its pad load, wire
Xgate    clk vdd 0 0 vdd vdd fclk    sky130_fd_sc_hd__and2_4
Cgate    fclk      0    20f
Xout     clk vdd clk_out vdd 0 outbuf
Cout     clk_out   0    0.2p
Cclk     clk       0    20f

* Every run starts from the operating point with the stages held apart, so
* the bias mirrors start settled and the ring starts at once.
.ic v(xdut.x1)=0 v(xdut.x2)={vdd} v(xdut.x3)=0

.control

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
let supply   = vdd_level
let half     = supply/2
let vc_low   = 0.4
let vc_high  = supply - 0.45
let points   = 5
let span     = vc_high - vc_low
let coarse   = vector(points)*span/(points - 1) + vc_low
let freq     = vector(16*points)*0
let failed   = 0

* run state
let band     = 0
let vc_now   = 0.4
let vf_now   = half
let guess    = 12n
let tstep    = 0
let tstop    = 0
let tstart   = 0
let tend     = 0
let iavg     = 0
let settle   = 0
let period   = 0
let fnow     = 0
let pnow     = 0

* work done, for the count line
let transients = 0
let bands_run  = 0
let gain_runs  = 0
let periods    = 0

* Every run is planned from a guess that is not shorter than its period.
* Bands are swept from slowest to fastest and vcoarse upwards, so the last
* period measured bounds the next one from above. The ring leaves its held
* start about 6 % fast and settles with a time constant near 1 ns, so
* 3 ns and two periods are skipped before the four that are measured.

* ----------------------------------------------------------------------------
* Band and coarse sweep at vfine = VDD/2
* ----------------------------------------------------------------------------
alter Vfine dc = $&half
let band = 15
while band >= 0
  let level3 = supply*floor(band/8)
  let level2 = supply*(floor(band/4) - 2*floor(band/8))
  let level1 = supply*(floor(band/2) - 2*floor(band/4))
  let level0 = supply*(band - 2*floor(band/2))
  alter Vband3 dc = $&level3
  alter Vband2 dc = $&level2
  alter Vband1 dc = $&level1
  alter Vband0 dc = $&level0

  let k = 0
  while k < points
    let vc_now = coarse[k]
    alter Vcoarse dc = $&vc_now

    let tstep  = guess/50
    let settle = 3n + 2*guess
    let tstop  = settle + 5.5*guess
    let tstart = -1
    let tend   = -1
    let iavg   = 1
    tran $&tstep $&tstop 0 $&tstep
    let transients = transients + 1
    let periods = (tstop - 3n)/guess
    meas tran tstart when v(clk)=$&half rise=1 td=$&settle > /dev/null
    meas tran tend when v(clk)=$&half rise=5 td=$&settle > /dev/null
    meas tran iavg avg i(Vring) from=$&tstart to=$&tend > /dev/null
    destroy all

    if tstart > 0 and tend > tstart and iavg < 0
      let period = (tend - tstart)/4
      let fnow = 1e-6/period
      let pnow = -iavg*supply*1e3
      let freq[band*points + k] = fnow
      let guess = 1.02*period
      echo "note: band $&band, vcoarse $&vc_now V, $&fnow MHz, $&pnow mW"
    else
      echo "error: no period at band $&band, vcoarse $&vc_now V"
      let failed = 1
    end
    let k = k + 1
  end

  if freq[band*points] > 0
    let guess = 1.25e-6/freq[band*points]
  end
  let bands_run = bands_run + 1
  let band = band - 1
end

* ----------------------------------------------------------------------------
* Range, overlap and coarse gain of each band
* ----------------------------------------------------------------------------
* Bands are compared in code order. The bank adds capacitance and takes
* current with the code, so neighbours in code are neighbours in frequency,
* and a band that breaks the order shows up as a negative overlap.
let fmin = 1e9
let fmax = 0
let overlap = 1e9
let kc_min = 1e9
let band = 0
while band < 16
  let low  = freq[band*points]
  let high = freq[band*points + points - 1]
  echo "note: band $&band from $&low to $&high MHz"
  if low < fmin
    let fmin = low
  end
  if high > fmax
    let fmax = high
  end
  if low > 0 and high > low
    let kc_band = ln(high/low)/span
    if kc_band < kc_min
      let kc_min = kc_band
    end
  else
    let failed = 1
  end
  if band < 15
    let slower = freq[(band + 1)*points + points - 1]
    let gap = 100*(slower - low)/low
    if gap < overlap
      let overlap = gap
    end
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* Band that holds 1000 MHz
* ----------------------------------------------------------------------------
* As the band search does, the band that reaches 1000 MHz with vcoarse
* nearest VDD/2 is taken, and vcoarse is interpolated on its sweep. With
* no band reaching it, the band whose range ends nearest is taken.
let best = -1
let vc_best = half
let distance = 1e9
let band = 0
while band < 16
  let k = 0
  while k < points - 1
    let f_a = freq[band*points + k]
    let f_b = freq[band*points + k + 1]
    if f_a <= 1000 and f_b >= 1000 and f_b > f_a
      let vc_try = coarse[k] + (coarse[k + 1] - coarse[k])*(1000 - f_a)/(f_b - f_a)
      if abs(vc_try - half) < distance
        let distance = abs(vc_try - half)
        let best = band
        let vc_best = vc_try
      end
    end
    let k = k + 1
  end
  let band = band + 1
end
if best < 0
  let best = 0
  let vc_best = vc_high
  if fmin > 1000
    let best = 15
    let vc_best = vc_low
  end
  echo "note: no band holds 1000 MHz, gains taken on band $&best at vcoarse $&vc_best V"
end

let level3 = supply*floor(best/8)
let level2 = supply*(floor(best/4) - 2*floor(best/8))
let level1 = supply*(floor(best/2) - 2*floor(best/4))
let level0 = supply*(best - 2*floor(best/2))
alter Vband3 dc = $&level3
alter Vband2 dc = $&level2
alter Vband1 dc = $&level1
alter Vband0 dc = $&level0

* runs: centre, vcoarse -/+ 0.1 V, vfine -/+ 0.1 V
let shift_c = vector(5)*0
let shift_f = vector(5)*0
let shift_c[1] = -0.1
let shift_c[2] = 0.1
let shift_f[3] = -0.1
let shift_f[4] = 0.1
let fgain = vector(5)*0
let guess = 12n
if freq[best*points] > 0
  let guess = 1.3e-6/freq[best*points]
end
let trial = 0
while trial < 5
  let vc_now = vc_best + shift_c[trial]
  let vf_now = half + shift_f[trial]
  alter Vcoarse dc = $&vc_now
  alter Vfine dc = $&vf_now

  let tstep  = guess/50
  let settle = 3n + 2*guess
  let tstop  = settle + 5.5*guess
  let tstart = -1
  let tend   = -1
  let iavg   = 1
  tran $&tstep $&tstop 0 $&tstep
  let transients = transients + 1
  let gain_runs = gain_runs + 1
  meas tran tstart when v(clk)=$&half rise=1 td=$&settle > /dev/null
  meas tran tend when v(clk)=$&half rise=5 td=$&settle > /dev/null
  meas tran iavg avg i(Vring) from=$&tstart to=$&tend > /dev/null
  destroy all

  if tstart > 0 and tend > tstart and iavg < 0
    let fgain[trial] = 4e-6/(tend - tstart)
    if trial = 0
      let pnow = -iavg*supply*1e3
    end
  else
    echo "error: no period in gain run $&trial of band $&best"
    let failed = 1
  end
  let trial = trial + 1
end

let fcentre = fgain[0]
let fc_down = fgain[1]
let fc_up   = fgain[2]
let ff_down = fgain[3]
let ff_up   = fgain[4]
echo "note: band $&best at vcoarse $&vc_best V, vfine VDD/2 runs at $&fcentre MHz"
echo "note: vcoarse -0.1/+0.1 V gives $&fc_down / $&fc_up MHz"
echo "note: vfine -0.1/+0.1 V gives $&ff_down / $&ff_up MHz"
let kc = (fc_up - fc_down)/(0.2*fcentre)
let kf = (ff_up - ff_down)/(0.2*fcentre)

* ----------------------------------------------------------------------------
* Tuning table for the plot
* ----------------------------------------------------------------------------
let band_column     = floor(vector(16*points)/points)
let vcoarse_v       = vector(16*points)*0
let frequency_mhz   = freq
let row = 0
while row < 16*points
  let vcoarse_v[row] = coarse[row - points*floor(row/points)]
  let row = row + 1
end
setscale band_column
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tuning.txt vcoarse_v frequency_mhz

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failed > 0 or fmin <= 0 or fcentre <= 0 or pnow <= 0 or kf <= 0 or kc <= 0
  echo "error: a measurement failed, no figures printed"
  quit 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "kc_min_per_v = $&kc_min"
echo "kf_per_v = $&kf"
echo "kc_per_v = $&kc"
echo "power_mw = $&pnow"
* CPU time and work of this run, read by the CI report
echo "note: count $&transients transients of 3 ns and $&periods periods, $&bands_run bands x $&points coarse points and $&gain_runs gain runs"
shell sh $ROOT/scripts/cpu_note.sh
quit 0
.endc

.end
