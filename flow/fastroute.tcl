# ---------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ---------------------------------------------------------------------------

# Metal2 carries every pin access, so it keeps more room for the detailed
# router than the layers above.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.45
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
