Inputs for tests/test_compression.py, written for the test (not taken from elsewhere): each folder holds a
compression.dat in the compression bench's format (benches/compression.sp).
- good/: five levels, the gain falling 0 to 2 dB; the 1 dB point lies halfway between -10 and -5 dBm.
- flat/: five levels that never compress by 1 dB.
- nan/: a level whose gain reads nan.
