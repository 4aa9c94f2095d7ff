GRIFO coarse bench: net charge, turn-on, current range, hold leakage of cp_coarse
* =============================================================================
* coarse.sp   coarse pump DC and pulse testbench
* =============================================================================

.param tcyc  = 20n
.param tedge = 100p
.param twin  = 7n
.param tint  = 300p
.param ton   = 3n

* window-mode cycles start at ta, integer-mode cycles at tb, lone pulses at tc
.param ta = 40n
.param tb = 100n
.param tc = 160n

* -----------------------------------------------------------------------------
* Supply and static controls
* -----------------------------------------------------------------------------

vsup    vdd     0       {vdd}
vgnd    vss     0       0

ven     en_s     0      dc {vdd}
vpreset preset_s 0      dc 0
xena    en_s     vss vss vdd vdd en_b     sky130_fd_sc_hd__inv_1
xenb    en_b     vss vss vdd vdd en       sky130_fd_sc_hd__inv_2
xpra    preset_s vss vss vdd vdd preset_b sky130_fd_sc_hd__inv_1
xprb    preset_b vss vss vdd vdd preset   sky130_fd_sc_hd__inv_2
vbiasen biasen_s 0      {vdd}
xbea    biasen_s vss vss vdd vdd bias_enb sky130_fd_sc_hd__inv_1
xbeb    bias_enb vss vss vdd vdd bias_en  sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Pump pulses
* -----------------------------------------------------------------------------

* Three cycles of equal UP and window pulses, three of equal UP and DN pulses
* as long as the reset overlap, then a lone UP pulse and a lone DN pulse.
vup up_s 0 dc 0 pwl(0 0
+ {ta+2n}            0 {ta+2n+tedge}            {vdd} {ta+2n+twin}            {vdd} {ta+2n+twin+tedge}            0
+ {ta+2n+tcyc}       0 {ta+2n+tcyc+tedge}       {vdd} {ta+2n+tcyc+twin}       {vdd} {ta+2n+tcyc+twin+tedge}       0
+ {ta+2n+2*tcyc}     0 {ta+2n+2*tcyc+tedge}     {vdd} {ta+2n+2*tcyc+twin}     {vdd} {ta+2n+2*tcyc+twin+tedge}     0
+ {tb+2n}            0 {tb+2n+tedge}            {vdd} {tb+2n+tint}            {vdd} {tb+2n+tint+tedge}            0
+ {tb+2n+tcyc}       0 {tb+2n+tcyc+tedge}       {vdd} {tb+2n+tcyc+tint}       {vdd} {tb+2n+tcyc+tint+tedge}       0
+ {tb+2n+2*tcyc}     0 {tb+2n+2*tcyc+tedge}     {vdd} {tb+2n+2*tcyc+tint}     {vdd} {tb+2n+2*tcyc+tint+tedge}     0
+ {tc+2n}            0 {tc+2n+tedge}            {vdd} {tc+2n+ton}             {vdd} {tc+2n+ton+tedge}             0)

vwin win_s 0 dc 0 pwl(0 0
+ {ta+2n}            0 {ta+2n+tedge}            {vdd} {ta+2n+twin}            {vdd} {ta+2n+twin+tedge}            0
+ {ta+2n+tcyc}       0 {ta+2n+tcyc+tedge}       {vdd} {ta+2n+tcyc+twin}       {vdd} {ta+2n+tcyc+twin+tedge}       0
+ {ta+2n+2*tcyc}     0 {ta+2n+2*tcyc+tedge}     {vdd} {ta+2n+2*tcyc+twin}     {vdd} {ta+2n+2*tcyc+twin+tedge}     0)

vdn dn_s 0 dc 0 pwl(0 0
+ {tb+2n}            0 {tb+2n+tedge}            {vdd} {tb+2n+tint}            {vdd} {tb+2n+tint+tedge}            0
+ {tb+2n+tcyc}       0 {tb+2n+tcyc+tedge}       {vdd} {tb+2n+tcyc+tint}       {vdd} {tb+2n+tcyc+tint+tedge}       0
+ {tb+2n+2*tcyc}     0 {tb+2n+2*tcyc+tedge}     {vdd} {tb+2n+2*tcyc+tint}     {vdd} {tb+2n+2*tcyc+tint+tedge}     0
+ {tc+12n}           0 {tc+12n+tedge}           {vdd} {tc+12n+ton}            {vdd} {tc+12n+ton+tedge}            0)

* -----------------------------------------------------------------------------
* Pumps at vcoarse 0.45, 0.9 and 1.3 V, each with its own bias and drivers
* -----------------------------------------------------------------------------

* The kit-cell drivers give the pins edges like the PFD's outputs. vcoarse is
* held by a source, whose current is the pump's output.
vhold1  vc1 0 dc 0.45
vhold2  vc2 0 dc 0.9
vhold3  vc3 0 dc 1.3

xua1 up_s  vss vss vdd vdd up_b1  sky130_fd_sc_hd__inv_1
xub1 up_b1 vss vss vdd vdd up1    sky130_fd_sc_hd__inv_2
xda1 dn_s  vss vss vdd vdd dn_b1  sky130_fd_sc_hd__inv_1
xdb1 dn_b1 vss vss vdd vdd dn1    sky130_fd_sc_hd__inv_2
xwa1 win_s vss vss vdd vdd win_b1 sky130_fd_sc_hd__inv_1
xwb1 win_b1 vss vss vdd vdd win1  sky130_fd_sc_hd__inv_2
xbias1 bias_en ibias1 ivco1 irep1 vdd vss bias
xdut1 up1 dn1 win1 en preset ibias1 vc1 low1 high1 vdd vss cp_coarse

xua2 up_s  vss vss vdd vdd up_b2  sky130_fd_sc_hd__inv_1
xub2 up_b2 vss vss vdd vdd up2    sky130_fd_sc_hd__inv_2
xda2 dn_s  vss vss vdd vdd dn_b2  sky130_fd_sc_hd__inv_1
xdb2 dn_b2 vss vss vdd vdd dn2    sky130_fd_sc_hd__inv_2
xwa2 win_s vss vss vdd vdd win_b2 sky130_fd_sc_hd__inv_1
xwb2 win_b2 vss vss vdd vdd win2  sky130_fd_sc_hd__inv_2
xbias2 bias_en ibias2 ivco2 irep2 vdd vss bias
xdut2 up2 dn2 win2 en preset ibias2 vc2 low2 high2 vdd vss cp_coarse

xua3 up_s  vss vss vdd vdd up_b3  sky130_fd_sc_hd__inv_1
xub3 up_b3 vss vss vdd vdd up3    sky130_fd_sc_hd__inv_2
xda3 dn_s  vss vss vdd vdd dn_b3  sky130_fd_sc_hd__inv_1
xdb3 dn_b3 vss vss vdd vdd dn3    sky130_fd_sc_hd__inv_2
xwa3 win_s vss vss vdd vdd win_b3 sky130_fd_sc_hd__inv_1
xwb3 win_b3 vss vss vdd vdd win3  sky130_fd_sc_hd__inv_2
xbias3 bias_en ibias3 ivco3 irep3 vdd vss bias
xdut3 up3 dn3 win3 en preset ibias3 vc3 low3 high3 vdd vss cp_coarse

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* the ring's floor-current input on ibias_vco, the fine pump's replica
* reference on ibias_rep
xvco1 ivco1 ivco1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
xvco2 ivco2 ivco2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
xvco3 ivco3 ivco3 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
xrep1 irep1 irep1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2
xrep2 irep2 irep2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2
xrep3 irep3 irep3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2

* flags into one logic input each
xlow1  low1  vss vss vdd vdd low_l1  sky130_fd_sc_hd__inv_1
xhigh1 high1 vss vss vdd vdd high_l1 sky130_fd_sc_hd__inv_1
xlow2  low2  vss vss vdd vdd low_l2  sky130_fd_sc_hd__inv_1
xhigh2 high2 vss vss vdd vdd high_l2 sky130_fd_sc_hd__inv_1
xlow3  low3  vss vss vdd vdd low_l3  sky130_fd_sc_hd__inv_1
xhigh3 high3 vss vss vdd vdd high_l3 sky130_fd_sc_hd__inv_1

* wire loads between cells, 20 fF a net
cw1  up1    vss 20f
cw2  dn1    vss 20f
cw3  win1   vss 20f
cw4  ibias1 vss 20f
cw5  vc1    vss 20f
cw6  low1   vss 20f
cw7  high1  vss 20f
cw8  up2    vss 20f
cw9  dn2    vss 20f
cw10 win2   vss 20f
cw11 ibias2 vss 20f
cw12 vc2    vss 20f
cw13 low2   vss 20f
cw14 high2  vss 20f
cw15 up3    vss 20f
cw16 dn3    vss 20f
cw17 win3   vss 20f
cw18 ibias3 vss 20f
cw19 vc3    vss 20f
cw20 low3   vss 20f
cw21 high3  vss 20f
cw22 en     vss 20f
cw23 preset vss 20f
cw24 irep1  vss 20f
cw25 irep2  vss 20f
cw26 irep3  vss 20f

* The holding currents ring for nanoseconds after each edge under plain
* trapezoidal integration, so it is damped.
.option method=trap xmu=0.45 reltol=1e-4

.control
set num_threads=1

* Every vector that outlives an analysis is made here, in the const plot.
let failures             = 0
let qwin                 = vector(3)
let qint                 = vector(3)
let tonu                 = vector(3)
let tond                 = vector(3)
let iupt                 = vector(3)
let idnt                 = vector(3)
let vsup                 = 0
let vhalf                = 0
let vlow                 = 0.4
let vtop                 = 0
let vstep                = 0.02
let vfrom                = 0
let vto                  = 0
let iidle_dc             = 0
let iup_dc               = 0
let ios_dc               = 0
let idn_dc               = 0
let leak_idle            = 0
let low_lo               = 0
let low_hi               = 0
let high_lo              = 0
let high_hi              = 0
let step                 = 0
let vtry                 = 0
let above                = 0
let low_v                = 0
let high_v               = 0
let high_gap             = 0
let ipre_lo              = 0
let ipre_hi              = 0
let preset_ohm           = 0
let preset_v             = 0
let preset_err           = 0
let up_mid               = 0
let os_mid               = 0
let dn_mid               = 0
let up_dev               = 0
let os_dev               = 0
let dn_dev               = 0
let match_pct            = 0
let leak_on              = 0
let coarse_charge_fc     = 0
let coarse_charge_int_fc = 0
let coarse_on_ps         = 0
let coarse_up_ua         = 0
let coarse_dev_pct       = 0
let coarse_leak_na       = 0
let coarse_low_flag_v    = 0
let coarse_high_flag_v   = 0
let transients           = 0
let tran_ns              = 0
let sweeps               = 0
let sweep_points         = 0
let flag_points          = 0
let preset_points        = 0

* -----------------------------------------------------------------------------
* Pulse run
* -----------------------------------------------------------------------------

tran 10p 180n 0 200p
let transients = transients + 1
let tran_ns    = floor(vecmax(time)*1e9 + 0.5)
let vsup  = mean(v(vdd))
let vhalf = vsup / 2

* Charge a cycle: the holding current integrated over the last two cycles of
* each group, less the idle current of the cycle before the first group.
let k = 0
foreach dut 1 2 3

  * A measure that fails keeps its old value, so each starts from one that
  * fails a check below.
  let qidle = 1
  let qa    = 1
  let qb    = 1
  let tup   = 1
  let tdn   = 1
  let iu    = 0
  let id    = 0
  let tup90 = 0
  let tdn90 = 0
  meas tran qidle integ i(vhold$dut) from=20n to=40n > /dev/null
  meas tran qa integ i(vhold$dut) from=60n to=100n > /dev/null
  meas tran qb integ i(vhold$dut) from=120n to=160n > /dev/null
  let qwin[k] = (qa - 2 * qidle) / 2
  let qint[k] = (qb - 2 * qidle) / 2

  * Turn-on: from the pin's 50 % crossing to the last crossing of 90 % of
  * the settled current within the next nanosecond.
  meas tran tup when v(up$dut)=$&vhalf rise=1 from=162n > /dev/null
  meas tran tdn when v(dn$dut)=$&vhalf rise=1 from=172n > /dev/null
  meas tran iu avg i(vhold$dut) from=163.6n to=164.8n > /dev/null
  meas tran id avg i(vhold$dut) from=173.6n to=174.8n > /dev/null
  let iidle = qidle / 20n
  let fup = (i(vhold$dut) - iidle) / (iu - iidle)
  let fdn = (i(vhold$dut) - iidle) / (id - iidle)
  let tup_end = tup + 1n
  let tdn_end = tdn + 1n
  meas tran tup90 when fup=0.9 cross=last from=$&tup to=$&tup_end > /dev/null
  meas tran tdn90 when fdn=0.9 cross=last from=$&tdn to=$&tdn_end > /dev/null
  let tonu[k] = tup90 - tup
  let tond[k] = tdn90 - tdn
  let iupt[k] = iu - iidle
  let idnt[k] = id - iidle
  let k = k + 1
end
let qwin_fc = qwin * 1e15
let qint_fc = qint * 1e15
let tonu_ps = tonu * 1e12
let tond_ps = tond * 1e12
echo "note: window-mode charge a cycle at 0.45, 0.9, 1.3 V (fC): $&qwin_fc"
echo "note: integer-mode charge a cycle at 0.45, 0.9, 1.3 V (fC): $&qint_fc"
echo "note: UP turn-on (ps): $&tonu_ps"
echo "note: DN turn-on (ps): $&tond_ps"

* A pulse that never came reads as a current far from 20 uA.
if vecmin(iupt) < 5u or vecmin(-idnt) < 5u
  echo "error: lone UP or DN pulse moved no current"
  let failures = failures + 1
end
if vecmin(tonu) le 0 or vecmin(tond) le 0
  echo "error: turn-on time not found"
  let failures = failures + 1
end

let coarse_charge_fc     = vecmax(abs(qwin_fc))
let coarse_charge_int_fc = vecmax(abs(qint_fc))
let coarse_on_ps         = max(vecmax(tonu_ps), vecmax(tond_ps))

* -----------------------------------------------------------------------------
* DC runs on the pump at 0.9 V: currents, leakage, flags, preset
* -----------------------------------------------------------------------------

* Each DC point here falls back on gmin stepping, so the points are few: the
* ends and the middle of 0.4 V to VDD - 0.45 V, bisection for the flags, two
* for the preset.
let vtop  = vsup - 0.45
let vstep = (vtop - vlow) / 2

dc vhold2 $&vlow $&vtop $&vstep
let sweeps = sweeps + 1
let sweep_points = sweep_points + length(i(vhold2))
let iidle_dc = i(vhold2)

alter vup dc = $&vsup
dc vhold2 $&vlow $&vtop $&vstep
let sweeps = sweeps + 1
let sweep_points = sweep_points + length(i(vhold2))
let iup_dc = i(vhold2) - iidle_dc
alter vup dc = 0

alter vwin dc = $&vsup
dc vhold2 $&vlow $&vtop $&vstep
let sweeps = sweeps + 1
let sweep_points = sweep_points + length(i(vhold2))
let ios_dc = iidle_dc - i(vhold2)
alter vwin dc = 0

alter vdn dc = $&vsup
dc vhold2 $&vlow $&vtop $&vstep
let sweeps = sweeps + 1
let sweep_points = sweep_points + length(i(vhold2))
let idn_dc = iidle_dc - i(vhold2)
alter vdn dc = 0

* The deviation is taken from the current at the middle of the range.
if length(iup_dc) ne 3 or length(ios_dc) ne 3 or length(idn_dc) ne 3
  echo "error: a current sweep is incomplete"
  let failures = failures + 1
end
let up_mid = iup_dc[1]
let os_mid = ios_dc[1]
let dn_mid = idn_dc[1]
let up_dev = vecmax(abs(iup_dc / up_mid - 1)) * 100
let os_dev = vecmax(abs(ios_dc / os_mid - 1)) * 100
let dn_dev = vecmax(abs(idn_dc / dn_mid - 1)) * 100
let match_pct = (os_mid / up_mid - 1) * 100
echo "note: mid-range UP $&up_mid A, offset $&os_mid A, DN $&dn_mid A, offset against UP $&match_pct %"
echo "note: deviation over the range UP $&up_dev %, offset $&os_dev %, DN $&dn_dev %"
if up_mid < 5u or os_mid < 5u or dn_mid < 5u
  echo "error: a pump branch carries no current"
  let failures = failures + 1
end
let coarse_up_ua   = up_mid * 1e6
let coarse_dev_pct = max(up_dev, os_dev)

* hold: en low, with the pulse inputs low and then high
alter ven dc = 0
dc vhold2 $&vlow $&vtop $&vstep
let sweeps = sweeps + 1
let sweep_points = sweep_points + length(i(vhold2))
let leak_idle = i(vhold2)
alter vup dc = $&vsup
alter vdn dc = $&vsup
alter vwin dc = $&vsup
dc vhold2 $&vlow $&vtop $&vstep
let sweeps = sweeps + 1
let sweep_points = sweep_points + length(i(vhold2))
let leak_on = i(vhold2)
alter vup dc = 0
alter vdn dc = 0
alter vwin dc = 0
alter ven dc = $&vsup
if length(leak_idle) ne 3 or length(leak_on) ne 3
  echo "error: a hold sweep is incomplete"
  let failures = failures + 1
end
let coarse_leak_na = max(vecmax(abs(leak_idle)), vecmax(abs(leak_on))) * 1e9

* flags: vc_low by bisection over 0.3 to 0.6 V, vc_high over VDD - 0.6 to
* VDD - 0.3 V, seven steps each (2.3 mV)
let low_lo  = 0.3
let low_hi  = 0.6
let high_lo = vsup - 0.6
let high_hi = vsup - 0.3
let step    = 0
dowhile step < 7
  let vtry = (low_lo + low_hi) / 2
  alter vhold2 dc = $&vtry
  op
  let flag_points = flag_points + 1
  let above = v(low2) gt vhalf
  let low_lo = above * vtry + (1 - above) * low_lo
  let low_hi = (1 - above) * vtry + above * low_hi
  let vtry = (high_lo + high_hi) / 2
  alter vhold2 dc = $&vtry
  op
  let flag_points = flag_points + 1
  let above = v(high2) gt vhalf
  let high_lo = (1 - above) * vtry + above * high_lo
  let high_hi = above * vtry + (1 - above) * high_hi
  let step = step + 1
end
let low_v    = (low_lo + low_hi) / 2
let high_v   = (high_lo + high_hi) / 2
let high_gap = vsup - high_v
echo "note: vc_low falls at $&low_v V, vc_high rises at $&high_v V (VDD - $&high_gap V)"

* A flag stuck at one level drives its bisection to an end of its span.
if low_v < 0.31 or low_v > 0.59 or high_gap < 0.31 or high_gap > 0.59
  echo "error: a range flag does not switch near its range end"
  let failures = failures + 1
end
let coarse_low_flag_v  = low_v
let coarse_high_flag_v = high_gap

* preset: the held voltage at which the pump's current crosses zero, from
* two points of its straight line
alter vpreset dc = $&vsup
let vfrom = vhalf - 0.05
alter vhold2 dc = $&vfrom
op
let preset_points = preset_points + 1
let ipre_lo = i(vhold2)
let vto = vhalf + 0.05
alter vhold2 dc = $&vto
op
let preset_points = preset_points + 1
let ipre_hi = i(vhold2)
alter vpreset dc = 0
alter vhold2 dc = 0.9
let preset_ohm = 0.1 / (ipre_lo - ipre_hi)
let preset_v   = vfrom + ipre_lo * preset_ohm
let preset_err = (preset_v - vhalf) * 1000
echo "note: preset holds $&preset_v V ($&preset_err mV from VDD/2) through $&preset_ohm ohm"
if abs(preset_err) > 50 or preset_ohm < 1k or preset_ohm > 100k
  echo "error: preset misses VDD/2"
  let failures = failures + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

if failures > 0
  echo "error: $&failures coarse bench checks failed"
  quit 1
end
print coarse_charge_fc coarse_charge_int_fc coarse_on_ps coarse_up_ua coarse_dev_pct coarse_leak_na
print coarse_low_flag_v coarse_high_flag_v
* CPU time and work of this run, read by the CI report
echo "note: count $&transients transient of $&tran_ns ns, $&sweeps dc sweeps with $&sweep_points points, $&flag_points operating points for the flags and $&preset_points for the preset"
shell sh $ROOT/scripts/cpu_note.sh
quit 0
.endc

.end
