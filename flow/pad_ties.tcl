# Tie cell padding

# Keep a site free on each side of the tie cell. conb_1 beside some cells breaks the
# kit's rule npc.2, which the detailed router does not check. The flow sources this
# before each legalisation, because the padding lives only in one OpenROAD session.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
