# =============================================================================
# constraint.sdc   grifo_ctrl timing constraints
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

# PCLK at 100 MHz, a usual APB clock of the SoC. The reference runs at 50 MHz.
# clk_div is the corner's fastest band plus 10 % over the lowest ratio of the
# band search: 1446 MHz at ss (6.92 ns) and 3070 MHz at ff (3.25 ns). The flow
# optimises with the slow corner's period, and the timing report reads this
# file once for each corner with that corner's period in grifo_div_period.
set pclk_period    10.0
set ref_period     20.0
if {[info exists ::grifo_div_period]} {
    set div_period $::grifo_div_period
} else {
    set div_period 6.92
}

create_clock -name PCLK    -period $pclk_period [get_ports PCLK]
create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name clk_div -period $div_period  [get_ports clk_div]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drive and load
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load         0.02                                    [all_outputs]

# -----------------------------------------------------------------------------
# APB and register outputs
# -----------------------------------------------------------------------------

set apb_inputs  [get_ports {PRESETn PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [get_ports {PRDATA[*] PREADY PSLVERR irq pll_en}]

set_input_delay  -max [expr {0.3 * $pclk_period}] -clock PCLK $apb_inputs
set_input_delay  -min 0.0                          -clock PCLK $apb_inputs
set_output_delay -max [expr {0.3 * $pclk_period}] -clock PCLK $apb_outputs
set_output_delay -min 0.0                          -clock PCLK $apb_outputs

# APB holds PSEL, PWRITE, PADDR and PWDATA from the setup phase through the
# access phase, and the master samples PRDATA and PSLVERR at the end of the
# access phase, so paths from those inputs to the read outputs have two PCLK
# cycles. PENABLE reaches PSLVERR in one.
set apb_held [get_ports {PSEL PWRITE PADDR[*] PWDATA[*]}]
set_multicycle_path -setup 2 -from $apb_held -to [get_ports {PRDATA[*] PSLVERR}]
set_multicycle_path -hold  1 -from $apb_held -to [get_ports {PRDATA[*] PSLVERR}]

# -----------------------------------------------------------------------------
# Analog controls
# -----------------------------------------------------------------------------

set ref_outputs [get_ports {ana_en pfd_en pump_en preset window_en cal_up cal_dn band[*] trim[*]}]

set_output_delay -max [expr {0.5 * $ref_period}] -clock ref_clk $ref_outputs
set_output_delay -min 0.0                         -clock ref_clk $ref_outputs

# The divider loads div_n on its own register after the fdiv edge, so div_n
# must settle within 3 ns of the clk_div port edge and hold 0.5 ns past it.
# The capture clock is ideal at the port, which puts the clock tree into the
# arrival.
set_output_delay -max [expr {$div_period - 3.0}] -clock clk_div [get_ports {div_n[*]}]
set_output_delay -min -0.5                        -clock clk_div [get_ports {div_n[*]}]

# div_n passes nint only while running is low, in the one cycle after reset,
# and the handshake loads no new word before the third edge after reset. The
# word register's path through that mux is therefore false. The paths from
# running and from the ratio register stay timed.
set_false_path -from [get_cells sync.divider_crossing.target_word*] -to [get_ports {div_n[*]}]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# Every crossing ends on the first stage of a two-flop synchroniser, or on a
# word register that loads only once the handshake request has passed such a
# synchroniser. Each keeps a bound of one period of its receiving clock,
# without the clock trees, and no hold check.
proc crossing {from bound base {stage ""}} {
    set targets {}
    foreach cell [get_cells "${base}*"] {
        set name [string map {\\ ""} [get_full_name $cell]]
        if {$stage eq "" || [string first "${base}\[$stage\]" $name] == 0} {
            lappend targets $cell
        }
    }
    if {[llength $targets] == 0} {
        error "no register matches $base $stage"
    }
    set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to $targets
    set_false_path -hold -from [get_clocks $from] -to $targets
}

# PCLK into the reference domain
crossing PCLK $ref_period sync.control_crossing.request_sync 0
crossing PCLK $ref_period sync.control_crossing.target_word
crossing PCLK $ref_period sync.ok_sync 0
crossing PCLK $ref_period sync.status_crossing.acknowledge_sync 0

# PCLK into the divider domain
crossing PCLK $div_period sync.divider_crossing.request_sync 0
crossing PCLK $div_period sync.divider_crossing.target_word

# Back into PCLK
crossing ref_clk $pclk_period sync.control_crossing.acknowledge_sync 0
crossing ref_clk $pclk_period sync.status_crossing.request_sync 0
crossing ref_clk $pclk_period sync.status_crossing.target_word
crossing ref_clk $pclk_period sync.activity_sync 0
crossing clk_div $pclk_period sync.divider_crossing.acknowledge_sync 0

# Reset synchronisers take ENABLE and PRESETn at any time, so their bound is
# the PCLK period, which holds the PRESETn input delay.
crossing PCLK $pclk_period sync.ref_reset.stages
crossing PCLK $pclk_period sync.div_reset.stages

# The Gray count may move by one step only while it is sampled, so its bits
# are bounded by one clk_div period rather than by the reference period.
crossing clk_div $div_period counter.gray_meta

# -----------------------------------------------------------------------------
# Asynchronous flags
# -----------------------------------------------------------------------------

# The PFD and pump flags are sampled by two-flop synchronisers on ref_clk.
set flags [get_ports {late early vc_low vc_high}]

set_input_delay 0.0 -clock ref_clk $flags
set_max_delay -ignore_clock_latency $ref_period -from $flags
set_false_path -hold -from $flags
