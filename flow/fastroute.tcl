# ============================================================================
# fastroute.tcl    global routing layers and capacity
# ============================================================================

# Metal2 carries the pin access of every cell, so the global router leaves
# it more room than the layers above.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
