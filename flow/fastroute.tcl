# Global routing of seq_wake's flow (FASTROUTE_TCL in flow/config.mk): the platform's
# signal layers, with 30 % of each layer's capacity held back (the platform holds 5 %), the
# setting that signoff's closing notes give for ihp-sg13g2 with the tracks of
# flow/make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
