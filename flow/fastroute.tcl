# 30 % of each layer held back, so that global routing spreads the wires and detailed routing
# converges in fewer passes
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 carries most of the cells' pin access, and at 0.3 the detailed router's first pass on
# elam_rx left about 8,000 violations and took twice the time; at 0.6 it left about 4,500
set_global_routing_layer_adjustment Metal2 0.6
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
