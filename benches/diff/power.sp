* Dawlet differential supply power, amplifier on
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 vls dawlet_diff_offcore
* Vls reads both halves
Vls vls 0 dc 0

* RF PORTS TERMINATED
Rinp rfin_p 0 50
Rinn rfin_n 0 50
Routp rfout_p 0 50
Routn rfout_n 0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.option method=gear
.control
save all @n.xcore.xstp.xm1.nsg13_lv_nmos[ids] @n.xcore.xstn.xm1.nsg13_lv_nmos[ids]
* From 1.5 us, past the bias's turn-on should the operating point fail and the transient start cold.
tran 1n 2u
meas tran isup avg i(vsup) from=1.5u to=2u
meas tran iref_a avg i(vibias) from=1.5u to=2u
meas tran ils avg i(vls) from=1.5u to=2u
meas tran idp avg @n.xcore.xstp.xm1.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran idn avg @n.xcore.xstn.xm1.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran vsup_v avg v(vsup) from=1.5u to=2u
* core and reference, at vsup
let power_mw = -(isup + iref_a)*vsup_v*1e3
let supply_ma = -isup*1e3
let halves_ma = ils*1e3
let side_p_ma = idp*1e3
let side_n_ma = idn*1e3
let iref_ua = -iref_a*1e6
print power_mw supply_ma halves_ma side_p_ma side_n_ma iref_ua
.endc
.end
