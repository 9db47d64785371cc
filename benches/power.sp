* Dawlet supply power, amplifier on
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 vls dawlet_offcore
* Vls reads M1's current
Vls vls 0 dc 0

* RF ports terminated, no signal
Rin rfin 0 50
Rout rfout 0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.option method=gear
.control
* From 1.5 us, past the bias's turn-on should the operating point fail and the transient start cold.
tran 1n 2u
meas tran isup avg i(vsup) from=1.5u to=2u
meas tran iref_a avg i(vibias) from=1.5u to=2u
meas tran ils avg i(vls) from=1.5u to=2u
meas tran vsup_v avg v(vsup) from=1.5u to=2u
* core and reference, at vsup
let power_mw = -(isup + iref_a)*vsup_v*1e3
let supply_ma = -isup*1e3
let m1_ma = ils*1e3
let iref_ua = -iref_a*1e6
print power_mw supply_ma m1_ma iref_ua
.endc
.end
