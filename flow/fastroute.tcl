# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and their adjustment
# ------------------------------------------------------------------------------
# A third of each layer's capacity is held back, which spreads the global routes
# enough for the detailed router to finish in few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
