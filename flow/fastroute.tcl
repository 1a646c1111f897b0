# Global routing on Metal2 to Metal5 (the platform's range), each layer's capacity cut by 30%
# so that the detailed router gets room on the cells' grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
