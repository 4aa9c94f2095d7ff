* GRIFO cp bench: PFD and both pumps over a swept reference-to-divider phase
* =============================================================================
* cp.sp   swept-phase bench of the PFD and both pumps
* =============================================================================

.param tref   = 20n
.param dstep  = {0.1 * tref / (2 * 3.14159265358979)}
.param tstart = 2n
.param dfirst = 5n
.param dsign  = 1
.param vset   = {vdd/2}

* -----------------------------------------------------------------------------
* Supply and instruments
* -----------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vhold   vpump   0       {vset}
vchold  vcoarse 0       {vdd/2}
ibias   vdd     ibias   10u

* -----------------------------------------------------------------------------
* Reference and divider edges
* -----------------------------------------------------------------------------

* The divider period differs from the reference period by one phase step, so
* cycle k sees a delay of dfirst + dsign * k * dstep (0.1 rad a cycle).
vref    ref_src 0       pulse(0 {vdd} {tstart} 50p 50p {tref/2} {tref})
vdiv    div_src 0       pulse(0 {vdd} {tstart + dfirst} 50p 50p {tref/2} {tref + dsign * dstep})

xrefa   ref_src vss vss vdd vdd ref_b   sky130_fd_sc_hd__inv_2
xrefb   ref_b   vss vss vdd vdd ref     sky130_fd_sc_hd__inv_2
xdiva   div_src vss vss vdd vdd div_b   sky130_fd_sc_hd__inv_2
xdivb   div_b   vss vss vdd vdd div     sky130_fd_sc_hd__inv_2

* The PFD is enabled 1 ns before the second reference edge, so that its first
* edge is a reference edge and UP leads in every cycle that follows.
ven     en_src  0       pwl(0 0 {tstart + tref - 1n} 0 {tstart + tref - 0.95n} {vdd})
xena    en_src  vss vss vdd vdd en_b    sky130_fd_sc_hd__inv_1
xenb    en_b    vss vss vdd vdd en      sky130_fd_sc_hd__inv_1
vss     vss     0       0

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xpfd    ref div en vdd up dn window late early vdd vss pfd
xfine   up dn window vss vss vdd vss vss vss vss vpump vdd vss cp_fine
xcoarse up dn window vdd vss ibias vcoarse vc_low vc_high vdd vss cp_coarse

* flag loads: one logic input each
xlate   late    vss vss vdd vdd late_l  sky130_fd_sc_hd__inv_1
xearly  early   vss vss vdd vdd early_l sky130_fd_sc_hd__inv_1
xvclow  vc_low  vss vss vdd vdd low_l   sky130_fd_sc_hd__inv_1
xvchigh vc_high vss vss vdd vdd high_l  sky130_fd_sc_hd__inv_1

* wire loads between cells
cw1     ref     vss     20f
cw2     div     vss     20f
cw3     up      vss     20f
cw4     dn      vss     20f
cw5     window  vss     20f
cw6     vpump   vss     20f
cw7     vcoarse vss     20f
cw8     late    vss     20f
cw9     early   vss     20f
cw10    vc_low  vss     20f
cw11    vc_high vss     20f

.option method=trap reltol=2e-4

* -----------------------------------------------------------------------------
* Sweep, per-cycle charge and tables
* -----------------------------------------------------------------------------

.control
set num_threads=1
let tref   = 20e-9
let tstart = 2e-9
let tstep  = 5e-12
let dstep  = 0.1 * tref / (2 * pi)
let span   = 1.6
let nmain  = 33
let nsettle = 12

* Short run for the window width. The coarse pump nulls its charge near a
* divider delay of one window width, so the sweep is placed around it.
let tpre = tstart + 3 * tref
tran $&tstep $&tpre 0 50p
linearize v(window) v(vdd)
let vsup = mean(v(vdd))
let lo = floor((tstart + tref + 0.1e-9) / tstep)
let hi = lo + floor(tref / tstep)
let wseg = v(window)[lo, hi]
let twin = mean(wseg gt vsup / 2) * tref
echo "note: window width $&twin s, supply $&vsup V"
if twin lt 2e-9
  echo "error: window width out of range, no sweep"
  quit 1
end
if twin gt 16e-9
  echo "error: window width out of range, no sweep"
  quit 1
end
* The lock point lies about 1 ns after the window width (gate delays and
* the PFD reset). Sweep upwards from below it when the window is long, else
* downwards from above it, so that the settling cycles fit in the period.
let dlock = twin + 1e-9
let lead  = span * tref / (2 * pi) + (nsettle + 1) * dstep
let dsign = 1
let dzero = dlock - lead
if dlock lt 9.5e-9
  let dsign = -1
  let dzero = dlock + lead
end
set dsign = "$&dsign"
alterparam dsign = $dsign
let vmid  = vsup / 2
set dzero = "$&dzero"
set vmid  = "$&vmid"

* full sweep with vpump held at VDD/2
set ncyc = "$&nmain"
set dbase = $dzero
alterparam dfirst = $dbase
alterparam vset = $vmid
set table = cp_phase.txt
reset
let tstop = tstart + ($ncyc + nsettle + 1) * tref + 1e-9
let nstop = floor(tstop / tstep) - 1
set tstop = "$&tstop"
set nstop = "$&nstop"
tran $&tstep $tstop 0 20p
let qf = integ(i(vhold))
let qc = integ(i(vchold))
linearize qf qc
if length(qf) lt $nstop
  echo "error: the sweep ended early"
  quit 1
end

* Cycle 0 runs with the PFD disabled, and the next nsettle cycles let the
* on-level nodes settle. A cycle runs from 1 ns before its reference edge
* to 1 ns before the next.
let phase_rad = vector($ncyc)
let fine_a    = vector($ncyc)
let coarse_a  = vector($ncyc)
let k = 0
while k lt $ncyc
  let i1 = floor((tstart + (k + nsettle + 1) * tref - 1e-9) / tstep + 0.5)
  let i2 = i1 + floor(tref / tstep + 0.5)
  let phase_rad[k] = 2 * pi * ($dbase + $dsign * (k + nsettle + 1) * dstep) / tref
  let fine_a[k]    = (qf[i2] - qf[i1]) / tref
  let coarse_a[k]  = (qc[i2] - qc[i1]) / tref
  let k = k + 1
end
setscale phase_rad
set wr_singlescale
set wr_vecnames
wrdata $table fine_a coarse_a
echo "note: wrote $table, $ncyc cycles"

* the coarse pump's charge must change sign inside the sweep
let phic = 0
let k = 1
while k lt $ncyc
  let km = k - 1
  let ca = coarse_a[km]
  let cb = coarse_a[k]
  let cross = ca * cb
  if cross le 0
    if ca ne cb
      let phic = phase_rad[km] + (phase_rad[k] - phase_rad[km]) * ca / (ca - cb)
    end
  end
  let k = k + 1
end
if phic = 0
  echo "error: the coarse pump charge never changes sign over the sweep"
  quit 1
end
echo "note: coarse lock at $&phic rad"
.endc

.end
