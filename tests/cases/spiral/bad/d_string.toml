# bad input for tools/spiral.py (tests/test_spiral.py): d = "330": a string
[spiral.lg]
n = 4.0
d = "330"
w = 14.0
s = 2.5
lead_b = [60.0, 14.0]
lead_a = [0.0, 14.0]
