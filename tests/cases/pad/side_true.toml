# bad input for tools/pad.py (tests/test_pad.py): side = true: a TOML boolean
[pad.rf]
side = true
