* Dawlet supply power, amplifier on (en=1, tm=0), then the power-down current (en=0), from transients
.include common.inc

Xdut rfin rfout tin vdet vdetref en tm tap iref vdd 0 dawlet

* RF ports terminated in 50 ohm, no signal; tester's meter on vdet and vdetref.
Rin rfin 0 50
Rout rfout 0 50
Rtin tin 0 50
Rmdet vdet 0 10meg
Cmdet vdet 0 20p
Rmref vdetref 0 10meg
Cmref vdetref 0 20p
Ven en_s 0 dc {vdd}
Ren en_s en 1k
Vtm tm_s 0 dc 0
Rtm tm_s tm 1k
Vtap tap_s 0 dc 0
Rtap tap_s tap 1k

.option method=gear
.control
* Amplifier on: mean current of the supply and of the bench's reference over the second half.
tran 1n 1u
meas tran isup avg i(vsup) from=500n to=1u
meas tran iref_a avg i(vibias) from=500n to=1u
meas tran vsup_v avg v(vsup) from=500n to=1u
let power_mw = -(isup + iref_a)*vsup_v*1e3
let supply_ma = -isup*1e3
print power_mw supply_ma
* Power-down: en low; the supply pin's current alone (the reference pin is held at vss).
alter ven dc=0
tran 1n 1u
meas tran ipd avg i(vsup) from=500n to=1u
let pd_current_ua = -ipd*1e6
print pd_current_ua
.endc
.end
