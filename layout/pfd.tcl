# =============================================================================
# pfd.tcl   phase-frequency detector layout, drawn in Magic
# =============================================================================

set out $::env(LAYOUT_GDS)
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
drc off
snap internal
load pfd

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# -----------------------------------------------------------------------------
# Pins: a via stack on the terminal, a met1 jog to its column, a met2 stub
# -----------------------------------------------------------------------------

set stubs {}

# li = 1 drops a contact from li1; li = -1 means the terminal is a met1 strip
# already, which the jog only reaches, to keep clear of its neighbours
proc pin {net px py {sx {}} {li 0} {hx 0.16} {hy 0.13}} {
    global stubs
    if {$sx eq {}} { set sx $px }
    if {$li == 1} { rect mcon [expr {$px-0.085}] [expr {$py-0.085}] [expr {$px+0.085}] [expr {$py+0.085}] }
    if {$li == -1} {
        rect metal1 [expr {min($px,$sx-$hx)}] [expr {$py-$hy}] [expr {max($px,$sx+$hx)}] [expr {$py+$hy}]
    } else {
        rect metal1 [expr {min($px,$sx)-$hx}] [expr {$py-$hy}] [expr {max($px,$sx)+$hx}] [expr {$py+$hy}]
    }
    rect via1 [expr {$sx-0.13}] [expr {$py-0.13}] [expr {$sx+0.13}] [expr {$py+0.13}]
    lappend stubs [list $net $sx $py]
}

# -----------------------------------------------------------------------------
# Kit cells on one row, rails at y = 0 and 2.72
# -----------------------------------------------------------------------------

# pin places on li1 (x y), then optionally the stub's column, the contact
# kind and the pad's half sizes where a neighbour is close
array set cellpins {
    nand2_1        {A {1.145 1.19} B {0.225 1.19} Y {0.685 1.19}}
    nand3_1        {A {1.615 1.19} B {1.155 1.19} C {0.235 1.19} Y {0.605 0.7 0.695}}
    inv_1          {A {0.445 1.19} Y {0.905 1.19}}
    nor2_1         {A {1.15 1.19} B {0.23 1.19} Y {0.69 1.19}}
    and3_1         {A {0.23 0.85} B {1.15 2.21 0.69 1 0.16 0.13} C {1.26 0.85}
                    X {2.07 2.21 {} 1 0.16 0.13}}
    dlygate4sd1_1  {A {0.225 1.19} X {2.55 2.21 {} 1 0.16 0.13}}
    dfrtp_2        {CLK {0.235 1.53} D {1.645 0.78 {} 1 0.16 0.13}
                    RESET_B {7.19 1.10 {} 0 0.145 0.18} Q {8.965 1.53}}
    tapvpwrvgnd_1  {}
}
array set cellwidth {
    nand2_1 1.38  nand3_1 1.84  inv_1 1.38  nor2_1 1.38  and3_1 2.3
    dlygate4sd1_1 3.22  dfrtp_2 9.66  tapvpwrvgnd_1 0.46
}

set x 0.0
proc stdcell {name type conn} {
    global x cellpins cellwidth
    box [um $x] 0 [um $x] 0
    getcell sky130_fd_sc_hd__$type
    identify $name
    foreach {port net} $conn {
        lassign [dict get $cellpins($type) $port] px py sx li hx hy
        if {$sx ne {}} { set sx [expr {$x+$sx}] }
        if {$li eq {}} { lassign {1 0.13 0.16} li hx hy }
        pin $net [expr {$x+$px}] $py $sx $li $hx $hy
    }
    set x [expr {$x+$cellwidth($type)}]
}

# two taps open a run of kit cells and carry its rail pins
set taps 0
proc rails {} {
    global x taps
    set x0 $x
    stdcell xtap[incr taps] tapvpwrvgnd_1 {}
    stdcell xtap[incr taps] tapvpwrvgnd_1 {}
    pin vss [expr {$x0+0.23}] 0.0
    pin vdd [expr {$x0+0.69}] 2.72
}

proc endrow {} {
    global x taps
    stdcell xtap[incr taps] tapvpwrvgnd_1 {}
    set x [expr {$x+2.5}]
}

# -----------------------------------------------------------------------------
# Transistors and resistors from the kit's generators
# -----------------------------------------------------------------------------

# A group's devices stand on one ring line at y = 0 and overlap their rings,
# which carry no side contacts there, so one tap at the group's end ties
# every ring to the body net.
proc mos {name type w l d g s} {
    global x
    if {$type eq "nfet"} { set gap 0.275; set edge 0.785 } else { set gap 0.32; set edge 0.83 }
    set hw [expr {$l/2.0+0.715}]
    set hh [expr {$w/2.0+$edge}]
    set cx [expr {$x+$hw}]
    box [um [expr {$cx-$hw}]] 0 [um [expr {$cx-$hw}]] 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l glc 0 grc 0
    set sd [expr {$l/2.0+0.145}]
    pin $s [expr {$cx-$sd}] $hh [expr {$cx-$sd-0.28}] -1
    pin $d [expr {$cx+$sd}] $hh [expr {$cx+$sd+0.28}] -1
    pin $g $cx [expr {$hh-$w/2.0-$gap}]

    # the generator's upper gate pad is under the met1 minimum area
    set gy [expr {$hh+$w/2.0+$gap}]
    rect metal1 [expr {$cx-0.16}] [expr {$gy-0.13}] [expr {$cx+0.16}] [expr {$gy+0.13}]
    set x [expr {$cx+$hw}]
}

# One snaked device of n legs, both ends at the bottom. Each leg is drawn
# longer than its share, because Magic extracts the bends as shorter.
proc res {name l n a b} {
    global x
    set hw [expr {($n-1)*0.415+0.74}]
    set cx [expr {$x+$hw}]
    box [um [expr {$cx-$hw}]] 0 [um [expr {$cx-$hw}]] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $n snake 1 glc 0 grc 0
    pin $a [expr {$cx-$hw+0.74}] 1.645 {} 1
    pin $b [expr {$cx+$hw-0.74}] 1.645 {} 1
    set x [expr {$cx+$hw}]
}

# on the last ring's lower side, clear of the gate column above it
proc bodytap {net} {
    global x
    pin $net [expr {$x-0.5}] 0.0 [expr {$x+0.5}] 1
    set x [expr {$x+3.16}]
}

# one well over a pMOS group, so that the devices' wells leave no notches
proc pgroup {devices} {
    global x
    set x0 $x
    set top 0
    foreach device $devices {
        mos {*}$device
        set top [expr {max($top, [lindex $device 2]+1.66)}]
    }
    bodytap vdd
    rect nwell [expr {$x0-0.265}] -0.265 [expr {$x-2.5+0.265}] [expr {$top+0.265}]
}

# -----------------------------------------------------------------------------
# Floorplan: one row of function blocks around the edge latches
# -----------------------------------------------------------------------------

# The late flag is mirrored and the early flag follows the pump drivers, so
# that the latch outputs, which set the reset pulse, stay short. Each timer
# node sits between its sense inverter, precharge switch and capacitor.

# late flag: flip-flop on div, then its timer
mos Mlatey2   nfet 0.42 0.3  late_s3   late_y      vss
mos Mlatec4   nfet 0.42 0.3  late_z    div         late_s3
mos Mlatex    nfet 1    0.15 late_y    late_x      late_s2
mos Mlatec3   nfet 1    0.15 late_s2   div         vss
mos Mlated2   nfet 0.42 0.15 late_x    up_aged     vss
bodytap vss
pgroup {
    {Mlatey1  pfet 0.42 0.15 late_z   late_y  vdd}
    {Mlatec2  pfet 0.42 0.15 late_y   div     vdd}
    {Mlatec1  pfet 0.84 0.15 late_x   div     late_s1}
    {Mlated1  pfet 0.84 0.15 late_s1  up_aged vdd}
}
rails
stdcell xlateout   inv_1 {A late_z Y late}
stdcell xwenb      inv_1 {A window_en Y window_en_b}
stdcell xlatesense inv_1 {A up_timer Y up_aged}
endrow
pgroup {{Mlatepre pfet 1 0.15 up_timer ustate vdd}}
mos Mlatecap  nfet 2    4    vss       up_timer    vss
res Rlateint  8.425 2  up_timer late_mid
res Rlatelong 12.64 16 late_mid late_bot
mos Mlatebyp  nfet 1    0.15 late_mid  window_en_b late_bot
mos Mlatedis  nfet 1    0.15 late_bot  ustate      vss
bodytap vss

# edge latches and reset path
rails
stdcell xuarm    nand2_1 {A ref B udisarm Y uarm}
stdcell xudisarm nand2_1 {A rst_b B uarm Y udisarm}
stdcell xuset    nand3_1 {A ref B uarm C rst_b Y uset_b}
stdcell xuhold   nand2_1 {A uset_b B ustate_b Y ustate}
stdcell xustate  nand2_1 {A rst_b B ustate Y ustate_b}
stdcell xdarm    nand2_1 {A div B ddisarm Y darm}
stdcell xddisarm nand2_1 {A rst_b B darm Y ddisarm}
stdcell xdset    nand3_1 {A div B darm C rst_b Y dset_b}
stdcell xdhold   nand2_1 {A dset_b B dstate_b Y dstate}
stdcell xdstate  nand2_1 {A rst_b B dstate Y dstate_b}
stdcell xenb     inv_1 {A en Y en_b}
stdcell xrst     nor2_1 {A rst B en_b Y rst_b}
stdcell xdelay1  dlygate4sd1_1 {A both X rst}
endrow

# reset gate and pump switch drivers, the reset's loads nearest the delay
mos Muoutna nfet 1.5  0.15 up   rst      vss
mos Mdoutna nfet 1.5  0.15 dn   rst      vss
mos Mbothna nfet 0.65 0.15 both ustate_b vss
mos Mbothnb nfet 0.65 0.15 both dstate_b vss
mos Muoutnb nfet 1.5  0.15 up   ustate_b vss
mos Mdoutnb nfet 1.5  0.15 dn   dstate_b vss
bodytap vss
pgroup {
    {Mbothpb pfet 2 0.15 both     dstate_b both_mid}
    {Mbothpa pfet 2 0.15 both_mid ustate_b vdd}
    {Muoutpa pfet 4 0.15 uout_mid rst      vdd}
    {Mdoutpa pfet 4 0.15 dout_mid rst      vdd}
    {Muoutpb pfet 4 0.15 up       ustate_b uout_mid}
    {Mdoutpb pfet 4 0.15 dn       dstate_b dout_mid}
}

# early flag: timer around its sense inverter, then the flip-flop on ref
mos Mearlydis nfet 1    0.15 early_bot dstate   vss
res Rearly    9.27  2   early_bot dn_timer
mos Mearlycap nfet 2    4    vss       dn_timer vss
bodytap vss
rails
stdcell xearlysense inv_1 {A dn_timer Y dn_aged}
endrow
pgroup {
    {Mearlypre pfet 1    0.15 dn_timer dstate  vdd}
    {Mearlyd1  pfet 0.84 0.15 early_s1 dn_aged vdd}
    {Mearlyc1  pfet 0.84 0.15 early_x  ref     early_s1}
    {Mearlyc2  pfet 0.42 0.15 early_y  ref     vdd}
    {Mearlyy1  pfet 0.42 0.15 early_z  early_y vdd}
}
mos Mearlyd2  nfet 0.42 0.15 early_x   dn_aged  vss
mos Mearlyx   nfet 1    0.15 early_y   early_x  early_s2
mos Mearlyc3  nfet 1    0.15 early_s2  ref      vss
mos Mearlyc4  nfet 0.42 0.3  early_z   ref      early_s3
mos Mearlyy2  nfet 0.42 0.3  early_s3  early_y  vss
bodytap vss
rails
stdcell xearlyout   inv_1 {A early_z Y early}
endrow

# offset window: the RC node between the and gate and its capacitor
rails
stdcell xwin    dfrtp_2 {CLK ref D vdd RESET_B win_rst_b Q window}
stdcell xwinrst and3_1 {A win_rc B en C window_en X win_rst_b}
endrow
pgroup {{Mwinpre pfet 0.5 0.15 win_rc window vdd}}
mos Mwincap nfet 5 6 vss win_rc vss
res Rwin 16.02 2 win_rc win_tail
mos Mwindis nfet 1 0.15 win_tail window vss
bodytap vss
set width [expr {$x-2.5}]

# -----------------------------------------------------------------------------
# Channel: met3 tracks below the row, met2 stubs down to them
# -----------------------------------------------------------------------------

# The reset loop and the timer nodes take the upper tracks, where their
# stubs are shortest, because every femtofarad there lengthens the reset
# pulse or a threshold. The reset gate's output, the delayed reset and the
# latch outputs come first, which gave the shortest pulse at ss.
set critical {both both_mid rst rst_b ustate ustate_b dstate dstate_b uset_b dset_b
              up dn uout_mid dout_mid up_timer dn_timer win_rc win_tail
              late_mid late_bot early_bot}

set nets {}
foreach stub $stubs {
    lassign $stub net sx
    if {![info exists span($net)]} { set span($net) [list $sx [expr {$sx+2.0}]]; lappend nets $net }
    lassign $span($net) x1 x2
    set span($net) [list [expr {min($x1,$sx)}] [expr {max($x2,$sx)}]]
}
set byleft [lsort -command {apply {{a b} {
    global span
    expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}}}} $nets]
set leading {both rst ustate_b dstate_b}
set first [concat $leading [lmap net $byleft {
    expr {$net in $critical && $net ni $leading ? $net : [continue]}}]]
set rest  [lmap net $byleft {expr {$net in $critical ? [continue] : $net}}]

# each net on the highest track free over its span
set pitch 0.7
set busy {}
foreach net [concat $first $rest] {
    lassign $span($net) x1 x2
    set k 0
    while {$k < [llength $busy]} {
        set free 1
        foreach {b1 b2} [lindex $busy $k] {
            if {$x1 < $b2+1.0 && $x2 > $b1-1.0} { set free 0; break }
        }
        if {$free} break
        incr k
    }
    if {$k == [llength $busy]} { lappend busy {} }
    lset busy $k [concat [lindex $busy $k] $x1 $x2]
    set track($net) [expr {-1.2-$k*$pitch}]
}

# thin stubs with pads at their vias, to keep neighbouring stubs apart
foreach stub $stubs {
    lassign $stub net sx py
    set ty $track($net)
    rect metal2 [expr {$sx-0.07}] $ty [expr {$sx+0.07}] $py
    rect metal2 [expr {$sx-0.13}] [expr {$py-0.16}] [expr {$sx+0.13}] [expr {$py+0.16}]
    rect metal2 [expr {$sx-0.14}] [expr {$ty-0.185}] [expr {$sx+0.14}] [expr {$ty+0.185}]
    rect via2 [expr {$sx-0.14}] [expr {$ty-0.14}] [expr {$sx+0.14}] [expr {$ty+0.14}]
}
foreach net $nets {
    lassign $span($net) x1 x2
    set ty $track($net)
    rect metal3 [expr {$x1-0.17}] [expr {$ty-0.17}] [expr {$x2+0.17}] [expr {$ty+0.17}]
}

# -----------------------------------------------------------------------------
# Ports, labelled on their tracks in the schematic's order
# -----------------------------------------------------------------------------

set index 1
foreach net {ref div en window_en up dn window late early vdd vss} {
    lassign $span($net) x1 x2
    set ty $track($net)
    box [um [expr {$x1-0.17}]] [um [expr {$ty-0.17}]] [um [expr {$x1+0.17}]] [um [expr {$ty+0.17}]]
    label $net c metal3
    port make $index
    incr index
}

puts "pfd: [llength $nets] nets on [llength $busy] tracks, [llength $stubs] stubs, [format %.2f $width] um wide"
select top cell
puts "pfd: bbox [box values]"
gds write $out
quit -noprompt
