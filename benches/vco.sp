* vco testbench
* ============================================================================
* vco.sp   ring tuning range, band overlap, gains and power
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

* stands for the bias block's pMOS mirror output
Ibias    vdd       ibias     10u
Cibias   ibias     0    20f

* en rises at 20 ps, so each transient starts from the stop state
Ven      en_n      0    pulse({vdd} 0 20p 30p 30p 1 2)
Xen      en_n 0 0 vdd vdd en       sky130_fd_sc_hd__inv_2
Cen      en        0    20f

Vband3   band3_n   0    {vdd}
Vband2   band2_n   0    {vdd}
Vband1   band1_n   0    {vdd}
Vband0   band0_n   0    {vdd}
Xband3   band3_n 0 0 vdd vdd band3 sky130_fd_sc_hd__inv_1
Xband2   band2_n 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1
Xband1   band1_n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
Xband0   band0_n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Cband3   band3     0    20f
Cband2   band2     0    20f
Cband1   band1     0    20f
Cband0   band0     0    20f

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
Xdut     vcoarse vfine band3 band2 band1 band0 en ibias clk vdd_dut 0 vco

* divider's TSPC first cell and the output buffer
Xload4   clk 0 0 vdd vdd load4     sky130_fd_sc_hd__inv_4
Xload2   clk 0 0 vdd vdd load2     sky130_fd_sc_hd__inv_2
Cclk     clk       0    20f
Cload4   load4     0    5f
Cload2   load2     0    5f

.control

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
let supply   = vdd_level
let half     = supply/2
let vc_low   = 0.4
let vc_high  = supply - 0.45
let points   = 6
let coarse   = vector(points)*(vc_high - vc_low)/(points - 1) + vc_low
let freq     = vector(16*points)*0
let failed   = 0

* run state
let band     = 0
let vc_now   = 0.4
let vf_now   = half
let guess    = 10n
let tstep    = 0
let tstop    = 0
let tstart   = 0
let tend     = 0
let iavg     = 0
let settle   = 0
let period   = 0
let fnow     = 0
let pnow     = 0

* Every run is planned from a guess that is not shorter than its period.
* Bands are swept from slowest to fastest and vcoarse upwards, so the last
* period measured always bounds the next one from above. The first 5 ns are
* skipped because pb needs about 4 ns at ss to come down from its stop level.

* ----------------------------------------------------------------------------
* Band and coarse sweep at vfine = VDD/2
* ----------------------------------------------------------------------------
alter Vfine dc = $&half
let band = 15
while band >= 0
  let level3 = supply*(1 - floor(band/8))
  let level2 = supply*(1 - (floor(band/4) - 2*floor(band/8)))
  let level1 = supply*(1 - (floor(band/2) - 2*floor(band/4)))
  let level0 = supply*(1 - (band - 2*floor(band/2)))
  alter Vband3 dc = $&level3
  alter Vband2 dc = $&level2
  alter Vband1 dc = $&level1
  alter Vband0 dc = $&level0

  let k = 0
  while k < points
    let vc_now = coarse[k]
    alter Vcoarse dc = $&vc_now

    let tstep  = guess/65
    let settle = 5n + guess
    let tstop  = settle + 6.5*guess
    let tstart = -1
    let tend   = -1
    let iavg   = 1
    tran $&tstep $&tstop 0 $&tstep
    meas tran tstart when v(clk)=$&half rise=1 td=$&settle > /dev/null
    meas tran tend when v(clk)=$&half rise=6 td=$&settle > /dev/null
    meas tran iavg avg i(Vring) from=$&tstart to=$&tend > /dev/null
    destroy all

    if tstart > 0 and tend > tstart and iavg < 0
      let period = (tend - tstart)/5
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
    let guess = 1.15e-6/freq[band*points]
  end
  let band = band - 1
end

* ----------------------------------------------------------------------------
* Range and overlap
* ----------------------------------------------------------------------------
* Bands are compared in code order. The bank adds capacitance with the code,
* so neighbours in code are neighbours in frequency, and a band that breaks
* the order shows up as a negative overlap.
let fmin = 1e9
let fmax = 0
let overlap = 1e9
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
* Gains and power at the band nearest 1000 MHz
* ----------------------------------------------------------------------------
let best = 0
let distance = 1e9
let band = 0
while band < 16
  let centre = sqrt(freq[band*points]*freq[band*points + points - 1])
  if abs(centre - 1000) < distance
    let distance = abs(centre - 1000)
    let best = band
  end
  let band = band + 1
end
let level3 = supply*(1 - floor(best/8))
let level2 = supply*(1 - (floor(best/4) - 2*floor(best/8)))
let level1 = supply*(1 - (floor(best/2) - 2*floor(best/4)))
let level0 = supply*(1 - (best - 2*floor(best/2)))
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
let guess = 1.3e-6/freq[best*points]
let trial = 0
while trial < 5
  let vc_now = half + shift_c[trial]
  let vf_now = half + shift_f[trial]
  alter Vcoarse dc = $&vc_now
  alter Vfine dc = $&vf_now

  let tstep  = guess/65
  let settle = 5n + guess
  let tstop  = settle + 6.5*guess
  let tstart = -1
  let tend   = -1
  let iavg   = 1
  tran $&tstep $&tstop 0 $&tstep
  meas tran tstart when v(clk)=$&half rise=1 td=$&settle > /dev/null
  meas tran tend when v(clk)=$&half rise=6 td=$&settle > /dev/null
  meas tran iavg avg i(Vring) from=$&tstart to=$&tend > /dev/null
  destroy all

  if tstart > 0 and tend > tstart and iavg < 0
    let fgain[trial] = 5e-6/(tend - tstart)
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
let fc_down  = fgain[1]
let fc_up    = fgain[2]
let ff_down  = fgain[3]
let ff_up    = fgain[4]
echo "note: band $&best at vcoarse = vfine = VDD/2 runs at $&fcentre MHz"
echo "note: vcoarse -0.1/+0.1 V gives $&fc_down / $&fc_up MHz"
echo "note: vfine -0.1/+0.1 V gives $&ff_down / $&ff_up MHz"
let kc = (fgain[2] - fgain[1])/(0.2*fcentre)
let kf = (fgain[4] - fgain[3])/(0.2*fcentre)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failed > 0 or fmin <= 0 or fcentre <= 0 or pnow <= 0
  echo "error: a measurement failed, no figures printed"
  quit 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "kf_per_v = $&kf"
echo "kc_per_v = $&kc"
echo "power_mw = $&pnow"
quit 0
.endc

.end
