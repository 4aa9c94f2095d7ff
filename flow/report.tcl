# =============================================================================
# report.tcl   Slack, antenna and power of the routed grifo_ctrl
# =============================================================================

# The flow's own reports time only its slow and fast corners, so this session
# times both again from the final layout and adds the typical corner for power.
set root    $::env(GRIFO_ROOT)
set results $::env(GRIFO_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set output  [open $::env(GRIFO_REPORT) w]

set corners {
    slow    sky130_fd_sc_hd__ss_100C_1v60.lib
    fast    sky130_fd_sc_hd__ff_n40C_1v95.lib
    typical sky130_fd_sc_hd__tt_025C_1v80.lib
}

# -----------------------------------------------------------------------------
# Design and parasitics
# -----------------------------------------------------------------------------

define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
    read_liberty -corner $corner $lib_dir/$lib
}

read_db $results/6_final.odb

# One extraction at nominal RC serves every corner
foreach corner [dict keys $corners] {
    read_spef -corner $corner $results/6_final.spef
}

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# Logic cells only: taps, fillers, decaps and diodes are left out
set cells 0
set area  0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" || [string match {*__decap_*} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set core   [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts $output [format "design cells %d area_um2 %.1f core_um2 %.1f" \
                  $cells [expr {$area / $micron / $micron}] $core_area]

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

proc worst_slack {corner delay args} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack \
                  -group_path_count 1 {*}$args]
    if {[llength $ends] == 0} {
        return none
    }
    return [format %.4f [sta::time_sta_ui [[lindex $ends 0] slack]]]
}

# clk_div runs at each corner's own fastest band, so the constraints are read
# again before each corner is timed
set div_periods {slow 6.92 fast 3.25}

foreach corner {slow fast} {
    set ::grifo_div_period [dict get $div_periods $corner]
    read_sdc $root/flow/constraint.sdc
    set_propagated_clock [all_clocks]
    puts $output "period $corner clk_div $::grifo_div_period"
    foreach {check delay} {setup max hold min} {
        puts $output "slack $check $corner all [worst_slack $corner $delay]"
        foreach clock {PCLK ref_clk clk_div} {
            puts $output "slack $check $corner $clock [worst_slack $corner $delay -to [get_clocks $clock]]"
        }
        puts $output "slack $check $corner div_n [worst_slack $corner $delay -to [get_ports {div_n[*]}]]"
    }
}

# A path between clocks that no crossing exception bounds is timed as if the
# clocks were related, which would hide a missing synchroniser.
set unbounded 0
foreach from {PCLK ref_clk clk_div} {
    foreach to {PCLK ref_clk clk_div} {
        if {$from eq $to} {
            continue
        }
        foreach end [find_timing_paths -path_delay max -from [get_clocks $from] -to [get_clocks $to] \
                         -group_path_count 100000 -endpoint_path_count 1] {
            if {![$end is_path_delay]} {
                puts "unbounded crossing $from to $to at [get_full_name [$end pin]]"
                incr unbounded
            }
        }
    }
}
puts $output "unbounded_crossings $unbounded"

# -----------------------------------------------------------------------------
# Antenna
# -----------------------------------------------------------------------------

puts $output "antenna_nets [check_antennas]"

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

# Every clock at 50 MHz, as the divider clock runs at 1000 MHz and N = 20.
# Data inputs toggle in one cycle of five, and the registers and gates take
# their activity from propagation.
foreach clock {PCLK ref_clk clk_div} {
    create_clock -name $clock -period 20.0 [get_ports $clock]
}
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.2

report_power -corner typical
set power [sta::design_power [sta::find_scene typical]]
puts $output [format "power typical %.6e" [lindex $power 3]]

close $output
