# fastroute.tcl: global routing set-up of the decoder (flow/config.mk, FASTROUTE_TCL).
# The platform's file adjusts the layers' capacity by 0.05; 0.3 leaves the detailed router
# room on the tracks of make_tracks.tcl ('signoff help closing', ihp-sg13g2).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
