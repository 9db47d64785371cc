* Dawlet differential function: turn-on and gain
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 0 dawlet_diff_offcore

* BALANCED TONE
* -30 dBm available into 100 ohm, after turn-on
Vrf vs 0 dc 0 sin(0 20m 2.44G 2u)
Ebp bp 0 vs 0 0.5
Ebn bn 0 vs 0 -0.5
Rsp bp rfin_p 50
Rsn bn rfin_n 50
Rlp rfout_p 0 50
Rln rfout_n 0 50
* en rises at 20 ns
.include amp_mode.inc
Ven en_s 0 pwl(0 0 20n 0 21n {vdd})
Ren en_s en 1k
.csparam vhalf={vdd/2}

* differential output fundamental, sine and cosine
Bsin osin 0 v=(v(rfout_p)-v(rfout_n))*sin(2*pi*2.44e9*time)
Bcos ocos 0 v=(v(rfout_p)-v(rfout_n))*cos(2*pi*2.44e9*time)

.option method=gear
* Power-down at ss_cold: the leakage-held tap and gate nodes need over 100 Newton steps.
.option itl1=500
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
