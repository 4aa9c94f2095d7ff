#!/usr/bin/env tclsh
# =============================================================================
# netlist.tcl   xschem leaf schematics to SPICE subcircuits
# =============================================================================
#
# usage: tclsh scripts/netlist.tcl OUTDIR CELL ...

if {[llength $argv] < 2} {
    puts stderr "usage: netlist.tcl OUTDIR CELL ..."
    exit 2
}
set outdir [file normalize [lindex $argv 0]]
set cells  [lrange $argv 1 end]
set root   [file normalize [file join [file dirname [info script]] ..]]
file mkdir $outdir

# xschem exits 1 with no netlist when HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    puts stderr "netlist.tcl: HOME is not set"
    exit 2
}
file mkdir [file join $env(HOME) .xschem]

set failed 0
foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    set out [file join $outdir $cell.spice]
    if {![file exists $sch]} {
        puts stderr "netlist.tcl: missing schematic $sch"
        incr failed
        continue
    }
    file delete -force $out
    set cmd [list xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
                 -o $outdir -N $cell.spice $sch]
    if {[catch {exec {*}$cmd 2>@1} log]} {
        puts stderr "netlist.tcl: xschem failed on $cell\n$log"
        incr failed
        continue
    }

    # a netlist without its subcircuit line is a silent xschem failure
    set fh [open $out]
    set text [read $fh]
    close $fh
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist.tcl: $out has no .subckt $cell"
        incr failed
        continue
    }
    puts "netlisted $cell"
}
exit [expr {$failed ? 1 : 0}]
