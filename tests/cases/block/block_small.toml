# Smallest legal block: one cell a ring, one divider flop, two shift register flops
[rings]
thadl_tgdly4_1 = 1
thadl_hold_1 = 1

[divider]
flops = 1

[shift_register]
flops = 2
hold_cell = "thadl_hold_1"
