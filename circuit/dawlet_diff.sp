* dawlet_diff: the differential macro for users
.include dawlet_diff_core.sp
.include dawlet_diff_offcore.sp

.subckt dawlet_diff rfin_p rfin_n rfout_p rfout_n tin_p tin_n vdet vdetref en tm tap iref vdd vss vssls
Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd vss dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd vss vssls dawlet_diff_offcore
.ends dawlet_diff
