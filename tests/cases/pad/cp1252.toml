# bad input: a good pad table saved as cp1252 (70 µm)
[pad.rf]
side = 70.0
