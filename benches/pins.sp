* Dawlet mode pins: each pin let go in turn, and the power-down current in every tm, tap state (R18, R19)
* Each mode pin is driven from a static CMOS level through 1 kohm and a bench switch (Sx, 1 ohm closed,
* 1 Tohm open). A released pin keeps only what the core hangs on it: its weak pull, the gates it drives and
* its wiring. Every case is a transient that starts from the operating point with all pins driven.
*   en let go:  en driven high (amplifier on, tm = tap = 0), released at 0.2 us: power-down must follow
*               (en_open_isup_ua, the supply current, and en_open_g_mv, M1's gate).
*   tm let go:  en high, tm driven high (test mode), tap low; released at 0.2 us: amplifier mode must follow
*               (tm_open_vb_mv, the detector's gate bias, at vss when test mode is off; tm_open_isup_ma).
*   tap let go: en and tm high, tap driven high (output tap); released at 0.2 us: the input tap must follow
*               (tap_open_seli, tap_open_selo: the two taps' select lines as fractions of vdd).
*   power-down: en driven low with tm, tap = 00, 01, 10, 11 (pd_ua_00 ... pd_ua_11 and their largest,
*               pd_max_ua: the supply pin's current; the bench's reference is taken to vss by lna_pdsw).
* Currents are means over the last 0.5 us of each transient (a failed operating point would silently
* become a transient one: the idle current is read from the transient itself).
* Probes: the core's pins and ports, and three nets inside lna_detector (vb, seli, selo).
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* RF ports and tin terminated in 50 ohm, no signal; vdet and vdetref into the tester's meter.
Rin rfin 0 50
Rout rfout 0 50
Rtin tin 0 50
.include meter.inc

* Pin drivers: level (set per case), 1 kohm, switch (closed while its control is 1 V).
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
.control
save i(vsup) v(vdd) v(en) v(tm) v(tap) v(g) v(xcore.xdet.vb) v(xcore.xdet.seli) v(xcore.xdet.selo)
* ---- en let go: from the amplifier on (en high, tm = tap = 0) to floating at 0.2 us.
alter ven dc = $&vddc
alter @vcen[pwl] = [ 0 1 0.2u 1 0.201u 0 ]
tran 1n 2u 0 5n
meas tran i_en avg i(vsup) from=1.5u to=2u
meas tran g_en avg v(g) from=1.5u to=2u
meas tran v_en avg v(en) from=1.5u to=2u
let en_open_isup_ua = -i_en*1e6
let en_open_g_mv = g_en*1e3
let en_open_pin_mv = v_en*1e3
print en_open_isup_ua en_open_g_mv en_open_pin_mv
alter @vcen[pwl] = [ 0 1 1 1 ]
* ---- tm let go: en high, tm from high (test mode) to floating at 0.2 us, tap low.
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
* ---- tap let go: en and tm high, tap from high (output tap) to floating at 0.2 us.
alter vtap dc = $&vddc
alter @vctap[pwl] = [ 0 1 0.2u 1 0.201u 0 ]
tran 1n 1u 0 5n
meas tran seli_t avg v(xcore.xdet.seli) from=0.5u to=1u
meas tran selo_t avg v(xcore.xdet.selo) from=0.5u to=1u
meas tran vdd_t avg v(vdd) from=0.5u to=1u
meas tran v_tap avg v(tap) from=0.5u to=1u
let tap_open_seli = seli_t/vdd_t
let tap_open_selo = selo_t/vdd_t
let tap_open_pin_mv = v_tap*1e3
print tap_open_seli tap_open_selo tap_open_pin_mv
alter @vctap[pwl] = [ 0 1 1 1 ]
* ---- Power-down (en driven low) in each tm, tap state.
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
* largest of the four (each analysis hides the last one's vectors: carried in variables);
* max(a, b) = (a + b + |a - b|)/2
let pa = ($p00 + $p01 + abs($p00 - $p01))/2
let pb = ($p10 + $p11 + abs($p10 - $p11))/2
let pd_max_ua = (pa + pb + abs(pa - pb))/2
print pd_max_ua
.endc
.end
