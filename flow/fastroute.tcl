# hold back 30 % of each layer rather than the platform's 5 %; with the tracks
# on the cells' grid this cut detailed routing to a third of the time
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
