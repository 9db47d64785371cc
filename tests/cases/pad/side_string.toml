# bad input for tools/pad.py (tests/test_pad.py): side = "70"
[pad.rf]
side = "70"
