* Dawlet differential S-parameters in a package
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd vssp dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd vssp vlsp dawlet_diff_offcore
* PACKAGE GROUND
* values for runs by hand
.param lvss=0.3n lsup=1n
* lvss = 0 runs as 1 fH: ngspice takes no inductor of zero.
Lpkg vssp vssr {max(lvss, 1e-15)}
Rpkg vssr 0 0.1
* vssls bonded apart, equal wire: both halves' sources share it
Lpls vlsp vlsr {max(lvss, 1e-15)}
Rpls vlsr 0 0.1

* RF PORTS
* to the board's ground
Vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
Vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
Vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.control
sp lin 991 0.1G 10G
* full precision, one frequency column, named
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata dawlet_diff_s.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
