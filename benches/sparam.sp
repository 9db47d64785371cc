* Dawlet S-parameters, amplifier mode
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* RF ports, 50 ohm
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.include amp_mode.inc
* en high through 1 kohm
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.csparam Rbase=50
.control
sp lin 991 0.1G 10G
wrs2p dawlet.s2p
.endc
.end
