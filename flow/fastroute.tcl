# trim_sar global routing (FASTROUTE_TCL of flow/config.mk): with the tracks of flow/make_tracks.tcl,
# a layer adjustment of 0.3 (the platform's fastroute.tcl has 0.05), which made routing take a
# third of the time ('signoff help closing'); the platform's signal layers, Metal2-Metal5.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
