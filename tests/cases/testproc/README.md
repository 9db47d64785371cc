# Cases for tools/testproc.py (written by hand for tests/test_testproc.py)

Each folder holds the two files that the testmode bench writes: `testmode_readings.txt` (the eight tester
readings, vdet - vdetref in volts: off, lower, upper, off again, per tap) and `testmode_sp.txt` (S21 and S11
at 2.44 GHz). Each file's comment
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
| drift_linear | off readings drift 1.5 uV (input tap) and 30 uV (output tap) across the run, inside the 1 % bound | corrected: gain 13.9794 dB as clean, drift_in_uv 1.5, exit 0 |
| drift_large | input tap's off reading moves 20 uV, 10 % of its upper step | "drift: input tap", exit 1 |
| floor_exact | input tap's steps exactly 25 and 100 uV (the review found them refused) | accepted: gain 13.9794 dB, exit 0 |
| range_mv | input tap read in mV (the testmode bench's tt readings) | "step beyond the detector's range" twice, exit 1 |
| utf16 | the clean case saved as UTF-16 | "UTF-16", exit 2 |
| cp1252 | the clean case saved as cp1252 | "not UTF-8", exit 2 |
| nan_reading | in_up = nan | "is not a finite number", exit 2 |
| inf_reading | out_lo = -inf | "is not a finite number", exit 2 |
| bool_reading | in_lo = true | "is not a number", exit 2 |
| big_reading | out_up = 6.9 (beyond the rails) | "out of range: out_up", exit 1 |
| six_readings | the earlier bench's six readings, no off-again readings | "missing reading: in_off2" and "out_off2", exit 2 |
| s21_nan | s21_re = nan | "s21_re", "is not a finite number", exit 2 |
| diff_clean | clean's readings with the differential macro's Sdd21 and Sdd11 (testproc --diff) | gain 13.9794 dB, sdd21_db 14.1896 dB, error 0.2102 dB, exit 0 |
| diff_single_names | the single macro's S21 file given to testproc --diff | "missing reading: sdd21_re", exit 2 |
| noise_white | clean's readings with white densities of 20 nV/rtHz (input tap) and 40 nV/rtHz (output tap), three points each (testproc --noise) | each step's rms from the closed form for white noise, the gain's rms error from the steps, exit 0 |
| noise_garbled | the output tap's density with a unit after a number | "not two numbers", exit 2 |
| noise_falling | the input tap's density with falling frequencies | "the frequencies must be positive and rise", exit 2 |
| law_noisy | input tap's law 1.14 dB off (steps 50 and 260 uV) | refused at the tester's repeats ("outside the square law: input tap", exit 1); accepted with --repeats 2 (gain 12.83996 dB) |
| drift_noisy | input tap's off reading moves 50 uV a repeat | refused at the tester's repeats ("drift: input tap", exit 1); accepted with --repeats 2 (gain 13.97940 dB) |
