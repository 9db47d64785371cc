* Dawlet differential S-parameters, amplifier mode
.include common.inc

Xcore rfin_p rfin_n lg_p lg_n g_p g_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdet vdetref en tm tap iref vdd 0 dawlet_diff_core
Xoff rfin_p rfin_n lg_p lg_n src_p src_n drn_p drn_n rfout_p rfout_n
+ tin_p tin_n vdd 0 0 dawlet_diff_offcore

* RF PORTS
* 50 ohm each, pairs reduced to mixed mode after
Vp1 rfin_p  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfin_n  0 dc 0 ac 1 portnum 2 z0 50
Vp3 rfout_p 0 dc 0 ac 1 portnum 3 z0 50
Vp4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

.include amp_mode.inc
* en high through 1 kohm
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
