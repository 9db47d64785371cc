* Dawlet differential bias loop and headroom
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 0 dawlet_diff_offcore
* amplifier mode, no signal
Rinp rfin_p 0 50
Rinn rfin_n 0 50
Routp rfout_p 0 50
Routn rfout_n 0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

* STEP
* 10 % step, bias settled
Istep irb 0 dc 0 pwl(0 0 2u 0 2.001u 10u)

.option method=gear
.control
save v(xcore.xbias.y) v(vdd) v(iref) i(vibias) v(g_p) v(g_n)
tran 0.2n 3.5u 0 0.5n
* last 0.3 us before, after
meas tran y0 avg v(xcore.xbias.y) from=1.7u to=2u
meas tran y1 avg v(xcore.xbias.y) from=3.2u to=3.5u
meas tran ypk max v(xcore.xbias.y) from=2u to=3.5u
meas tran i0 avg i(vibias) from=1.7u to=2u
meas tran i1 avg i(vibias) from=3.2u to=3.5u
meas tran vdd0 avg v(vdd) from=1.7u to=2u
meas tran vpin0 avg v(iref) from=1.7u to=2u
meas tran gp0 avg v(g_p) from=1.7u to=2u
meas tran gn0 avg v(g_n) from=1.7u to=2u
* overshoot, % of y's step
let overshoot_pct = 100*(ypk - y1)/(y1 - y0)
let y_step_mv = (y1 - y0)*1e3
let iref_step_pct = 100*(i1/i0 - 1)
let iref_v = vpin0
let iref_headroom_v = vdd0 - vpin0
* the two gates' DC
let gate_split_mv = (gp0 - gn0)*1e3
print overshoot_pct y_step_mv iref_step_pct iref_v iref_headroom_v gate_split_mv
.endc
.end
