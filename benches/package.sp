* Dawlet S-parameters in a package
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vssp dawlet_core
Xoff  rfin lg src drn rfout tin vdd vssp vlsp dawlet_offcore
* PACKAGE GROUND
* values for runs by hand
.param lvss=0.3n lsup=1n
* lvss = 0 runs as 1 fH: ngspice takes no inductor of zero.
Lpkg vssp vssr {max(lvss, 1e-15)}
Rpkg vssr 0 0.1
* vssls bonded apart, equal wire
Lpls vlsp vlsr {max(lvss, 1e-15)}
Rpls vlsr 0 0.1

* ports to the board's ground
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.csparam Rbase=50
.control
sp lin 991 0.1G 10G
wrs2p dawlet.s2p
.endc
.end
