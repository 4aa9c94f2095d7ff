#!/usr/bin/env tclsh
# =============================================================================
# cpu_report.tcl   CPU time of each bench in a sign-off run folder
# =============================================================================
#
# usage: tclsh scripts/cpu_report.tcl RUN_FOLDER
#
# Every deck ends by printing "note: cpu SECONDS s" from ps into its run.log,
# and the command benches print the same line for themselves and their
# simulations into command.log. A log without that line is listed, and the
# report exits 1.

if {[llength $argv] != 1} {
    puts stderr "usage: cpu_report.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    puts stderr "cpu_report.tcl: no run folder $folder"
    exit 1
}

# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------

proc logs {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[logs $entry]
        } elseif {[file tail $entry] in {run.log command.log}} {
            lappend found $entry
        }
    }
    return $found
}

proc parse_seconds {text} {
    # ps prints whole seconds; a run may print several lines, the last counts
    set seconds ""
    foreach {whole value} [regexp -all -inline -line {^note: cpu ([0-9.]+) s\s*$} $text] {
        set seconds $value
    }
    return $seconds
}

# -----------------------------------------------------------------------------
# Sum by bench
# -----------------------------------------------------------------------------

set spec [file join $folder spec]
if {![file isdirectory $spec]} {
    puts stderr "cpu_report.tcl: $folder has no spec folder"
    exit 1
}
set missing {}
array set total {}
array set runs {}
foreach log [lsort [logs $spec]] {
    set relative [string range $log [string length $spec]+1 end]
    set bench [lindex [file split $relative] 0]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set seconds [parse_seconds $text]
    if {$seconds eq ""} {
        lappend missing $relative
        continue
    }
    if {![info exists total($bench)]} {
        set total($bench) 0.0
        set runs($bench) 0
    }
    set total($bench) [expr {$total($bench) + $seconds}]
    incr runs($bench)
}

set sum 0.0
puts [format "%-10s %5s %12s" bench runs "CPU minutes"]
foreach bench [lsort [array names total]] {
    puts [format "%-10s %5d %12.1f" $bench $runs($bench) [expr {$total($bench) / 60.0}]]
    set sum [expr {$sum + $total($bench)}]
}
puts [format "%-10s %5s %12.1f" "benches" "" [expr {$sum / 60.0}]]
foreach relative $missing {
    puts "no CPU line in $relative"
}
exit [expr {[llength $missing] ? 1 : 0}]
