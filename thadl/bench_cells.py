"""Cells of the delay_cells bench"""

# short name in the deck's values: the cell
CELLS = {"tgdly4_1": "thadl_tgdly4_1", "hold_1": "thadl_hold_1", "dlygate4sd3_1": "sg13g2_dlygate4sd3_1"}

# the kit's standard-cell LEF, under PDK_ROOT
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
