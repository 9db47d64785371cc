# Cases for tools/noisycheck.py (written by hand for tests/test_noisycheck.py)

Netlists in which the check looks for the detector's gate resistors (the rppd joining vb and fg, and vb
and fgr, in dawlet's detector).

| case | what | expected |
|---|---|---|
| schematic.spice | hierarchical: the pair inside .subckt lna_detector, one of them with its nodes swapped, and a decoy of the same nets in another block | XRb and XRbr found, the decoy not |
| extracted.spice | flat: the nets named xdet_vb, xdet_fg, xdet_fgr, and a decoy with another block's prefix | X208 and X287 found |
| missing.spice | the reference's resistor is gone | "no gate resistor joins vb and fgr" |
| twice.spice | two resistors join vb and fg | "two rppd join fg and vb" |
