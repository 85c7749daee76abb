# Settings for thadl_hold_1

# Rank every buffer as a hold buffer, not only those with a delay-cell footprint.
set_opt_config -disable_buffer_pruning true

# Skip the VT swap move. With buffer pruning disabled, setup repair in OpenROAD 26Q2 stops
# with a segmentation fault in that move, and the kit has one VT, so nothing is lost.
lappend repair_options -skip_vt_swap
