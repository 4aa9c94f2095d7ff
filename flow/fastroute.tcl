# =============================================================================
# fastroute.tcl   Global routing layers of grifo_ctrl
# =============================================================================

# Capacity cuts rise towards met1, where the cell pins crowd, so the global
# router lifts wires to met3 and the detailed router starts with fewer shorts
# on met1. With this split the antenna repair after global routing has also
# left the detailed route free of antenna violations, which avoids a second
# detailed route with its own pin access.
set_global_routing_layer_adjustment met1      0.70
set_global_routing_layer_adjustment met2      0.45
set_global_routing_layer_adjustment met3-met5 0.15

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
