# A conb_1 that abuts some cells breaks npc.2 in the sign-off deck, so it is
# kept one site clear on each side at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
