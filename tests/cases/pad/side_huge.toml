# bad input for tools/pad.py (tests/test_pad.py): side = 1e6 um
[pad.rf]
side = 1e6
