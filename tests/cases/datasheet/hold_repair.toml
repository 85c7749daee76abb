# Hold repair runs, a case for the datasheet tests

openroad = "26Q2"
corner = "typ_1p20V_25C"

[short_as_shipped]
path = "short"
period_ns = 1.5
skew_ns = 0.3
libraries = ["kit", "thadl"]
settings_file = "as_shipped.tcl"
settings = []
repair = "repair_timing -match_cell_footprint -verbose"
hold_buffer = "sg13g2_dlygate4sd3_1"
inserted = 1
area_um2 = 16.3296
hold_slack_before_ns = -0.12
setup_slack_before_ns = 1.5
hold_slack_after_ns = 0.25
setup_slack_after_ns = 1.1
closes = true
passed = true
faults = []

[long_hold_cells]
path = "long"
period_ns = 1.5
skew_ns = 1.4
libraries = ["kit", "thadl"]
settings_file = "hold_cells.tcl"
settings = ["set_opt_config -disable_buffer_pruning true"]
repair = "repair_timing -match_cell_footprint -verbose -skip_vt_swap"
hold_buffer = "thadl_hold_1"
inserted = 2
area_um2 = 79.8336
hold_slack_before_ns = -1.3
setup_slack_before_ns = 2.6
hold_slack_after_ns = 0.5
setup_slack_after_ns = 0.4
closes = true
smaller_than = "long_kit_only"
passed = true
faults = []

[long_kit_only]
path = "long"
period_ns = 1.5
skew_ns = 1.4
libraries = ["kit"]
settings_file = "as_shipped.tcl"
settings = []
repair = "repair_timing -match_cell_footprint -verbose"
hold_buffer = "sg13g2_dlygate4sd3_1"
inserted = 5
area_um2 = 81.648
hold_slack_before_ns = -1.3
setup_slack_before_ns = 2.6
hold_slack_after_ns = 0.2
setup_slack_after_ns = 0.9
closes = true
passed = true
faults = []

[short_hold_cells]
path = "short"
period_ns = 1.5
skew_ns = 0.3
libraries = ["kit", "thadl"]
settings_file = "hold_cells.tcl"
settings = ["set_opt_config -disable_buffer_pruning true"]
repair = "repair_timing -match_cell_footprint -verbose -skip_vt_swap"
hold_buffer = "thadl_hold_1"
inserted = 0
area_um2 = 0.0
hold_slack_before_ns = -0.12
setup_slack_before_ns = 1.5
hold_slack_after_ns = -0.12
setup_slack_after_ns = 1.5
closes = false
passed = true
faults = []

[orfs]
path = "long"
period_ns = 1.5
skew_ns = 1.4
variables = ["SKIP_VT_SWAP=1"]

[orfs.pre_cts_only]
hooks = ["PRE_CTS_TCL"]
PRE_CTS_TCL = ["set_opt_config -disable_buffer_pruning true"]
cts_repair = "repair_timing -setup_margin 0 -hold_margin 0.05 -repair_tns 100 -skip_vt_swap -match_cell_footprint -verbose"
hold_cells_after_cts = ["thadl_hold_1", "thadl_hold_1"]
grt_disable_buffer_pruning = true
grt_hold_buffer = "thadl_hold_1"
grt_repair = "repair_timing -setup_margin 0 -hold_margin 0.05 -repair_tns 100 -skip_vt_swap -verbose"
cts_inserts = "thadl_hold_1"
passed = true
faults = []

[orfs.pre_and_post_cts]
hooks = ["PRE_CTS_TCL", "POST_CTS_TCL"]
PRE_CTS_TCL = ["set_opt_config -disable_buffer_pruning true"]
POST_CTS_TCL = ["set_opt_config -disable_buffer_pruning false"]
cts_repair = "repair_timing -setup_margin 0 -hold_margin 0.05 -repair_tns 100 -skip_vt_swap -match_cell_footprint -verbose"
hold_cells_after_cts = ["thadl_hold_1", "thadl_hold_1"]
grt_disable_buffer_pruning = false
grt_hold_buffer = "sg13g2_dlygate4sd2_1"
grt_repair = "repair_timing -setup_margin 0 -hold_margin 0.05 -repair_tns 100 -skip_vt_swap -verbose"
cts_inserts = "thadl_hold_1"
grt_chooses = "kit"
passed = true
faults = []
