* dawlet_diff_offcore: spirals and RF pads of the differential version
* models from make models
.include ../build/models/lgd.sp
.include ../build/models/lsd.sp
.include ../build/models/ldd.sp
.include ../build/models/pad.sp

.subckt dawlet_diff_offcore rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd vss vssls
* SPIRALS
XLgp rfin_p lg_p vss spiral_lgd
XLgn rfin_n lg_n vss spiral_lgd
XLsp vssls src_p vss spiral_lsd
XLsn vssls src_n vss spiral_lsd
* one centre-tapped load, tap on the decoupled vdd
XLd drn_p drn_n vdd vss spiral_ldd

* RF PADS
XPinp  rfin_p  vss pad_rf
XPinn  rfin_n  vss pad_rf
XPoutp rfout_p vss pad_rf
XPoutn rfout_n vss pad_rf
XPtinp tin_p   vss pad_rf
XPtinn tin_n   vss pad_rf
.ends dawlet_diff_offcore
