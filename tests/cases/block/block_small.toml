# Smallest legal block: one cell a ring, one divider flop, two shift register flops, and the
# two rings of thadl_dlypair_1 through one instance
[rings]
thadl_tgdly4_1 = 1
thadl_hold_1 = 1
thadl_dlypair_1 = 1

[divider]
flops = 1

[shift_register]
flops = 2
hold_cell = "thadl_hold_1"
