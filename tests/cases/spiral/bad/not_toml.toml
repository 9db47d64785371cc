# bad input: not TOML (a SPICE line)
[spiral.lg]
n = 4.0
L1 a b 7n
