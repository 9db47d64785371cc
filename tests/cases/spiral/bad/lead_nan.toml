# bad input for tools/spiral.py (tests/test_spiral.py): lead_b = [nan, 14.0]
[spiral.lg]
n = 4.0
d = 330.0
w = 14.0
s = 2.5
lead_b = [nan, 14.0]
lead_a = [0.0, 14.0]
