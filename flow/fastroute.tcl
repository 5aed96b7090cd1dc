# The router found thousands of shorts on met1 where the global routes leaned on it, and
# detailed routing took minutes an iteration, so met1 and met2 keep more of their tracks for
# pin access and the longer routes go up to met3 and met4.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
