* AMPLIFIER MODE PINS
Rtinp tin_p 0 50
Rtinn tin_n 0 50
.include ../meter.inc
Vtm tm_s 0 dc 0
Rtm tm_s tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k
* en: driven by each bench
