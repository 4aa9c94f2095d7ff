# =============================================================================
# fastroute.tcl   Global routing layers of grifo_ctrl
# =============================================================================

# Capacity cuts rise towards met1, where the cell pins crowd, so the global
# router lifts wires to met3 and the detailed router starts with fewer shorts.
# The shorter runs on met1 and met2 also let the antenna check after global
# routing place every diode, so no second detailed route is needed.
set_global_routing_layer_adjustment met1      0.60
set_global_routing_layer_adjustment met2      0.40
set_global_routing_layer_adjustment met3-met5 0.20

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
