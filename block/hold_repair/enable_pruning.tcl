# Enable buffer pruning after the CTS repair

set_opt_config -disable_buffer_pruning false
