# bad input for tools/spiral.py (tests/test_spiral.py): n = 12 in d = 330 um: the turns do not fit
[spiral.lg]
n = 12
d = 330.0
w = 14.0
s = 2.5
lead_b = [60.0, 14.0]
lead_a = [0.0, 14.0]
