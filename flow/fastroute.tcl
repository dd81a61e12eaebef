# fastroute.tcl: global routing layers for quadsine_seq (FASTROUTE_TCL).
# Signals on Metal2 to Metal5; 30% of each layer's capacity held back so
# the global route leaves the detailed router room on the cells' grid.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
