* Dawlet S-parameters with a package ground: vss reaches the board through 0.3 nH (design review R6)
* Amplifier mode as in the sparam bench; only the macro's vss differs: the ports and the supply are
* referred to the board's ground (node 0), and the core's vss returns to it through the package.
.include common.inc

Xdut rfin rfout tin vdet vdetref en tm tap iref vdd vssp dawlet
* The package's ground: 0.3 nH with 0.1 ohm (bond wires and paddle in parallel, an estimate).
Lpkg vssp vssr 0.3n
Rpkg vssr 0 0.1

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
