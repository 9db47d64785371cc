# bad input for tools/pad.py (tests/test_pad.py): side = nan
[pad.rf]
side = nan
