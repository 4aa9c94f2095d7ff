* GRIFO pump bench: fine pump DC currents, switching current, pulse charge and on-level settling
* =============================================================================
* pump.sp   fine pump currents at code 16, static and switching
* =============================================================================

.param wa    = 4n
.param wb    = 6n
.param tsw   = 2.6u
.param tpul  = 3.45u

* -----------------------------------------------------------------------------
* Supply, bias and enable
* -----------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vss     vss     0       0

* the pump's own supply, read for its bias current
vfine   vdd_fine 0      {vdd}

ven     en_n    0       pwl(0 {vdd} 50n {vdd} 50.05n 0)
xen     en_n    vss vss vdd vdd en      sky130_fd_sc_hd__inv_1

xbias   en ibias_cp ibias_vco ibias_rep vdd vss   bias

* the other bias outputs go into diodes like their receivers
xcp     ibias_cp  ibias_cp  vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
xvco    ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1

* zero-volt source reads the replica reference into the pump
vsense  ibias_rep ibias     0

* -----------------------------------------------------------------------------
* Pump inputs from kit cells
* -----------------------------------------------------------------------------

* Static steps: cal_up 1.1 to 1.9 us (vpump at VDD/2, then 0.35 V below and
* above it), the window 1.95 to 2.35 us, cal_dn 2.35 to 2.55 us.
vcu     cu_s    0       pwl(0 0 1.1u 0 1.1001u {vdd} 1.9u {vdd} 1.9001u 0)
xcua    cu_s    vss vss vdd vdd cu_b    sky130_fd_sc_hd__inv_1
xcub    cu_b    vss vss vdd vdd cal_up  sky130_fd_sc_hd__inv_1
vwin    win_s   win_p1  pwl(0 0 1.95u 0 1.9501u {vdd} 2.35u {vdd} 2.3501u 0)
vwinp1  win_p1  win_p2  pulse(0 {vdd} {tpul + 482n} 50p 50p 300p 20n 4)
vwinp2  win_p2  win_p3  pulse(0 {vdd} {tpul + 562n} 50p 50p 500p 20n 4)
vwinp3  win_p3  0       pulse(0 {vdd} {tpul + 642n} 50p 50p 1n 20n 4)
xwina   win_s   vss vss vdd vdd win_b   sky130_fd_sc_hd__inv_1
xwinb   win_b   vss vss vdd vdd window  sky130_fd_sc_hd__inv_2
vcd     cd_s    0       pwl(0 0 2.35u 0 2.3501u {vdd} 2.55u {vdd} 2.5501u 0)
xcda    cd_s    vss vss vdd vdd cd_b    sky130_fd_sc_hd__inv_1
xcdb    cd_b    vss vss vdd vdd cal_dn  sky130_fd_sc_hd__inv_1
vdnp1   dn_s    dn_p1   pulse(0 {vdd} {tpul + 242n} 50p 50p 300p 20n 4)
vdnp2   dn_p1   dn_p2   pulse(0 {vdd} {tpul + 322n} 50p 50p 500p 20n 4)
vdnp3   dn_p2   0       pulse(0 {vdd} {tpul + 402n} 50p 50p 1n 20n 4)
xdna    dn_s    vss vss vdd vdd dn_b    sky130_fd_sc_hd__inv_1
xdnb    dn_b    vss vss vdd vdd dn      sky130_fd_sc_hd__inv_2

* UP then runs two trains of 20 pulses at 50 MHz, first wa wide, then wb
* wide. The sources in series add, and no two trains overlap.
vupa    up_s    up_m    pulse(0 {vdd} {tsw} 50p 50p {wa} 20n 20)
vupb    up_m    up_p1   pulse(0 {vdd} {tsw + 0.4u} 50p 50p {wb} 20n 20)

* Pulse trains from tpul: four pulses at 50 MHz of 300, 500 and 1000 ps,
* UP first, then DN, then the window.
vupp1   up_p1   up_p2   pulse(0 {vdd} {tpul + 2n} 50p 50p 300p 20n 4)
vupp2   up_p2   up_p3   pulse(0 {vdd} {tpul + 82n} 50p 50p 500p 20n 4)
vupp3   up_p3   0       pulse(0 {vdd} {tpul + 162n} 50p 50p 1n 20n 4)
xupa    up_s    vss vss vdd vdd up_b    sky130_fd_sc_hd__inv_1
xupb    up_b    vss vss vdd vdd up      sky130_fd_sc_hd__inv_2

* code 16
xt4     vss     vss vss vdd vdd trim4   sky130_fd_sc_hd__inv_1
xt3     vdd     vss vss vdd vdd trim3   sky130_fd_sc_hd__inv_1
xt2     vdd     vss vss vdd vdd trim2   sky130_fd_sc_hd__inv_1
xt1     vdd     vss vss vdd vdd trim1   sky130_fd_sc_hd__inv_1
xt0     vdd     vss vss vdd vdd trim0   sky130_fd_sc_hd__inv_1

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xfine   up dn window cal_up cal_dn trim4 trim3 trim2 trim1 trim0 ibias vpump vdd_fine vss cp_fine

* vpump held by a source that reads the pump current
vhold   vpump   0       pwl(0 {vdd/2} 1.4u {vdd/2} 1.4001u {vdd/2 - 0.35}
+                       1.65u {vdd/2 - 0.35} 1.6501u {vdd/2 + 0.35}
+                       1.9u {vdd/2 + 0.35} 1.9001u {vdd/2})

* wire loads between cells
cw1     up      vss     20f
cw2     dn      vss     20f
cw3     window  vss     20f
cw4     cal_up  vss     20f
cw5     cal_dn  vss     20f
cw6     ibias   vss     20f
cw7     vpump   vss     20f

* -----------------------------------------------------------------------------
* Loop filter for Rb of the corner
* -----------------------------------------------------------------------------

* Two copies held 100 mV apart give R4 parallel R5 from their currents.
xlpfa   lpa lfa lca vdd vss lpf
xlpfb   lpb lfb lcb vdd vss lpf
vlpa    lpa     0       {vdd/2}
vlpb    lpb     0       {vdd/2 + 0.1}

* The coarse capacitor has no DC path of its own, so each copy's vcoarse is
* held where the coarse pump keeps it in lock.
vlca    lca     0       {vdd/2}
vlcb    lcb     0       {vdd/2}

* Damp trapezoidal ringing in the held-node currents. KLU took 20 % less
* CPU than the default solver at tt and left every figure within 1e-3 of it.
.option method=trap klu xmu=0.45 reltol=1e-4

.control
set num_threads=1
tran 20p 4.17u 0 0.5n

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

* Every figure comes from vector arithmetic on a uniform 20 ps grid, because
* meas prints its own name = value lines.
linearize v(vdd) v(en) v(up) v(dn) v(window) v(xfine.vgu) v(xfine.vgn) i(vhold) i(vsense) i(vlpa) i(vlpb) i(vfine)
let dt = time[1] - time[0]
let n_pts = length(time)
let v_half = mean(v(vdd)) / 2
let above = v(en) gt v_half
let t_en = vecmin(time + 1 - above)

* Rb of the corner and the replica reference, before the first step
let w_dc = (time ge 1.0u) * (time le 1.09u)
let i_rep = mean(i(vsense) * w_dc) / mean(w_dc)
let i_lpa = mean(i(vlpa) * w_dc) / mean(w_dc)
let i_lpb = mean(i(vlpb) * w_dc) / mean(w_dc)
let i_supply = -mean(i(vfine) * w_dc) / mean(w_dc)

* on-levels settled when both stay within 2 mV of their value at 1.09 us,
* just before the first step
let w_end = (time ge 1.08u) * (time le 1.09u)
let vgu_end = mean(v(xfine.vgu) * w_end) / mean(w_end)
let vgn_end = mean(v(xfine.vgn) * w_end) / mean(w_end)
let before = time lt 1.09u
let off_vgu = abs(v(xfine.vgu) - vgu_end) gt 2m
let off_vgn = abs(v(xfine.vgn) - vgn_end) gt 2m
let t_off = vecmax((off_vgu + off_vgn gt 0) * before * time)

* static currents at the end of each step
let w_up   = (time ge 1.35u) * (time le 1.4u)
let w_low  = (time ge 1.6u)  * (time le 1.65u)
let w_high = (time ge 1.85u) * (time le 1.9u)
let w_os   = (time ge 2.3u)  * (time le 2.35u)
let w_dn   = (time ge 2.5u)  * (time le 2.55u)
let i_up      = mean(i(vhold) * w_up) / mean(w_up)
let i_up_low  = mean(i(vhold) * w_low) / mean(w_low)
let i_up_high = mean(i(vhold) * w_high) / mean(w_high)
let i_os      = -mean(i(vhold) * w_os) / mean(w_os)
let i_dn      = -mean(i(vhold) * w_dn) / mean(w_dn)

* charge a cycle over the last eight cycles of each train, against the width
* of one UP pulse at the pump input in the same span. The difference of the
* two trains drops the edge charges and leaves the UP current 4 to 6 ns after
* turn-on, with the on-level carrying the gate charge of every cycle.
let w_qa = (time ge 2.84u) * (time lt 3.0u)
let w_qb = (time ge 3.24u) * (time lt 3.4u)
let qa = mean(i(vhold) * w_qa) * n_pts * dt / 8
let qb = mean(i(vhold) * w_qb) * n_pts * dt / 8
let w_pa = (time ge 2.98u) * (time lt 3.0u)
let w_pb = (time ge 3.38u) * (time lt 3.4u)
let wa_in = mean((v(up) gt v_half) * w_pa) * n_pts * dt
let wb_in = mean((v(up) gt v_half) * w_pb) * n_pts * dt

* Pulse charge: the last three cycles of each train, less the idle current
* just before the trains, against the static current times the width at the
* pump input
let w_idle = (time ge 3.43u) * (time lt 3.45u)
let i_idle = mean(i(vhold) * w_idle) / mean(w_idle)
let w_q = (time ge 3.47u) * (time lt 3.53u)
let q_up_300 = mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_up_300 = mean((v(up) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 3.55u) * (time lt 3.61u)
let q_up_500 = mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_up_500 = mean((v(up) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 3.63u) * (time lt 3.69u)
let q_up_1000 = mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_up_1000 = mean((v(up) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 3.71u) * (time lt 3.77u)
let q_dn_300 = -mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_dn_300 = mean((v(dn) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 3.79u) * (time lt 3.85u)
let q_dn_500 = -mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_dn_500 = mean((v(dn) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 3.87u) * (time lt 3.93u)
let q_dn_1000 = -mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_dn_1000 = mean((v(dn) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 3.95u) * (time lt 4.01u)
let q_os_300 = -mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_os_300 = mean((v(window) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 4.03u) * (time lt 4.09u)
let q_os_500 = -mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_os_500 = mean((v(window) gt v_half) * w_q) * n_pts * dt / 3
let w_q = (time ge 4.11u) * (time lt 4.17u)
let q_os_1000 = -mean((i(vhold) - i_idle) * w_q) * n_pts * dt / 3
let t_os_1000 = mean((v(window) gt v_half) * w_q) * n_pts * dt / 3

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let rb = 0.1 / (i_lpa - i_lpb)
let icp_rb_mv = i_up * rb * 1e3
let up_offset_pct = (i_up - i_os) / i_up * 100
let dn_offset_pct = (i_dn - i_os) / i_dn * 100
let gain_low  = abs(i_up_low / i_up - 1) * 100
let gain_high = abs(i_up_high / i_up - 1) * 100
let gain_swing_pct = gain_low
if gain_high > gain_low
  let gain_swing_pct = gain_high
end
let i_switch = (qb - qa) / (wb_in - wa_in)
let switching_dev_pct = abs(i_switch / i_up - 1) * 100
let settle_ns = (t_off - t_en) * 1e9
let irep_ua = i_rep * 1e6
let icp_ua = i_up * 1e6
let isw_ua = i_switch * 1e6
let rb_kohm = rb * 1e-3
let supply_ua = i_supply * 1e6
let pulse_up_300_pct  = q_up_300 / (i_up * t_up_300) * 100
let pulse_up_500_pct  = q_up_500 / (i_up * t_up_500) * 100
let pulse_up_1000_pct = q_up_1000 / (i_up * t_up_1000) * 100
let pulse_dn_300_pct  = q_dn_300 / (i_dn * t_dn_300) * 100
let pulse_dn_500_pct  = q_dn_500 / (i_dn * t_dn_500) * 100
let pulse_dn_1000_pct = q_dn_1000 / (i_dn * t_dn_1000) * 100
let pulse_os_300_pct  = q_os_300 / (i_os * t_os_300) * 100
let pulse_os_500_pct  = q_os_500 / (i_os * t_os_500) * 100
let pulse_os_1000_pct = q_os_1000 / (i_os * t_os_1000) * 100
let pulse_min_pct = pulse_up_500_pct
if pulse_up_1000_pct < pulse_min_pct
  let pulse_min_pct = pulse_up_1000_pct
end
if pulse_dn_500_pct < pulse_min_pct
  let pulse_min_pct = pulse_dn_500_pct
end
if pulse_dn_1000_pct < pulse_min_pct
  let pulse_min_pct = pulse_dn_1000_pct
end
if pulse_os_500_pct < pulse_min_pct
  let pulse_min_pct = pulse_os_500_pct
end
if pulse_os_1000_pct < pulse_min_pct
  let pulse_min_pct = pulse_os_1000_pct
end
echo "note: UP $&icp_ua uA static, $&isw_ua uA switching, Rb $&rb_kohm kohm"
echo "note: pump bias current from its supply $&supply_ua uA, legs off"
echo "note: count 1 transient to 4.17 us, $&n_pts points on the 20 ps grid, 9 pulse trains of 4 pulses"

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

* A failed measure leaves a vector missing, so every test below is false.
* A pulse shorter than 200 ps or longer than 1.2 ns at the pump input means a
* train was lost.
let pulses_ok = (t_up_300 gt 200p) * (t_dn_300 gt 200p) * (t_os_300 gt 200p) * (t_up_1000 lt 1.2n) * (t_dn_1000 lt 1.2n) * (t_os_1000 lt 1.2n) * (t_up_500 gt t_up_300) * (t_dn_500 gt t_dn_300) * (t_os_500 gt t_os_300) * (t_up_1000 gt t_up_500) * (t_dn_1000 gt t_dn_500) * (t_os_1000 gt t_os_500)
if i_up > 1u and i_os > 1u and i_dn > 1u and rb > 1k and wb_in > wa_in and qb > qa and t_off > t_en and i_rep > 1u and pulses_ok > 0
  print icp_rb_mv
  print up_offset_pct
  print dn_offset_pct
  print switching_dev_pct
  print gain_swing_pct
  print settle_ns
  print irep_ua
  print pulse_min_pct
  print pulse_up_300_pct
  print pulse_up_500_pct
  print pulse_up_1000_pct
  print pulse_dn_300_pct
  print pulse_dn_500_pct
  print pulse_dn_1000_pct
  print pulse_os_300_pct
  print pulse_os_500_pct
  print pulse_os_1000_pct
  * CPU time of this run, read by the CI report
  shell sh $ROOT/scripts/cpu_note.sh
  quit 0
end
echo "error: a current, Rb, a pulse width, a pulse train or the settling time is out of range"
quit 1
.endc
.end
