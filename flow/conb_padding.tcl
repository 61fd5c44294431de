# Legalisation keeps one site free on each side of the kit's tie cell conb_1, which beside
# some cells breaks the kit's npc.2 rule (signoff's closing notes, sky130hd). Sourced ahead
# of each step that legalises: ORFS's PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL and
# PRE_GLOBAL_ROUTE_TCL (flow/config.mk). Filler cells, which have no npc, go in later.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
