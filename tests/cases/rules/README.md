# Cases of layout/rules.py (tests/test_rules.py)

Written by hand for the tests; every other layout the tests use is drawn in memory.

- garbled.gds: text where a GDS stream is expected; reading it must fail.
