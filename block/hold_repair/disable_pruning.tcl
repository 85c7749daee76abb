# Disable buffer pruning for the CTS repair

set_opt_config -disable_buffer_pruning true
