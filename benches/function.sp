* Dawlet function: turn-on and gain
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* -30 dBm tone after turn-on
Vrf vs 0 dc 0 sin(0 20m 2.44G 2u)
Rs vs rfin 50
Rl rfout 0 50
* en rises at 20 ns
.include amp_mode.inc
Ven en_s 0 pwl(0 0 20n 0 21n {vdd})
Ren en_s en 1k
.csparam vhalf={vdd/2}

* output fundamental, sine and cosine
Bsin osin 0 v=v(rfout)*sin(2*pi*2.44e9*time)
Bcos ocos 0 v=v(rfout)*cos(2*pi*2.44e9*time)

.option method=gear
* trtol=1 holds the truncation error tight under the tone, with 100 ps the largest step.
.option trtol=1
.control
tran 5p 2.1u 0 100p
* last 48 cycles
let t1 = 2.1e-6 - 48/2.44e9
meas tran qs integ v(osin) from=$&t1 to=2.1u
meas tran qc integ v(ocos) from=$&t1 to=2.1u
let vout_pk = 2*sqrt(qs^2 + qc^2)/(48/2.44e9)
let gain_db = 20*log10(2*vout_pk/20e-3)
print vout_pk gain_db
* turn-on: supply within 1 %
meas tran t_en when v(en)=$&vhalf rise=1
meas tran isup_end avg i(vsup) from=1.8u to=2u
* last time outside the band
let tb = time le 2e-6
let dev = abs(i(vsup)/isup_end - 1)
let outside = (dev gt 0.01)*tb
let t_last = vecmax(outside*time)
let turn_on_ns = (t_last - t_en)*1e9
print turn_on_ns
.endc
.end
