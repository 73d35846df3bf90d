# Placement padding of the tie cell (PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL in
# flow/config.mk): sky130_fd_sc_hd__conb_1 beside some cells breaks the kit's npc.2 rule, so it
# keeps one site free on each side at every legalisation of the flow.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
