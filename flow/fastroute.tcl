# =============================================================================
# fastroute.tcl   Global routing layers of grifo_ctrl
# =============================================================================

# A larger capacity cut than the platform's 0.2 moves wires off met1 and met2,
# where the detailed router otherwise spends most of its iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.35

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
