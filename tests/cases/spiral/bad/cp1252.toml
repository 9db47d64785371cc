# bad input: a good table saved as cp1252, with a µm in this comment
[spiral.lg]
n = 4.0
d = 330.0
w = 14.0
s = 2.5
lead_b = [60.0, 14.0]
lead_a = [0.0, 14.0]
