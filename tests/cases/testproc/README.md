# Cases for tools/testproc.py (written by hand for tests/test_testproc.py)

Each folder holds the two files that the testmode bench writes: `testmode_readings.txt` (the six tester
readings, vdet - vdetref in volts) and `testmode_sp.txt` (S21 and S11 at 2.44 GHz). Each file's comment
lines give the case's steps and the figures worked out by hand; the test checks them.

| case | what | expected |
|---|---|---|
| clean | square law on both taps | gain 13.9794 dB, S21 14.1896 dB, error 0.2102 dB, match term 0.1724 dB, exit 0 |
| law_edge | output law -0.077 dB, input law +0.414 dB, inside the tolerances (0.10, 0.50 dB) | gain 13.4888 dB, exit 0 |
| compressed | output tap's upper step over lower step 3.6 (5.563 dB) | "outside the square law: output tap", exit 1 |
| negative | input tap's lower reading under its off reading | "negative step: input tap, lower level", exit 1 |
| small | input tap's steps 20 and 80 uV, under their floors (25, 100 uV) | "step under its floor" twice, exit 1 |
| missing | out_up absent | "missing reading: out_up", exit 2 |
| garbled | a reading with a unit after its number | "not a 'name = number' line", exit 2 |
