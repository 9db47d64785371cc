* Dawlet S-parameters in a package: vss reaches the board through lvss, the supply through lsup (R6, R16)
* Amplifier mode as in the sparam bench; the macro's vss differs: the ports and the supply are referred
* to the board's ground (node 0), and the core's vss returns to it through the package's ground, lvss
* (bond wires and paddle in parallel) with 0.1 ohm; the source spiral's own ground pad (vssls) through a
* wire of its own, equal to lvss. lsup is the supply's bond wire (benches/common.inc).
* The rows sweep lsup over 0.3 to 2 nH and lvss over 0 to 0.5 nH (`at`); the values below are for a
* run by hand. lvss = 0 is kept as 1 fH, since ngspice takes no inductor of zero.
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd vssp dawlet_core
Xoff  rfin lg src drn rfout tin vdd vssp vlsp dawlet_offcore
* The package's ground, lvss with 0.1 ohm, and the same again for the source spiral's own ground pad
* (vssls), bonded apart.
.param lvss=0.3n lsup=1n
Lpkg vssp vssr {max(lvss, 1e-15)}
Rpkg vssr 0 0.1
Lpls vlsp vlsr {max(lvss, 1e-15)}
Rpls vlsr 0 0.1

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
