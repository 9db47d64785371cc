# bad input for tools/spiral.py (tests/test_spiral.py): w = true: a TOML boolean (once taken as 1 um)
[spiral.lg]
n = 4.0
d = 330.0
w = true
s = 2.5
lead_b = [60.0, 14.0]
lead_a = [0.0, 14.0]
