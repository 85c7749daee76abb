"""Cells of the testbenches"""

# short name in the deck's values: the cell
CELLS = {"tgdly4_1": "thadl_tgdly4_1", "hold_1": "thadl_hold_1", "dlygate4sd3_1": "sg13g2_dlygate4sd3_1"}

# the kit's standard-cell LEF, under PDK_ROOT
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# Ripple frequency of each ring of the ring_jitter bench, chosen for 4 to 8 ring periods a ripple
# cycle at both corners. A ring of the block that has none here fails the bench.
RIPPLE_HZ = {"thadl_tgdly4_1": 270e6, "thadl_hold_1": 46.6e6, "sg13g2_dlygate4sd3_1": 170e6}
