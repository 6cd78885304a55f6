# Metal2 carries every pin's via and Metal3 the next, and left to itself the global router
# kept Metal4 and Metal5 under a tenth full. Derated harder, they send the long runs up and
# leave the detailed router half the conflicts in its first pass.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
