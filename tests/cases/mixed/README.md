Inputs for tests/test_mixed.py. The well-formed tables are built by the test itself (991 points each), so
only two files live here.
- toy.sp: a balanced amplifier of resistors, VCCS gain stages and a coupled load (L 2 nH a half, k 0.5),
  with the four-port sparam deck's .control lines exactly as the differential bench uses them. Its half
  circuits give Sdd21 9.321 dB, Scc21 5.045 dB and Sdd11 -26.57 dB at 2.44 GHz.
- printed.dat: ngspice's `print` of S_1_1 from the same deck, the wrong format for tools/mixed.py, read
  under the table's name.
