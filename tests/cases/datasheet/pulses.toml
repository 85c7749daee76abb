# Datasheet test case: shortest high and low pulses on each input that reach its output, in ns, as python3 -m thadl.char.pulse writes them

[thadl_tgdly4_1.X]
high_ns = 0.21
low_ns = 0.24
rise_delay_ns = 0.34
fall_delay_ns = 0.33
corner = "typ_1p20V_25C"
measured = "Bisection of the case, to 1 ps."
input = "A"

[thadl_hold_1.X]
high_ns = 0.95
low_ns = 1.05
rise_delay_ns = 1.3
fall_delay_ns = 1.28
corner = "typ_1p20V_25C"
measured = "Bisection of the case, to 1 ps."
input = "A"

[thadl_dlypair_1.X1]
high_ns = 0.22
low_ns = 0.25
rise_delay_ns = 0.34
fall_delay_ns = 0.33
corner = "typ_1p20V_25C"
measured = "Bisection of the case, to 1 ps."
input = "A1"

[thadl_dlypair_1.X2]
high_ns = 0.23
low_ns = 0.24
rise_delay_ns = 0.35
fall_delay_ns = 0.34
corner = "typ_1p20V_25C"
measured = "Bisection of the case, to 1 ps."
input = "A2"
