# Global routing layers

# Leave Metal2 half free for pin access
# The cells' pins are reached from Metal2, whose shorts and spacing made up
# nearly every violation of the detailed router's first passes, so long
# vertical runs go up to Metal4.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
