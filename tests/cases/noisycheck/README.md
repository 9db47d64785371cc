# Cases for tools/noisycheck.py (written by hand for tests/test_noisycheck.py)

Netlists in which the check looks for the detector's gate resistors (the rppd joining vb and hi, and vb
and ho, the two taps' holds in dawlet's detector).

| case | what | expected |
|---|---|---|
| schematic.spice | hierarchical: the pair inside .subckt lna_detector, one of them with its nodes swapped, and a decoy of the same nets in another block | XRhi and XRho found, the decoy not |
| extracted.spice | flat: the nets named xdet_vb, xdet_hi, xdet_ho, and a decoy with another block's prefix | X208 and X287 found |
| missing.spice | the output tap's hold resistor is gone | "no gate resistor joins vb and ho" |
| twice.spice | two resistors join vb and hi | "two rppd join hi and vb" |
| levels_ok/benches/testmode.sp | a testmode deck's .param line with ainj=0.3 | the tester's lower level, 0.3 V |
| levels_missing/benches/testmode.sp | the same line without ainj | "no .param ainj" |
