# Cases of layout/rules.py (tests/test_rules.py)

Written by hand for the tests; every other layout the tests use is drawn in memory.

- garbled_stream.txt: text where a GDS stream is expected, copied by the test to a .gds name; reading it
  must fail.
