* Amplifier mode's surroundings, shared by the amplifier benches (sparam, package, noise, power,
* function) and the model bench's amplifier-mode runs (model/fit.py): tin terminated in the tester's
* 50 ohm, vdet and vdetref into the tester's meter (10 Mohm with 20 pF), tm and tap low through 1 kohm
* from static CMOS levels. Each bench drives en itself, through its own 1 kohm (Ven en_s ..., Ren en_s en 1k).
Rtin tin 0 50
.include meter.inc
Vtm tm_s 0 dc 0
Rtm tm_s tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k
