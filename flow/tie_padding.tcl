# ------------------------------------------------------------
# tie_padding.tcl  keep tie cells one site from neighbours
# ------------------------------------------------------------
# conb_1 beside some cells breaks npc.2 in the GDS, and the router does
# not see it. The padding lives only in the session, so every step that
# legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
