* Dawlet differential mode pins and power-down
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 0 dawlet_diff_offcore

* RF ports terminated, no signal
Rinp rfin_p 0 50
Rinn rfin_n 0 50
Routp rfout_p 0 50
Routn rfout_n 0 50
Rtinp tin_p 0 50
Rtinn tin_n 0 50
.include ../meter.inc

* PIN DRIVERS
* level, 1 kohm, bench switch
.model sw_pin sw vt=0.5 vh=0.1 ron=1 roff=1e12
Ven  en_s  0 dc 0
Ren  en_s  en_r  1k
Sen  en_r  en  cen 0 sw_pin
Vcen cen 0 pwl(0 1 1 1)
Vtm  tm_s  0 dc 0
Rtm  tm_s  tm_r  1k
Stm  tm_r  tm  ctm 0 sw_pin
Vctm ctm 0 pwl(0 1 1 1)
Vtap tap_s 0 dc 0
Rtap tap_s tap_r 1k
Stap tap_r tap ctap 0 sw_pin
Vctap ctap 0 pwl(0 1 1 1)

.csparam vddc={vdd}
.option method=gear
* Power-down at ss_cold: the leakage-held tap and gate nodes need over 100 Newton steps.
.option itl1=500
.control
save i(vsup) v(vdd) v(en) v(tm) v(tap) v(g_p) v(g_n) v(xcore.xdet.vb) v(xcore.xdet.selib) v(xcore.xdet.selob)
* Currents from the transients: a failed operating point silently becomes a transient one.
* EN LET GO
* amplifier on, then released
alter ven dc = $&vddc
alter @vcen[pwl] = [ 0 1 0.2u 1 0.201u 0 ]
tran 1n 2u 0 5n
meas tran i_en avg i(vsup) from=1.5u to=2u
meas tran gp_en avg v(g_p) from=1.5u to=2u
meas tran gn_en avg v(g_n) from=1.5u to=2u
meas tran v_en avg v(en) from=1.5u to=2u
let en_open_isup_ua = -i_en*1e6
let en_open_g_mv = (gp_en + gn_en + abs(gp_en - gn_en))/2*1e3
let en_open_pin_mv = v_en*1e3
print en_open_isup_ua en_open_g_mv en_open_pin_mv
alter @vcen[pwl] = [ 0 1 1 1 ]
* TM LET GO
* test mode, then released
alter vtm dc = $&vddc
alter @vctm[pwl] = [ 0 1 0.2u 1 0.201u 0 ]
tran 1n 2u 0 5n
meas tran i_tm avg i(vsup) from=1.5u to=2u
meas tran vb_tm avg v(xcore.xdet.vb) from=1.5u to=2u
meas tran v_tm avg v(tm) from=1.5u to=2u
let tm_open_isup_ma = -i_tm*1e3
let tm_open_vb_mv = vb_tm*1e3
let tm_open_pin_mv = v_tm*1e3
print tm_open_isup_ma tm_open_vb_mv tm_open_pin_mv
alter @vctm[pwl] = [ 0 1 1 1 ]
* TAP LET GO
* output tap, then released
alter vtap dc = $&vddc
alter @vctap[pwl] = [ 0 1 0.2u 1 0.201u 0 ]
tran 1n 1u 0 5n
* select lines active low: the state is 1 - v(sel)/vdd
meas tran seli_t avg v(xcore.xdet.selib) from=0.5u to=1u
meas tran selo_t avg v(xcore.xdet.selob) from=0.5u to=1u
meas tran vdd_t avg v(vdd) from=0.5u to=1u
meas tran v_tap avg v(tap) from=0.5u to=1u
let tap_open_seli = 1 - seli_t/vdd_t
let tap_open_selo = 1 - selo_t/vdd_t
let tap_open_pin_mv = v_tap*1e3
print tap_open_seli tap_open_selo tap_open_pin_mv
alter @vctap[pwl] = [ 0 1 1 1 ]
* POWER-DOWN
* en low, each tm, tap
alter ven dc = 0
alter vtm dc = 0
alter vtap dc = 0
tran 1n 1u 0 5n
meas tran ip00 avg i(vsup) from=0.5u to=1u
let pd_ua_00 = -ip00*1e6
print pd_ua_00
set p00 = $&pd_ua_00
alter vtap dc = $&vddc
tran 1n 1u 0 5n
meas tran ip01 avg i(vsup) from=0.5u to=1u
let pd_ua_01 = -ip01*1e6
print pd_ua_01
set p01 = $&pd_ua_01
alter vtm dc = $&vddc
alter vtap dc = 0
tran 1n 1u 0 5n
meas tran ip10 avg i(vsup) from=0.5u to=1u
let pd_ua_10 = -ip10*1e6
print pd_ua_10
set p10 = $&pd_ua_10
alter vtap dc = $&vddc
tran 1n 1u 0 5n
meas tran ip11 avg i(vsup) from=0.5u to=1u
let pd_ua_11 = -ip11*1e6
print pd_ua_11
set p11 = $&pd_ua_11
* largest, via variables across plots
let pa = ($p00 + $p01 + abs($p00 - $p01))/2
let pb = ($p10 + $p11 + abs($p10 - $p11))/2
let pd_max_ua = (pa + pb + abs(pa - pb))/2
print pd_max_ua
.endc
.end
