* SUPPLY
* needs .param vdd
.param lsup=1n
Vsup vsup 0 dc {vdd}
Rbond vsup vbond 0.5
Lbond vbond vdd {lsup}

* BIAS REFERENCE
* The 100 uA reaches iref through a PMOS mirror on the supply, so it cannot push the pin above vdd.
* i(vibias): the pin's current
Vibias vibias 0 dc {vdd}
* diode branch, the bench's own
Vibd vibd 0 dc {vdd}
Iset irb 0 dc 100u
* wide and long: high rout
XPird irb irb vibd vibd sg13_lv_pmos w=160u l=4u ng=8
+ as=36.4p ad=30.4p ps=203.64u pd=163.04u
XPiro iref irb vibias vibias sg13_lv_pmos w=160u l=4u ng=8
+ as=36.4p ad=30.4p ps=203.64u pd=163.04u
