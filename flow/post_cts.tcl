# =============================================================================
# post_cts.tcl   Second timing repair after the clock tree
# =============================================================================

# The modulator's accumulators and ratio register miss the slow corner by 2 to
# 3 ns at any sizing, and the repair before this one spends its passes on
# them, leaving the div_n port paths unsized. Every other path is repaired
# once more with those endpoints set aside. The exception is removed before
# the flow writes its constraints, so nothing after this step sees it.
set unfixable [get_cells {mash.sum* mash.carry* mash.ratio*}]
if {[llength $unfixable] == 0} {
    error "no modulator register found"
}

estimate_parasitics -placement
set_false_path -to $unfixable
repair_timing_helper
unset_path_exceptions -to $unfixable

detailed_placement
check_placement -verbose
estimate_parasitics -placement
