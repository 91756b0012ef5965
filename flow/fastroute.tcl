# Metal2 is derated most, so that vertical wires move up to Metal4 and leave Metal2 to the pins. At 0.3 on every
# layer Metal2 carried eleven times the wire of Metal4 and most of the first routing iteration's violations.
set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
