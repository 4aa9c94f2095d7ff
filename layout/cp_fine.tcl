# =============================================================================
# cp_fine.tcl   fine charge pump layout, kit generators
# =============================================================================

# Rows of generated devices, top to bottom. Every device lifts its gate (and a
# capacitor both plates) into the channel above its row and drops source and
# drain into the channel below. Nets share a channel's metal3 tracks where
# their spans allow, and a net in several channels is joined by a column,
# metal2 left of the rows for supply and bias nets, metal4 among the devices
# for switching nets.
# Coordinates are Magic internal units of 5 nm.

set out $env(LAYOUT_GDS)
load cp_fine -force
snap internal
box values 0 0 0 0

proc um {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# -----------------------------------------------------------------------------
# Device cells
# -----------------------------------------------------------------------------

set defs [dict create]

proc devdef {model w l} {
    global defs
    set key "$model $w $l"
    if {[dict exists $defs $key]} { return [dict get $defs $key] }
    box position -400000 -400000
    set before [cellname list allcells]
    switch -glob $model {
        *res_high_po* { magic::gencell sky130::$model tmpcell l $l guard 0 }
        *cap_mim*     { magic::gencell sky130::$model tmpcell w $w l $l }
        default       { magic::gencell sky130::$model tmpcell w $w l $l nf 1 m 1 guard 0 }
    }
    select cell tmpcell
    set bb [box values]
    foreach child [cellname list allcells] {
        if {[lsearch -exact $before $child] < 0} { set name $child }
    }
    delete
    set hw [expr {([lindex $bb 2] - [lindex $bb 0]) / 2}]
    set hh [expr {([lindex $bb 3] - [lindex $bb 1]) / 2}]
    dict set defs $key [list $name $hw $hh]
    return [dict get $defs $key]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# item: mos name model w l source gate drain, res, mim, tap or gap width
proc mos {name model w l s g d} {
    return [list mos $name sky130_fd_pr__$model $w $l $s $g $d]
}

# leg array: one column holds the UP, DN and offset unit of one leg, so that
# the three follow the same gradient, and every leg's centroid is central
set half {4 3 4 2 4 3 4 r 4 3 4 s 4 3 4 2 1}
set columns [concat $half 0 [lreverse $half]]
set upRow {}; set dnRow {}; set offRow {}
foreach k {1 2} {
    lappend upRow  [mos du$k pfet_01v8 1 0.5 vdd vdd vdd]
    lappend dnRow  [mos dd$k nfet_01v8 0.5 0.5 vss vss vss]
    lappend offRow [mos do$k nfet_01v8 0.5 0.5 vss vss vss]
}
set column 0
foreach c $columns {
    incr column
    switch $c {
        r {
            lappend upRow  [mos Mr1_$column pfet_01v8 1 0.5 vdd vgu y]
            lappend dnRow  [mos dd_$column nfet_01v8 0.5 0.5 vss vss vss]
            lappend offRow [mos do_$column nfet_01v8 0.5 0.5 vss vss vss]
        }
        s {
            lappend upRow  [mos Ms1_$column pfet_01v8 1 0.5 vdd vgu mid]
            lappend dnRow  [mos dd_$column nfet_01v8 0.5 0.5 vss vss vss]
            lappend offRow [mos Ms2_$column nfet_01v8 0.5 0.5 vss vgn mid]
        }
        default {
            lappend upRow  [mos Mu${c}s_$column pfet_01v8 1 0.5 vdd gu$c vpump]
            lappend dnRow  [mos Md${c}s_$column nfet_01v8 0.5 0.5 vss gd$c vpump]
            lappend offRow [mos Mo${c}s_$column nfet_01v8 0.5 0.5 vss go$c vpump]
        }
    }
}
foreach k {3 4} {
    lappend upRow  [mos du$k pfet_01v8 1 0.5 vdd vdd vdd]
    lappend dnRow  [mos dd$k nfet_01v8 0.5 0.5 vss vss vss]
    lappend offRow [mos do$k nfet_01v8 0.5 0.5 vss vss vss]
}

# leg gate drivers and input stage
set wu {0.42 0.42 0.84 1.68 3.36}
set wde {0.42 0.42 0.84 1.68 3.36}
set wdf {0.42 0.42 0.42 0.84 1.68}
set woe {0.84 0.84 1.68 3.36 6.72}
# The upper driver row holds the input stage and the offset and DN NAND
# gates, pMOS and nMOS side by side, so that their outputs stay in the
# channel below it. The offset NAND gates and drivers come first and close
# together, because their wiring delays the offset turn-on and shifted the
# fine node by up to 46 mV at ff. The lower driver row holds every stage that drives a
# switch gate, so that these nets start in the channel above the array:
# gate nets that crossed both driver rows were 55 to 67 fF.
set inP {}; set inN {}; set outN {}; set upP {}; set gdRow {}; set goRow {}
foreach {p d} {u up d dn} {
    set i [expr {$p eq "u" ? 0 : 6}]
    lappend inP [mos Mi[expr {$i+1}] pfet_01v8 1.68 0.15 vdd $d ${d}n_m]
    lappend inP [mos Mi[expr {$i+2}] pfet_01v8 1.68 0.15 ${d}n_m cal_$d ${d}n]
    lappend inP [mos Mi[expr {$i+5}] pfet_01v8 8 0.15 vdd ${d}n ${d}x]
    lappend inN [mos Mi[expr {$i+3}] nfet_01v8 0.84 0.15 vss $d ${d}n]
    lappend inN [mos Mi[expr {$i+4}] nfet_01v8 0.84 0.15 vss cal_$d ${d}n]
    lappend inN [mos Mi[expr {$i+6}] nfet_01v8 4 0.15 vss ${d}n ${d}x]
}
set offP {}; set offN {}
# The offset NAND gates are wider than the DN ones, so that the offset turns
# on as soon as UP does through the drawn ob wiring
set wnand {o {0.84 0.84 0.84 0.84 1.68} d {0.42 0.42 0.42 0.42 0.42}}
foreach p {o d} input {window dnx} listP {offP inP} listN {offN inN} {
    foreach k {4 3 2 1 0} {
        set w [lindex [dict get $wnand $p] $k]
        lappend $listP [mos M$p${k}a pfet_01v8 $w 0.15 vdd trim$k ${p}b$k]
        lappend $listP [mos M$p${k}b pfet_01v8 $w 0.15 vdd $input ${p}b$k]
        lappend $listN [mos M$p${k}c nfet_01v8 $w 0.15 n$p$k $input ${p}b$k]
        lappend $listN [mos M$p${k}d nfet_01v8 $w 0.15 vss trim$k n$p$k]
        lappend outN [mos M$p${k}f nfet_01v8 [lindex $wdf $k] 0.15 vss ${p}b$k g$p$k]
    }
}
foreach k {4 3 2 1 0} {
    set w [lindex $wu $k]
    lappend upP [mos Mu${k}a pfet_01v8 $w 0.15 vdd trim$k gu$k]
    lappend upP [mos Mu${k}b pfet_01v8 $w 0.15 vdd upx gu$k]
    lappend outN [mos Mu${k}c nfet_01v8 $w 0.15 nu$k upx gu$k]
    lappend outN [mos Mu${k}d nfet_01v8 $w 0.15 vgu trim$k nu$k]
    lappend gdRow [mos Md${k}e pfet_01v8_lvt [lindex $wde $k] 0.35 vgd db$k gd$k]
    lappend goRow [mos Mo${k}e pfet_01v8_lvt [lindex $woe $k] 0.35 vgn ob$k go$k]
}

# replica bias, servo amplifier and on-level buffers
proc units {name model w l s g d m} {
    set list {}
    for {set i 1} {$i <= $m} {incr i} { lappend list [mos ${name}_$i $model $w $l $s $g $d] }
    return $list
}
set biasP1 [concat \
    [units Mr6 pfet_01v8 2 2 vdd vbp vgu 16] \
    [units Mb3 pfet_01v8 2 2 vdd vbp vbp 4]]
set biasP2 [concat \
    [units Mr4 pfet_01v8 2 2 vdd vbp z 7] \
    [units Ma3 pfet_01v8 4 1 vdd oa oa 1] \
    [units Ma4 pfet_01v8 4 1 vdd oa vgn 1] \
    [list [list gap 300]] \
    [units Mf3 pfet_01v8_lvt 4 2 vdd fa fa 1] \
    [units Mf4 pfet_01v8_lvt 4 2 vdd fa vgd 1]]
set biasN1 [concat \
    [units Mb1 nfet_01v8 2 2 vss ibias ibias 2] \
    [units Mb2 nfet_01v8 2 2 vss ibias vbp 2] \
    [units Mr2 nfet_01v8 2 2 vss y y 4] \
    [units Mr3 nfet_01v8 2 2 vss y z 4] \
    [units Mr5 nfet_01v8 4 0.5 vss z vgu 1]]
set biasN2 [concat \
    [units Ma5 nfet_01v8 2 2 vss ibias ta 5] \
    [units Ma6 nfet_01v8 2 2 vss ibias tb 5] \
    [units Mf5 nfet_01v8 2 2 vss ibias ft 2] \
    [list [list gap 300]] \
    [units Ma1 nfet_01v8_lvt 2 1 ta mid oa 1] \
    [units Ma2 nfet_01v8_lvt 2 1 tb vpump vgn 1] \
    [units Mf1 nfet_01v8_lvt 4 2 ft vgn fa 1] \
    [units Mf2 nfet_01v8_lvt 4 2 ft vgd vgd 1]]

# resistors lie on their side
set resRow [list \
    [list res Rm sky130_fd_pr__res_high_po_0p35 0.35 10 zm z] \
    [list gap 400] \
    [list res Rz sky130_fd_pr__res_high_po_0p35 0.35 10 mid zc] \
    [list gap 400] \
    [list res Rd sky130_fd_pr__res_high_po_0p35 0.35 50 tb ta]]

# MIM capacitors: top plate, bottom plate
proc mims {name w top bottom first last} {
    set list {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend list [list mim ${name}_$i sky130_fd_pr__cap_mim_m3_1 $w $w $top $bottom]
    }
    return $list
}
set capRow1 [mims Cl 22.21 vdd vgu 1 7]
set capRow2 [mims Cl 22.21 vdd vgu 8 14]
set capRow3 [concat [mims Cl 22.21 vdd vgu 15 16] [mims Cm 22.21 zm vgu 1 4]]
set capRow4 [concat [mims Cc 27.2 vgn zc 1 1] [mims Cl2 22.21 vgn vss 1 2] \
    [mims Cd 22.21 vgd vss 1 2]]

# rows of segments: well body (empty: substrate), tap net, items
set rows [list \
    [list drvp [list [list vdd vdd $offP] [list {} vss $offN] [list vdd vdd $inP] \
                     [list {} vss $inN] [list vdd vdd $biasP2]]] \
    [list drvn [list [list vgn vgn $goRow] [list {} vss $outN] [list vgd vgd $gdRow] \
                     [list vdd vdd $upP]]] \
    [list up   [list [list vdd vdd $upRow] [list vdd vdd $biasP1]]] \
    [list off  [list [list {} vss $offRow] [list {} vss $biasN2]]] \
    [list dn   [list [list {} vss $dnRow] [list {} vss $biasN1]]] \
    [list res  [list [list {} {} $resRow]]] \
    [list cap1 [list [list {} {} $capRow1]]] \
    [list cap2 [list [list {} {} $capRow2]]] \
    [list cap3 [list [list {} {} $capRow3]]] \
    [list cap4 [list [list {} {} $capRow4]]]]

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

set nrows [llength $rows]

# pitch, half height, cell and terminals (net, side, dx, dy, stub kind)
proc itemGeometry {item} {
    set kind [lindex $item 0]
    switch $kind {
        gap { return [list [lindex $item 1] 0 {} {}] }
        tap { return [list 200 100 {} {}] }
        mos {
            lassign $item kind name model w l s g d
            lassign [devdef $model $w $l] cell hw hh
            set lh [expr {[um $l] / 2}]
            set pitch [expr {max(2 * $hw, 2 * ($lh + 78)) + 40}]
            set t [list \
                [list $g up 0 [expr {[um $w] / 2 + 77}] m1] \
                [list $s down [expr {-($lh + 42)}] 0 m1] \
                [list $d down [expr {$lh + 42}] 0 m1]]
            return [list $pitch $hh $cell $t]
        }
        res {
            lassign $item kind name model w l top bottom
            lassign [devdef $model $w $l] cell hw hh
            set t [list \
                [list $top down [expr {216 - $hh}] 0 m1] \
                [list $bottom down [expr {$hh - 216}] 0 m1]]
            return [list [expr {2 * $hh + 200}] $hw $cell $t]
        }
        mim {
            lassign $item kind name model w l top bottom
            lassign [devdef $model $w $l] cell hw hh
            set t [list \
                [list $top up -146 [expr {$hh - 300}] m4] \
                [list $bottom up [expr {$hw - 52}] [expr {$hh - 160}] m4]]
            return [list [expr {2 * $hw + 240}] $hh $cell $t]
        }
    }
}

# The three array rows share one pitch, so that the UP, DN and offset units
# of a column and the taps between them line up.
set arrayPitch 0
foreach row [list $upRow $dnRow $offRow] {
    set arrayPitch [expr {max($arrayPitch, [lindex [itemGeometry [lindex $row 0]] 0])}]
}

# rows are placed top down, then channels sized and the rows shifted
set rowData {}
foreach row $rows {
    lassign $row rname segments
    set x 0
    set hmax 0
    set placed {}
    set wells {}
    foreach segment $segments {
        lassign $segment body tapnet items
        set well [expr {$body ne ""}]
        set array [expr {$items eq $upRow || $items eq $dnRow || $items eq $offRow}]
        set start $x
        set full $items
        if {$tapnet ne ""} { set full [concat [list [list tap $tapnet $well]] $items [list [list tap $tapnet $well]]] }
        set lastTap $x
        foreach item $full {
            lassign [itemGeometry $item] pitch hh cell t
            if {$array && [lindex $item 0] eq "mos"} { set pitch [expr {max($pitch, $arrayPitch)}] }
            if {$tapnet ne "" && $x - $lastTap > 3600 && [lindex $item 0] ne "tap"} {
                lappend placed [list [list tap $tapnet $well] [expr {$x + 100}] 100 {} {}]
                set lastTap $x
                set x [expr {$x + 200}]
            }
            if {[lindex $item 0] eq "tap"} { set lastTap $x }
            set cx [expr {$x + $pitch / 2}]
            lappend placed [list $item $cx $hh $cell $t]
            set hmax [expr {max($hmax, $hh)}]
            set x [expr {$x + $pitch}]
        }
        if {$well} { lappend wells [list $start $x] }
        set x [expr {$x + 600}]
    }
    lappend rowData [list $rname $wells {} $placed $x $hmax]
}

# channel c lies above row c; channel nrows lies below the last row
proc channelNets {rowData c} {
    set nets [dict create]
    foreach {r side} [list [expr {$c - 1}] down $c up] {
        if {$r < 0 || $r >= [llength $rowData]} { continue }
        lassign [lindex $rowData $r] rname body tapnet placed
        foreach p $placed {
            lassign $p item cx hh cell t
            if {[lindex $item 0] eq "tap"} {
                if {$side eq "down"} { dict lappend nets "$side [lindex $item 1]" $cx }
                continue
            }
            foreach term $t {
                lassign $term net tside dx
                if {$tside eq $side} { dict lappend nets "$side $net" [expr {$cx + $dx}] }
            }
        }
    }
    return $nets
}

# nets in more than one channel, or on both sides of one, get a column
set channelKeys {}
set keyCount [dict create]
for {set c 0} {$c <= $nrows} {incr c} {
    set nets [channelNets $rowData $c]
    lappend channelKeys $nets
    foreach k [dict keys $nets] { dict incr keyCount [lindex $k 1] }
}
# Tracks are grouped as switching, supply and bias nets, with a free pitch
# and the supply tracks between the groups, and switching tracks are a free
# pitch apart. Grounded shields between them, once needed against 21 fF
# from upx into the window input, added 15 fF to every gate net after the
# tracks were shortened.
proc netClass {net} {
    if {$net eq "vdd" || $net eq "vss"} { return 1 }
    if {[regexp {^(vg[udn]|y|z|zm|zc|mid|oa|fa|ta|tb|ft|ibias|vbp|vpump)$} $net]} { return 2 }
    return 0
}

set critical {window up dn upx dnx upn dnn}
foreach k {4 3 2 1 0} { lappend critical gu$k gd$k go$k }
set order $critical
foreach net [lsort [dict keys $keyCount]] {
    if {[lsearch -exact $order $net] < 0} { lappend order $net }
}

# Supply and bias nets join their channels by metal2 columns left of the
# rows. A switching net joins its channels by a metal4 column among its own
# devices instead, placed where its tracks need the least length: columns at
# the left edge made every gate net 100 to 140 fF.
proc columnPlace {net} {
    global channelKeys
    set spans {}
    foreach nets $channelKeys {
        dict for {k xs} $nets {
            if {[lindex $k 1] eq $net} {
                lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            }
        }
    }
    set best {}
    foreach span $spans {
        foreach x $span {
            set cost 0
            foreach other $spans {
                lassign $other lo hi
                set cost [expr {$cost + max(0, $lo - $x) + max(0, $x - $hi)}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} { set best [list $x $cost] }
        }
    }
    return [lindex $best 0]
}

set column 0
set spineX [dict create]
set localX [dict create]
set usedSlots {}
foreach class {0 1 2} {
    foreach net $order {
        if {![dict exists $keyCount $net] || [netClass $net] != $class} { continue }
        if {[dict get $keyCount $net] < 2} { continue }
        if {$class == 0} {
            set want [expr {int(round([columnPlace $net] / 320.0))}]
            for {set d 0} {1} {incr d} {
                if {[lsearch -exact $usedSlots [expr {$want + $d}]] < 0} { set slot [expr {$want + $d}]; break }
                if {[lsearch -exact $usedSlots [expr {$want - $d}]] < 0} { set slot [expr {$want - $d}]; break }
            }
            lappend usedSlots $slot
            dict set localX $net [expr {320 * $slot}]
        } else {
            incr column
            dict set spineX $net [expr {-200 - 120 * $column}]
        }
    }
    incr column
}

# nets whose spans do not overlap share a track
proc packSlots {spans} {
    set ends {}
    set assigned {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x1 x2 k
        set slot -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 200 < $x1} { set slot $i; break }
        }
        if {$slot < 0} { set slot [llength $ends]; lappend ends $x2 } else { lset ends $slot $x2 }
        lappend assigned [list $k $slot]
    }
    return [list [llength $ends] $assigned]
}

proc packTracks {nets keys order} {
    global spineX localX
    set spans {}
    foreach k $keys {
        set xs [dict get $nets $k]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spineX [lindex $k 1]]} { set x1 [dict get $spineX [lindex $k 1]] }
        if {[dict exists $localX [lindex $k 1]]} {
            set lx [dict get $localX [lindex $k 1]]
            set x1 [expr {min($x1, $lx)}]
            set x2 [expr {max($x2, $lx)}]
        }
        lappend spans [list $x1 $x2 $k]
    }
    set used 0
    set assigned {}
    set last -1
    foreach class $order {
        set group {}
        foreach span $spans {
            if {[netClass [lindex $span 2 1]] == $class} { lappend group $span }
        }
        if {$group eq ""} { continue }
        if {$last >= 0} { incr used [expr {abs($class - $last) == 2 ? 3 : 1}] }
        set last $class
        lassign [packSlots $group] count list
        set step [expr {$class == 0 ? 2 : 1}]
        foreach a $list { lappend assigned [list [lindex $a 0] [expr {$step * [lindex $a 1] + $used}]] }
        set count [expr {$step * $count}]
        incr used $count
    }
    return [list $used $assigned]
}

set y 0
set rowY {}
set tracks {}
for {set c 0} {$c <= $nrows} {incr c} {
    set nets [lindex $channelKeys $c]
    set keys [lsort [dict keys $nets]]
    set y [expr {$y - 200}]
    # Slots count from the row that the group serves, switching nets first,
    # so that the array's gate stubs stay short: parallel stubs of adjacent
    # columns coupled 13 fF between the gate nets of legs 4 and 3.
    foreach group [list [lsearch -all -inline $keys "down *"] [lsearch -all -inline $keys "up *"]] \
            order {{2 1 0} {0 1 2}} mirror {0 1} {
        lassign [packTracks $nets $group $order] count assigned
        foreach a $assigned {
            lassign $a k slot
            if {$mirror} { set slot [expr {$count - 1 - $slot}] }
            lappend tracks [list $c [lindex $k 1] [lindex $k 0] [expr {$y - 140 * ($slot + 1)}]]
        }
        set y [expr {$y - 140 * ($count + 1)}]
    }
    set y [expr {$y - 260}]
    if {$c < $nrows} {
        set hmax [lindex [lindex $rowData $c] 5]
        set extra [expr {$hmax + 200}]
        set rowCenter [expr {$y - $extra}]
        lappend rowY $rowCenter
        set y [expr {$rowCenter - $extra}]
    }
}

proc trackY {c net side} {
    global tracks
    foreach t $tracks {
        if {[lindex $t 0] == $c && [lindex $t 1] eq $net && [lindex $t 2] eq $side} { return [lindex $t 3] }
    }
    error "no track for $net in channel $c"
}

# -----------------------------------------------------------------------------
# Devices, wells, taps and stubs
# -----------------------------------------------------------------------------

proc via1Stub {x y ty} {
    rect metal1 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
    rect metal2 [expr {$x - 28}] [expr {min($y, $ty) - 37}] [expr {$x + 28}] [expr {max($y, $ty) + 37}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect via2 [expr {$x - 28}] [expr {$ty - 28}] [expr {$x + 28}] [expr {$ty + 28}]
}

proc via4Stub {x y ty} {
    rect metal4 [expr {$x - 40}] [expr {min($y, $ty) - 40}] [expr {$x + 40}] [expr {max($y, $ty) + 40}]
    rect via3 [expr {$x - 32}] [expr {$ty - 32}] [expr {$x + 32}] [expr {$ty + 32}]
}

set netSpan [dict create]
proc span {c net side x} {
    global netSpan
    set key "$c $net $side"
    if {[dict exists $netSpan $key]} {
        lassign [dict get $netSpan $key] a b
        dict set netSpan $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set netSpan $key [list $x $x]
    }
}

set count 0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $rowData $r] rname wells unused placed width hmax
    set cy [lindex $rowY $r]
    foreach well $wells {
        rect nwell [expr {[lindex $well 0] - 100}] [expr {$cy - $hmax - 60}] \
            [expr {[lindex $well 1] + 100}] [expr {$cy + $hmax + 60}]
    }
    foreach p $placed {
        lassign $p item cx hh cell t
        switch [lindex $item 0] {
            gap { continue }
            tap {
                lassign $item kind tapnet well
                set diff [expr {$well ? "nsd" : "psd"}]
                set cont [expr {$well ? "nsc" : "psc"}]
                rect $diff [expr {$cx - 50}] [expr {$cy - 50}] [expr {$cx + 50}] [expr {$cy + 50}]
                rect $cont [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
                rect locali [expr {$cx - 17}] [expr {$cy - 40}] [expr {$cx + 17}] [expr {$cy + 40}]
                rect viali [expr {$cx - 17}] [expr {$cy - 17}] [expr {$cx + 17}] [expr {$cy + 17}]
                set ty [trackY [expr {$r + 1}] $tapnet down]
                via1Stub $cx $cy $ty
                span [expr {$r + 1}] $tapnet down $cx
            }
            default {
                lassign [devdef [lindex $item 2] [lindex $item 3] [lindex $item 4]] cell hw hh
                if {[lindex $item 0] eq "res"} {
                    box position [expr {$cx - $hh}] [expr {$cy - $hw}]
                    getcell $cell 90
                } else {
                    box position [expr {$cx - $hw}] [expr {$cy - $hh}]
                    getcell $cell
                }
                identify [lindex $item 1]
                incr count
                if {[lindex $item 0] eq "mos"} {
                    set gy [expr {[um [lindex $item 3]] / 2}]
                    rect metal1 [expr {$cx - 36}] [expr {$cy - $gy - 113}] [expr {$cx + 36}] [expr {$cy - $gy - 41}]
                }
                foreach term $t {
                    lassign $term net side dx dy kind
                    set x [expr {$cx + $dx}]
                    set yy [expr {$cy + $dy}]
                    set c [expr {$side eq "up" ? $r : $r + 1}]
                    set ty [trackY $c $net $side]
                    if {$kind eq "m4"} { via4Stub $x $yy $ty } else { via1Stub $x $yy $ty }
                    span $c $net $side $x
                }
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Tracks and columns
# -----------------------------------------------------------------------------

set netChannels [dict create]
foreach t $tracks {
    lassign $t c net side ty
    dict lappend netChannels $net [list $c $side $ty]
}

foreach t $tracks {
    lassign $t c net side ty
    lassign [dict get $netSpan "$c $net $side"] x1 x2
    if {[dict exists $spineX $net]} {
        set xs [dict get $spineX $net]
        set x1 $xs
        rect via2 [expr {$xs - 28}] [expr {$ty - 28}] [expr {$xs + 28}] [expr {$ty + 28}]
    }
    if {[dict exists $localX $net]} {
        set lx [dict get $localX $net]
        set x1 [expr {min($x1, $lx)}]
        set x2 [expr {max($x2, $lx)}]
        rect via3 [expr {$lx - 32}] [expr {$ty - 32}] [expr {$lx + 32}] [expr {$ty + 32}]
    }
    rect metal3 [expr {$x1 - 40}] [expr {$ty - 40}] [expr {$x2 + 40}] [expr {$ty + 40}]
}
dict for {net xs} $spineX {
    set ys {}
    foreach e [dict get $netChannels $net] { lappend ys [lindex $e 2] }
    rect metal2 [expr {$xs - 28}] [expr {[tcl::mathfunc::min {*}$ys] - 37}] \
        [expr {$xs + 28}] [expr {[tcl::mathfunc::max {*}$ys] + 37}]
}
dict for {net lx} $localX {
    set ys {}
    foreach e [dict get $netChannels $net] { lappend ys [lindex $e 2] }
    rect metal4 [expr {$lx - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] \
        [expr {$lx + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set ports {up dn window cal_up cal_dn trim4 trim3 trim2 trim1 trim0 ibias vpump vdd vss}
set index 0
foreach net $ports {
    incr index
    set e [lindex [dict get $netChannels $net] 0]
    set ty [lindex $e 2]
    set x [lindex [dict get $netSpan "[lindex $e 0] $net [lindex $e 1]"] 1]
    box values [expr {$x - 30}] [expr {$ty - 30}] [expr {$x + 30}] [expr {$ty + 30}]
    label $net c metal3
    port make $index
}

puts "cp_fine: $count devices placed"
select top cell
puts "cp_fine: bounding box [box values]"
gds write $out
if {[info exists env(CP_FINE_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    set why [drc listall why]
    puts "cp_fine: drc [drc list count total]"
    foreach {rule boxes} $why { puts "drc: [llength $boxes] x $rule : [lindex $boxes 0]" }
    save $env(CP_FINE_DRC)
}
quit -noprompt
