# bad input for tools/pad.py (tests/test_pad.py): side = 0
[pad.rf]
side = 0.0
