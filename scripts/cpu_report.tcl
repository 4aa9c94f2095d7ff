#!/usr/bin/env tclsh
# =============================================================================
# cpu_report.tcl   CPU time and count of each sign-off bench
# =============================================================================
#
# usage: tclsh scripts/cpu_report.tcl RUN_FOLDER
#
# Every deck ends by printing "note: cpu SECONDS s" from ps into its run.log,
# beside "note: count TEXT", the analyses it made in numbers. The command
# benches print both lines into command.log. A log without either line is
# listed, and the report exits 1. CPU seconds are printed for information
# and gate nothing.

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

proc parse_count {text} {
    set count ""
    foreach {whole value} [regexp -all -inline -line {^note: count (.*\S)\s*$} $text] {
        set count $value
    }
    return $count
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
array set count {}
array set differs {}
foreach log [lsort [logs $spec]] {
    set relative [string range $log [string length $spec]+1 end]
    set bench [lindex [file split $relative] 0]
    set handle [open $log]
    set text [read $handle]
    close $handle
    set seconds [parse_seconds $text]
    set work [parse_count $text]
    if {$seconds eq ""} {
        lappend missing "no CPU line in $relative"
    }
    if {$work eq ""} {
        lappend missing "no count line in $relative"
    }
    if {$seconds eq "" || $work eq ""} {
        continue
    }
    if {![info exists total($bench)]} {
        set total($bench) 0.0
        set runs($bench) 0
        set count($bench) $work
        set differs($bench) {}
    } elseif {$work ne $count($bench)} {
        lappend differs($bench) "$relative: $work"
    }
    set total($bench) [expr {$total($bench) + $seconds}]
    incr runs($bench)
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

# The count shown is that of the bench's first run in name order. Runs that
# did other work, such as a bisection that took more steps at one corner,
# follow it on lines of their own.
set sum 0.0
puts [format "%-10s %5s %12s  %s" bench runs "CPU minutes" "count of the first run"]
foreach bench [lsort [array names total]] {
    puts [format "%-10s %5d %12.1f  %s" $bench $runs($bench) [expr {$total($bench) / 60.0}] $count($bench)]
    foreach line $differs($bench) {
        puts [format "%-10s %5s %12s    differs in %s" "" "" "" $line]
    }
    set sum [expr {$sum + $total($bench)}]
}
puts [format "%-10s %5s %12.1f" "benches" "" [expr {$sum / 60.0}]]
foreach line $missing {
    puts $line
}
exit [expr {[llength $missing] ? 1 : 0}]
