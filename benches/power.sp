* Dawlet supply power, amplifier on (en=1, tm=0), then the power-down current (en=0), from transients
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* RF ports terminated in 50 ohm, no signal; tin, vdet, vdetref, tm and tap as in amp_mode.inc.
Rin rfin 0 50
Rout rfout 0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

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
