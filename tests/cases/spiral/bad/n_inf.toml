# bad input for tools/spiral.py (tests/test_spiral.py): n = inf
[spiral.lg]
n = inf
d = 330.0
w = 14.0
s = 2.5
lead_b = [60.0, 14.0]
lead_a = [0.0, 14.0]
