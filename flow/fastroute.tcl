# ------------------------------------------------------------------------------
# fastroute.tcl
# Global routing layers and capacity of crudac_logic
# ------------------------------------------------------------------------------

# Layers
set_routing_layers -signal met1-met5
set_routing_layers -clock  met3-met5

# Capacity
# met1 and met2 are kept partly free for pin access, which moves routing to
# met3 and met4 and roughly halves the detailed router's first-pass
# violations on the knot read muxes.
set_global_routing_layer_adjustment met1      0.6
set_global_routing_layer_adjustment met2      0.3
set_global_routing_layer_adjustment met3-met5 0.2
