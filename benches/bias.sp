* Dawlet bias: the bias loop's step response on a 10 % step of iref, and the iref pin's headroom under vdd
* The bias loop (circuit/lna_bias.sp): the amplifier A1 drives the replica's gate y until the replica's drain d
* equals the reference e. Its stability is the locked row bias_loop: the overshoot of y on a 10 % step of iref
* (R27). The pin's headroom (R20): vdd minus the iref pin's voltage at the nominal 100 uA, which a source from
* the same supply needs (benches/common.inc's reference has a real compliance).
* Amplifier mode (en=1, tm=0, tap=0), RF ports terminated in 50 ohm, no signal.
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore
Rin rfin 0 50
Rout rfout 0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

* The step: 10 uA more into the bench reference's diode (benches/common.inc), so the pin's current rises by
* 10 % through the reference's own PMOS pair, with a 1 ns edge at 2 us, once the bias has settled (the
* function bench's turn_on_ns is 1.3 us or less).
Istep irb 0 dc 0 pwl(0 0 2u 0 2.001u 10u)

.option method=gear
.control
save v(xcore.xbias.y) v(vdd) v(iref) i(vibias)
tran 0.2n 3.5u 0 0.5n
* Before the step: the last 0.3 us; after it: the last 0.3 us (1.2 us after the step, some 8 time constants
* of the slowest part, Rfeed into M1's gate and Cblk).
meas tran y0 avg v(xcore.xbias.y) from=1.7u to=2u
meas tran y1 avg v(xcore.xbias.y) from=3.2u to=3.5u
meas tran ypk max v(xcore.xbias.y) from=2u to=3.5u
meas tran i0 avg i(vibias) from=1.7u to=2u
meas tran i1 avg i(vibias) from=3.2u to=3.5u
meas tran vdd0 avg v(vdd) from=1.7u to=2u
meas tran vpin0 avg v(iref) from=1.7u to=2u
* Overshoot of y past its final value, in % of its step; zero or negative for a response without overshoot.
let overshoot_pct = 100*(ypk - y1)/(y1 - y0)
let y_step_mv = (y1 - y0)*1e3
let iref_step_pct = 100*(i1/i0 - 1)
let iref_v = vpin0
let iref_headroom_v = vdd0 - vpin0
print overshoot_pct y_step_mv iref_step_pct iref_v iref_headroom_v
.endc
.end
