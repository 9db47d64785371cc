* Dawlet supply power, amplifier on (en=1, tm=0), from a transient (the power-down current is the pins bench's)
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 vls dawlet_offcore
* Ls's own ground return through a 0 V source: its current is M1's (and M2's) drain current alone, the
* figure that the input match follows (m1_ma).
Vls vls 0 dc 0

* RF ports terminated in 50 ohm, no signal; tin, vdet, vdetref, tm and tap as in amp_mode.inc.
Rin rfin 0 50
Rout rfout 0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.option method=gear
.control
* Amplifier on: mean currents over the last 0.5 us of 2 us: the supply, the bench's reference into iref, and
* M1 through Ls. The transient starts from the operating point, the settled state; should that fail and
* become a transient one, 1.5 us still exceeds the bias's turn-on (function bench, turn_on_ns 1.24 us or
* less at every corner).
tran 1n 2u
meas tran isup avg i(vsup) from=1.5u to=2u
meas tran iref_a avg i(vibias) from=1.5u to=2u
meas tran ils avg i(vls) from=1.5u to=2u
meas tran vsup_v avg v(vsup) from=1.5u to=2u
* The macro's power: the core's supply current and the reference current, both at the supply's level.
let power_mw = -(isup + iref_a)*vsup_v*1e3
let supply_ma = -isup*1e3
let m1_ma = ils*1e3
let iref_ua = -iref_a*1e6
print power_mw supply_ma m1_ma iref_ua
.endc
.end
