* dawlet_diff_core: the core of the differential version
.include lna_stage.sp
.include lna_bias.sp
.include lna_pdsw.sp
.include lna_feed.sp
.include lna_inject.sp
.include lna_detector_diff.sp
.include lna_damp.sp

.subckt dawlet_diff_core rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd vss
* HALVES
* 80 fingers: dawlet's 14 uA/um at 3.7 mA a side
Xstp lg_p g_p src_p drn_p rfout_p vcg vdd vss lna_stage ng1=80
Xstn lg_n g_n src_n drn_n rfout_n vcg vdd vss lna_stage ng1=80

* BIAS
* one replica for both gates
Xbias iref vcg g_p nbias vdd vss lna_bias
Xpdsw en iref nbias g_p vcg vdd vss lna_pdsw
Xfeed en nbias g_n vdd vss lna_feed

* TEST PATH
Xinjp tin_p rfin_p en tm vdd vss lna_inject
Xinjn tin_n rfin_n en tm vdd vss lna_inject
Xdet rfin_p rfin_n rfout_p rfout_n vdet vdetref en tm tap nbias vdd vss lna_detector_diff

* SUPPLY DAMPING
Xdamp vdd vss lna_damp

* ESTIMATED WIRE LOADS
* dawlet's extracted net capacitance, stage nets scaled to 80 fingers
XCwlgp lg_p vss cparasitic c=35f
XCwlgn lg_n vss cparasitic c=35f
XCwgp g_p vss cparasitic c=50f
XCwgn g_n vss cparasitic c=50f
XCwsp src_p vss cparasitic c=60f
XCwsn src_n vss cparasitic c=60f
* drains: bus, and the run to the spiral's ends
XCwdp drn_p vss cparasitic c=90f
XCwdn drn_n vss cparasitic c=90f
XCwop rfout_p vss cparasitic c=35f
XCwon rfout_n vss cparasitic c=35f
* inputs: two taps' routing
XCwip rfin_p vss cparasitic c=30f
XCwin rfin_n vss cparasitic c=30f
XCwnb nbias vss cparasitic c=80f
XCwcg vcg vss cparasitic c=60f
XCwvd vdet vss cparasitic c=20f
XCwvr vdetref vss cparasitic c=20f
.ends dawlet_diff_core
