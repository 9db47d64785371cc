# bad input for tools/pad.py (tests/test_pad.py): side = inf
[pad.rf]
side = inf
