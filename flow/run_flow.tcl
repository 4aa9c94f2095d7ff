#!/usr/bin/env tclsh
# =============================================================================
# run_flow.tcl   grifo_ctrl through the stock OpenROAD flow
# =============================================================================

set root      [file normalize [file join [file dirname [info script]] ..]]
set work      [file join $root build flow]
set results   [file join $work results sky130hd grifo_ctrl base]
set log       [file join $work flow.log]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Idle OpenMP threads otherwise spin and bill CPU time without work
set env(OMP_WAIT_POLICY) PASSIVE

proc step {name args} {
    global log
    puts "flow: $name"
    if {[catch {exec {*}$args >>& $log} message]} {
        puts stderr "flow: $name failed, see $log"
        puts stderr $message
        exit 1
    }
}

# Every run starts empty, so no report of an earlier run is ever read
file delete -force $work
file mkdir $work

# -----------------------------------------------------------------------------
# Synthesis to final layout
# -----------------------------------------------------------------------------

step "synthesis to final layout" \
    make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work \
    NUM_CORES=[string trim [exec nproc]] \
    finish

# -----------------------------------------------------------------------------
# Slack, antenna and power
# -----------------------------------------------------------------------------

set env(GRIFO_ROOT)    $root
set env(GRIFO_RESULTS) $results
set env(GRIFO_REPORT)  [file join $work grifo_report.txt]

step "slack, antenna and power" \
    openroad -no_init -no_splash -threads 1 -exit [file join $root flow report.tcl]
