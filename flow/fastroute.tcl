# ------------------------------------------------------------------------------
# fastroute.tcl    global routing layers and their adjustment
# ------------------------------------------------------------------------------
# The cells' pins crowd Metal2 and Metal3, where the detailed router spent most
# of its time on spacing and short violations. The global routes keep most of
# their wire off those two layers and take Metal4 and Metal5 at full capacity.
# With those held back too, the long nets of the training search took detours
# that missed setup.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.0
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
