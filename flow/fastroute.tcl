# fastroute.tcl: global routing on Metal2..Metal5 with 30 % of each layer's capacity held back
# (the platform holds back 5 %), which leaves the detailed router room on the 0.48/0.42 um tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
