# bad input for tools/spiral.py (tests/test_spiral.py): s = 0
[spiral.lg]
n = 4.0
d = 330.0
w = 14.0
s = 0.0
lead_b = [60.0, 14.0]
lead_a = [0.0, 14.0]
