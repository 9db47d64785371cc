* Dawlet function: en rises through its pin, a -30 dBm 2.44 GHz tone through 50 ohm, gain from the output swing
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* The tone: -30 dBm available from 50 ohm is 10 mV peak into a match, 20 mV peak of EMF. It starts at
* 2 us, once the bias has settled (R21): turn_on_ns, below, is 1.3 us or less at every corner, and at 2 us the
* supply current is within 0.03 % of its final value (runs of 2026-12-25), so that the steps before the
* tone may be long.
Vrf vs 0 dc 0 sin(0 20m 2.44G 2u)
Rs vs rfin 50
Rl rfout 0 50
* en rises at 20 ns with a 1 ns edge, through 1 kohm; tm and tap low (amp_mode.inc).
.include amp_mode.inc
Ven en_s 0 pwl(0 0 20n 0 21n {vdd})
Ren en_s en 1k
.csparam vhalf={vdd/2}

* Fundamental of the output over whole cycles: v(rfout) times sine and cosine at 2.44 GHz, integrated.
Bsin osin 0 v=v(rfout)*sin(2*pi*2.44e9*time)
Bcos ocos 0 v=v(rfout)*cos(2*pi*2.44e9*time)

.option method=gear
* trtol=1 (default 7) holds the local truncation error tight under the tone with 100 ps the longest
* step: at tt it reads 13.70 dB against 13.60 dB with trtol 7 and 20 ps, and 13.48 dB at 5 ps over a
* shorter settling (runs of 2026-12-25, docs/design-notes.md, function bench).
.option trtol=1
.control
tran 5p 2.1u 0 100p
* 48 whole cycles ending at 2.1 us: 244 cycles after the tone's start.
let t1 = 2.1e-6 - 48/2.44e9
meas tran qs integ v(osin) from=$&t1 to=2.1u
meas tran qc integ v(ocos) from=$&t1 to=2.1u
let vout_pk = 2*sqrt(qs^2 + qc^2)/(48/2.44e9)
let gain_db = 20*log10(2*vout_pk/20e-3)
print vout_pk gain_db
* Turn-on (R21): from en's half-way crossing to the supply current within 1 % of its final value, the mean
* over the last 0.2 us before the tone; the last instant outside that band is found over the whole record
* before the tone (a 0/1 mask times time, its largest value).
meas tran t_en when v(en)=$&vhalf rise=1
meas tran isup_end avg i(vsup) from=1.8u to=2u
let tb = time le 2e-6
let dev = abs(i(vsup)/isup_end - 1)
let outside = (dev gt 0.01)*tb
let t_last = vecmax(outside*time)
let turn_on_ns = (t_last - t_en)*1e9
print turn_on_ns
.endc
.end
