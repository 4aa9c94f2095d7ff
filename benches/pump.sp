* GRIFO pump bench: fine pump DC currents, switching current and on-level settling
* =============================================================================
* pump.sp   fine pump currents at code 16, static and switching
* =============================================================================

.param wa    = 4n
.param wb    = 6n
.param tsw   = 2.6u

* -----------------------------------------------------------------------------
* Supply, bias and enable
* -----------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vss     vss     0       0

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
vwin    win_s   0       pwl(0 0 1.95u 0 1.9501u {vdd} 2.35u {vdd} 2.3501u 0)
xwina   win_s   vss vss vdd vdd win_b   sky130_fd_sc_hd__inv_1
xwinb   win_b   vss vss vdd vdd window  sky130_fd_sc_hd__inv_2
vcd     cd_s    0       pwl(0 0 2.35u 0 2.3501u {vdd} 2.55u {vdd} 2.5501u 0)
xcda    cd_s    vss vss vdd vdd cd_b    sky130_fd_sc_hd__inv_1
xcdb    cd_b    vss vss vdd vdd cal_dn  sky130_fd_sc_hd__inv_1
xdn     vdd     vss vss vdd vdd dn      sky130_fd_sc_hd__inv_2

* UP then runs two trains of 20 pulses at 50 MHz, first wa wide, then wb
* wide. The two sources in series add, and the trains never overlap.
vupa    up_s    up_m    pulse(0 {vdd} {tsw} 50p 50p {wa} 20n 20)
vupb    up_m    0       pulse(0 {vdd} {tsw + 0.4u} 50p 50p {wb} 20n 20)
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

xfine   up dn window cal_up cal_dn trim4 trim3 trim2 trim1 trim0 ibias vpump vdd vss cp_fine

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

* Damp trapezoidal ringing in the held-node currents.
.option method=trap xmu=0.45 reltol=1e-4

.control
set num_threads=1
tran 20p 3.42u 0 0.5n

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------

* Every figure comes from vector arithmetic on a uniform 20 ps grid, because
* meas prints its own name = value lines.
linearize v(vdd) v(en) v(up) v(xfine.vgu) v(xfine.vgn) i(vhold) i(vsense) i(vlpa) i(vlpb)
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
* of one UP pulse at the pump input in the same span
let w_qa = (time ge 2.84u) * (time lt 3.0u)
let w_qb = (time ge 3.24u) * (time lt 3.4u)
let qa = mean(i(vhold) * w_qa) * n_pts * dt / 8
let qb = mean(i(vhold) * w_qb) * n_pts * dt / 8
let w_pa = (time ge 2.98u) * (time lt 3.0u)
let w_pb = (time ge 3.38u) * (time lt 3.4u)
let wa_in = mean((v(up) gt v_half) * w_pa) * n_pts * dt
let wb_in = mean((v(up) gt v_half) * w_pb) * n_pts * dt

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
echo "note: UP $&icp_ua uA static, $&isw_ua uA switching, Rb $&rb_kohm kohm"

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------

* A failed measure leaves a vector missing, so every test below is false.
if i_up > 1u and i_os > 1u and i_dn > 1u and rb > 1k and wb_in > wa_in and qb > qa and t_off > t_en and i_rep > 1u
  print icp_rb_mv
  print up_offset_pct
  print dn_offset_pct
  print switching_dev_pct
  print gain_swing_pct
  print settle_ns
  print irep_ua
  quit 0
end
echo "error: a current, Rb, a pulse width or the settling time is out of range"
quit 1
.endc
.end
