* The bench's supply and bias reference around Dawlet, included by every bench (through common.inc) and by
* the model bench's block runs (model/fit.py): vdd behind a bond wire, iref from a source with a real
* compliance. Needs vdd as a parameter (the corner's, from the sign-off tool, or common.inc's by hand).
* Supply: an ideal source behind a bond wire, lsup (1 nH) with 0.5 ohm (design review R5); vss is the
* ports' reference. The package bench sweeps lsup (R16).
.param lsup=1n
Vsup vsup 0 dc {vdd}
Rbond vsup vbond 0.5
Lbond vbond vdd {lsup}

* Bias reference current into pin iref, from a source with a real compliance (design review R20): the
* bench's 100 uA (Iset) is mirrored by a PMOS pair from the bench's own supply at the core's level, so
* that it cannot push the pin above the supply. The pair is wide and long (160 um by 4 um: weak inversion,
* high output resistance): into the pin's 0.40 to 0.48 V it delivers 99.9 to 100.9 uA at the four corners
* (power bench, iref_ua). The output device's source is on its own supply, Vibias,
* so that i(vibias) is the current delivered to the pin (the power bench counts it at the supply's
* level), and the power-down current can leave it out; the diode's branch (Vibd) is the bench's own.
Vibias vibias 0 dc {vdd}
Vibd vibd 0 dc {vdd}
Iset irb 0 dc 100u
XPird irb irb vibd vibd sg13_lv_pmos w=160u l=4u ng=8
+ as=36.4p ad=30.4p ps=203.64u pd=163.04u
XPiro iref irb vibias vibias sg13_lv_pmos w=160u l=4u ng=8
+ as=36.4p ad=30.4p ps=203.64u pd=163.04u
