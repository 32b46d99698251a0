# Global routing layers

# Derate every signal layer by 30%
# Leaving 70% of each layer to the global router keeps detailed routing short on this grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
